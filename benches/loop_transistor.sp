* whole transistor loop from power-up, closed on a divided edge
.include loop.inc

.include loop_drive.inc

xtop ref_clk band3 band2 band1 band0 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin5 bin4 bin3 bin2 bin1 bin0 p3 p2 p1 p0 s1 s0
+ cp_en en_bias en_ring div_clk bb ck_p0 ck_p1 ck_p2 ck_p3 ck_n0 ck_n1 ck_n2 ck_n3 ctl vdda vddl
+ vddd 0 pll_top

* the op of the oscillator half, with the ring at its balanced point, gives the prescalers' latches no
* state, so 2 kohm on ck_n[1] and ck_n[3] hold their clocks about 110 mV apart there
.if (unbalance == 1)
xunbalance1 ck_n1 0 0 rppd w=0.5u l=4u
xunbalance3 ck_n3 0 0 rppd w=0.5u l=4u
.endif

* ring start-up kick, opposite edges into ck[0] through 5 ff
vkick kick_in 0 pwl(0 0 1.5n 0 1.52n {vddl})
xkick_a kick_a kick_in vddl 0 sg13g2_inv_1
xkick_b kick_b kick_a vddl 0 sg13g2_inv_1
xkick_p kick_a ck_p0 cap_cmim w=1.8u l=1.8u
xkick_n kick_b ck_n0 cap_cmim w=1.8u l=1.8u

* until the loop closes the reference is the divided clock through two kit buffers, which keeps
* the pfd and pump in lock-like pulses, then hold falls and the bench clock takes over
vhold hold_s 0 pulse({vddl} 0 {hold_off} 50p 50p 1 2)
xdelay_a div_a div_clk vddl 0 sg13g2_buf_1
xdelay_b div_b div_a vddl 0 sg13g2_buf_1
xgate div_ref div_b hold_s vddl 0 sg13g2_and2_1
xmix ref_mix div_ref ref_s vddl 0 sg13g2_or2_1
rref ref_mix ref_clk 100

* twelve 1 GHz clocks before the divider starts walk the integral path to its tracking gear, with
* the preset code held, because the run starts in lock
vwalk walk_s 0 pulse({vddl} 0 1 50p 50p 1 2)
vtick tick_s 0 pulse(0 {vddl} 1n 50p 50p 450p 1n 12)
xclock clock_s ref_clk tick_s vddl 0 sg13g2_or2_1

.options method=trap rshunt=1e10
.control
if seeding
  tran 1p 2p
  write seed.raw all
else
  set filetype=binary
  save v(xtop.ref) v(xtop.div) v(xtop.up) v(xtop.dn) v(ck_p0) v(ck_n0) v(ctl) v(bb) i(vdda) i(vddl) i(vddd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(gear2) v(gear1) v(gear0)
  if closing
    stop when time > $&t_open
  end
  tran $&t_step $&t_stop 0 $&t_step
  if closing
    * divided period from 32 ring cycles before t_open, and the last divided edge
    meas tran ring_a when v(ck_p0)=v(ck_n0) rise=1 from=$&fit_from
    meas tran ring_b when v(ck_p0)=v(ck_n0) rise=33 from=$&fit_from
    meas tran edge when v(xtop.div)=$&half_vddl rise=last
    let divided = (ring_b - ring_a) / 32 * modulus
    let release = edge + divided + 3n
    * ref_delay, measured at the end of the fit run, is the bench edge's way to the pfd
    let first = edge + 2 * divided - start_error - ref_delay
    let check = first + 2n
    alter @vref[pulse] = [ 0 $&vddl_value $&first 50p 50p $&width $&period ]
    alter @vhold[pulse] = [ $&vddl_value 0 $&release 50p 50p 1 2 ]
    alter @vwalk[pulse] = [ $&vddl_value 0 $&release 50p 50p 1 2 ]
    delete all
    stop when time > $&check
    resume
    * the first bench edge reaches the pfd late by its gate and buffer, which is measured here
    * and taken out before the loop closes
    meas tran probe_ref when v(xtop.ref)=$&half_vddl rise=last
    meas tran probe_div when v(xtop.div)=$&half_vddl rise=last
    let late = probe_div - probe_ref - start_error
    let first = first + late
    let close = check + 2n
    alter @vref[pulse] = [ 0 $&vddl_value $&first 50p 50p $&width $&period ]
    alter @vclose[pulse] = [ 0 $&vddl_value $&close 50p 50p 1 2 ]
    alter @vpreset[pulse] = [ $&vdd_value 0 $&close 200p 200p 1 2 ]
    delete all
    resume
    print edge divided first close late
  end
  rusage all
  write loop.raw
end
.endc
.end
