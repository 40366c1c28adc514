* settling run: transistor pfd, pump, sampler, dac, filter and bias around a phase-domain oscillator
.include loop.inc

.include loop_drive.inc

* logic inputs through kit buffers, as in pll_top
xltherm14 therm14_i therm14 vddd 0 sg13g2_buf_1
xltherm13 therm13_i therm13 vddd 0 sg13g2_buf_1
xltherm12 therm12_i therm12 vddd 0 sg13g2_buf_1
xltherm11 therm11_i therm11 vddd 0 sg13g2_buf_1
xltherm10 therm10_i therm10 vddd 0 sg13g2_buf_1
xltherm9 therm9_i therm9 vddd 0 sg13g2_buf_1
xltherm8 therm8_i therm8 vddd 0 sg13g2_buf_1
xltherm7 therm7_i therm7 vddd 0 sg13g2_buf_1
xltherm6 therm6_i therm6 vddd 0 sg13g2_buf_1
xltherm5 therm5_i therm5 vddd 0 sg13g2_buf_1
xltherm4 therm4_i therm4 vddd 0 sg13g2_buf_1
xltherm3 therm3_i therm3 vddd 0 sg13g2_buf_1
xltherm2 therm2_i therm2 vddd 0 sg13g2_buf_1
xltherm1 therm1_i therm1 vddd 0 sg13g2_buf_1
xltherm0 therm0_i therm0 vddd 0 sg13g2_buf_1
xlbin5 bin5_i bin5 vddd 0 sg13g2_buf_1
xlbin4 bin4_i bin4 vddd 0 sg13g2_buf_1
xlbin3 bin3_i bin3 vddd 0 sg13g2_buf_1
xlbin2 bin2_i bin2 vddd 0 sg13g2_buf_1
xlbin1 bin1_i bin1 vddd 0 sg13g2_buf_1
xlbin0 bin0_i bin0 vddd 0 sg13g2_buf_1
xlband3 band3_i band3 vddd 0 sg13g2_buf_2
xlband2 band2_i band2 vddd 0 sg13g2_buf_2
xlband1 band1_i band1 vddd 0 sg13g2_buf_2
xlband0 band0_i band0 vddd 0 sg13g2_buf_2
xlcp_en cp_en_i cp_en vddd 0 sg13g2_buf_1
xlen_bias en_bias_i en_bias vddd 0 sg13g2_buf_1
xlref ref ref_clk vddl 0 sg13g2_buf_2
rref ref_steps ref_clk 100

* reference edges with the phase and frequency steps, written by the bench
.include reference.inc

* logic clock from the reference, integral path from gear 0 as after the band search
rclock ref_clk clock_s 1
vwalk walk_s 0 0

* proportional path, pump senses swapped for the negative oscillator gain
xpfd ref div up up_b dn dn_b vddl 0 pfd
xcp dn dn_b up up_b cp_en_i ib_cp ctl vdda 0 charge_pump
xfilter ctl 0 loop_filter

* integral path
xsampler ref dn bb_raw vddl 0 bb_sampler
xlbb bb bb_raw vddd 0 sg13g2_buf_1
xdac therm14_i therm13_i therm12_i therm11_i therm10_i therm9_i therm8_i therm7_i therm6_i therm5_i
+ therm4_i therm3_i therm2_i therm1_i therm0_i bin5_i bin4_i bin3_i bin2_i bin1_i bin0_i ib_dac ctl
+ vdda 0 idac

* bias
xbias en_bias_i ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum
+ ib_c2c ib_cp ib_dac vdda 0 bias

* the ring's fine-tuning gates on ctl, as the capacitance that its ctl deck measures at the band
* and the preset ctl; the held-off extracted ring in its place more than doubled the device time
* of a pump deck it was added to
cring ctl 0 {c_ring}
xmib_ring ib_ring ib_ring 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* bias outputs of the buffers, prescalers and converter into diode loads
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* oscillator and divider, fitted at this corner
xosc ctl close_s div vddd 0 phase_oscillator f_ref={1 / period} n={4 * (8 * p3 + 4 * p2 + 2 * p1 + p0)
+ + 2 * s1 + s0} log_f0={log_f0} slope={slope} curve={curve} ctl0={ctl0} phase0={phase0}

* the div_clk buffer is the divided clock's other load in pll_top, and without it the pfd saw
* an edge 8 ps faster, which moved the lock point by about 4 ps
xldiv div_clk div vddd 0 sg13g2_buf_1

.options method=trap rshunt=1e10
.control
if seeding
  tran 1p 2p
  write seed.raw all
else
  set filetype=binary
  save v(ref) v(div) v(ctl) v(bb) v(xosc.lead) i(vdda) i(vddl) i(vddd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(gear2) v(gear1) v(gear0)
  alter @vclose[pulse] = [ 0 $&vddl_value $&close 50p 50p 1 2 ]
  alter @vpreset[pulse] = [ $&vdd_value 0 $&release 200p 200p 1 2 ]
  * the state at t_capture starts the transistor run while this one goes on
  stop when time > $&t_capture
  tran $&t_step $&t_stop 0 $&t_max
  write capture.raw
  shell touch capture.done
  delete all
  resume
  rusage all
  write settling.raw
end
.endc
.end
