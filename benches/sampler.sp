sampler testbench: pfd and bang-bang sampler, divided-clock edge steered onto the decision point

* corner and cells
.include header.spice
.include cells.spice

* clocks into the kit buffers through 100 ohm, as the loop decks drive the reference, the divided
* edge moved by the search below
.param period=10n first=1n edge=50p
vref ref_source 0 pulse(0 {vddl} {first} {edge} {edge} {period / 2 - edge} {period})
vdiv div_source 0 pulse(0 {vddl} {first} {edge} {edge} {period / 2 - edge} {period})
rref ref_source ref_clk 100
rdiv div_source div_drive 100

* supplies, the bench drivers on their own
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vddl_drive vddl_drive 0 {vddl}

* one buffered reference net for the pfd and the sampler, and the divided clock on a buffer like the
* counter's output with the div_clk buffer as its other load, as in pll_top
xlref ref ref_clk vddl_drive 0 sg13g2_buf_2
xldrive div div_drive vddl_drive 0 sg13g2_buf_2
xldiv div_clk div vddl_drive 0 sg13g2_buf_1

* detectors, the sampler output on its kit buffer
xpfd ref div up up_b dn dn_b vddl 0 pfd
xsampler ref dn bb_raw vddl 0 bb_sampler
xlbb bb bb_raw vddl_drive 0 sg13g2_buf_1

* pump as the pfd's load, senses swapped as in pll_top
xcp dn dn_b up up_b cp_en ib_cp ctl vdda 0 charge_pump
xlcp_en cp_en cp_en_in vddl_drive 0 sg13g2_buf_1
vcp_en cp_en_in 0 {vddl}
xfilter ctl 0 loop_filter
xrdac vdda ctl 0 rppd w=1u l=105.8u ; 27.3 kohm stands for the dac current and holds ctl at 0.55 V

* pump bias through a kit resistor, because the bandgap cell beside the pfd and the sampler
* left the operating point to source stepping, which failed at slow and fast
xrbias vdda ib_cp 0 rppd w=1u l=113u ; 29 kohm gives the pump's reference diode about 50 uA

* operating point with the clocks low, from a typical run, so that Newton converges at once, where
* gmin stepping mostly failed and source stepping took 5 s a sample; all 30 samples at each corner
* converge within 25 iterations (sampler bench, operating point alone). the output latch is left
* out, as its state there differs from sample to sample until the lead-in cycle sets it
.nodeset v(xpfd.ir)={vddl} v(xpfd.cr)=0 v(xpfd.id)={vddl} v(xpfd.cd)=0 v(xpfd.im)={vddl}
+ v(xpfd.er)={vddl} v(xpfd.ed)={vddl} v(xpfd.mr)={vddl} v(xpfd.ar)={vddl} v(xpfd.rst)=0
+ v(xpfd.br)={vddl} v(xpfd.sr)=0 v(xpfd.qr)=0 v(xpfd.md)={vddl} v(xpfd.ad)={vddl} v(xpfd.bd)={vddl}
+ v(xpfd.sd)=0 v(xpfd.qd)=0 v(xpfd.fu)={vddl} v(xpfd.gu)=0 v(up)=0 v(up_b)={vddl} v(xpfd.fd)={vddl}
+ v(xpfd.gd)=0 v(dn)=0 v(dn_b)={vddl} v(xpfd.both)={vddl} v(xpfd.sn)=0.0571
.nodeset v(xsampler.i)={vddl} v(xsampler.c)=0 v(xsampler.e1)={vddl} v(xsampler.e2)=0
+ v(xsampler.e3)={vddl} v(xsampler.e4)=0 v(xsampler.e5)={vddl} v(xsampler.e6)={vddl}
+ v(xsampler.rst)=0 v(xsampler.m)={vddl} v(xsampler.a)={vddl} v(xsampler.b)={vddl} v(xsampler.s)=0
+ v(xsampler.q)=0 v(xsampler.f)={vddl} v(xsampler.g)=0 v(xsampler.r)=0 v(xsampler.rb)={vddl}
+ v(xsampler.kf)={vddl} v(xsampler.kg)=0 v(xsampler.k1)=0 v(xsampler.k1b)={vddl}
+ v(xsampler.k2)={vddl} v(xsampler.k2b)=0 v(xsampler.k)=0 v(xsampler.kb)={vddl}
+ v(xsampler.df)={vddl} v(xsampler.dg)=0 v(xsampler.d1)=0 v(xsampler.d1b)={vddl}
+ v(xsampler.d2)={vddl} v(xsampler.d2b)=0 v(xsampler.d3)=0 v(xsampler.d3b)={vddl}
+ v(xsampler.d4)={vddl} v(xsampler.d4b)=0 v(xsampler.din)=0 v(xsampler.dib)={vddl}
+ v(xsampler.t)=1.01 v(xsampler.y1)={vddl} v(xsampler.y2)={vddl} v(xsampler.o1)={vddl}
+ v(xsampler.o2)={vddl}
.nodeset v(ib_cp)=0.346 v(xcp.sd)=0.137 v(xcp.na)=0.142 v(cp_en)={vddl} v(xcp.xn)=0.434
+ v(xcp.nc)=0.517 v(xcp.nu)=0.52 v(xcp.enb)=0 v(xcp.dump)=0.52 v(xcp.nr)=0.157 v(xcp.pb)=1.14
+ v(xcp.nm)=0.207 v(xcp.pr)=1.33 v(xcp.pc)=0.743 v(xcp.ps)=1.38 v(xcp.pa)=1.33 v(xcp.xp)=0.654
+ v(xcp.pu)=0.533 v(xcp.ene)={vdd} v(xcp.nq)=1.29 v(xcp.nt)=0.127 v(ctl)=0.552 v(xcp.ft)=0.975
+ v(xcp.fa)=0.411 v(xcp.fb)=0.415 v(xcp.fo)=0.17 v(xcp.fn)=0.187 v(xcp.fm)=1.05 v(xcp.fp)=1.36
+ v(xcp.enr)=2.45e-05 v(xcp.enh)={vdd} v(xcp.xcd.1)=0.52 v(xcp.xcpc.1)=0.743 v(xfilter.xc.1)=0.552
.nodeset v(ref_clk)=0 v(div_drive)=0 v(xlref.net1)={vddl} v(ref)=0 v(xldrive.net1)={vddl} v(div)=0
+ v(xldiv.net1)={vddl} v(div_clk)=0 v(xlcp_en.net1)=0

* tight step control, because the default took 25 ps steps across the clock edges and moved the
* decision point by 5 ps
.options method=trap rshunt=1e12 reltol=1e-4 trtol=1

.control
set num_threads=1
set filetype=binary
save v(ref) v(div) v(dn) v(bb) v(vddl) i(vddl)

* search settings: most cycles, the span searched around the centre, resolution, how far apart
* the thresholds after a 1 and after a 0 may lie, and the time after each edge at which bb is read
let cycles = 24
let centre = -4e-12
let span = 32e-12
let resolution = 0.6e-12
let apart = 5e-12
let read = 9.5e-9

* the sampler's threshold can depend on its previous decision, so each cycle bisects the bracket
* that belongs to the decision just made, or crosses to the other state once that bracket is
* down to the resolution; the run ends once both brackets are
* a decision also bounds the other state's threshold to within apart, which spares the second
* bracket its first bisections
* brackets hold the skew measured at the pfd pins, because the buffers' delay wanders by up to
* 0.4 ps from cycle to cycle and brackets of the commanded skew closed at 0.5 ps once read 0.77 ps
* at the pins; the bench's own limit there is 0.75 ps
let shape = @vdiv[pulse]
let first = shape[2]
let period = shape[6]
let low = vector(2) * 0 + centre - span
let high = vector(2) * 0 + centre + span
let cycle = 0
let done = 0
let pause = first + read
let stop = first + (cycles - 1) * period + read + 0.5e-9
stop when time > $&pause
tran 1p $&stop 0 200p
let half = v(vddl)[length(v(vddl)) - 1] / 2
meas tran ref_edge when v(ref)=$&half rise=1
meas tran div_edge when v(div)=$&half rise=1
let shift = div_edge - ref_edge
let state = 0
if v(bb)[length(v(bb)) - 1] > half
  let state = 1
end
while (cycle < cycles - 1) & (done = 0)
  if high[state] - low[state] > 1.1 * resolution
    let target = (low[state] + high[state]) / 2
  else
    if state = 1
      let target = high[1] + resolution
    else
      let target = low[0] - resolution
    end
  end
  let shape[2] = first + target - shift
  alter @vdiv[pulse] = [ $&shape ]
  let since = pause
  let cycle = cycle + 1
  let pause = first + cycle * period + read
  delete all
  stop when time > $&pause
  resume
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&since
  meas tran div_edge when v(div)=$&half rise=1 td=$&since
  let skew = div_edge - ref_edge
  let shift = skew - shape[2] + first
  let other = 1 - state
  let decision = 0
  if v(bb)[length(v(bb)) - 1] > half
    let decision = 1
  end
  if decision = 1
    if skew > low[state]
      let low[state] = skew
    end
    if skew - apart > low[other]
      let low[other] = skew - apart
    end
  else
    if skew < high[state]
      let high[state] = skew
    end
    if skew + apart < high[other]
      let high[other] = skew + apart
    end
  end
  let state = decision
  if (high[0] - low[0] < 1.1 * resolution) & (high[1] - low[1] < 1.1 * resolution)
    let done = 1
  end
end
let pause = pause + 0.5e-9
delete all
stop when time > $&pause
resume
write sampler.raw
.endc

.end
