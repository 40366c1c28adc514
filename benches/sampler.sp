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

* inverters whose outputs only balance a load start from their state with the clocks low, because
* Newton from zero on these open nodes ran to NaN
.nodeset v(xpfd.im)={vddl} v(xpfd.er)={vddl} v(xpfd.ed)={vddl} v(xsampler.kb)={vddl} v(xsampler.hz)=0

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
