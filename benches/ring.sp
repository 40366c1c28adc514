* ring, phase buffers and their loads as in pll_top, bias, one transient for each band and ctl point

* corner header, cells, kit standard cells, the ring's inner nets to save and the list of points,
* written beside the deck
.include setting.inc

* supplies, one source a block for its power
vdda_ring vdda_ring 0 {vdd}
vdda_buf vdda_buf 0 {vdd}
vdda_pre vdda_pre 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
vddl_ring vddl_ring 0 {vddl}
vddl_drive vddl_drive 0 {vddl}
vddd vddd 0 {vddl}

* enables and band bits through kit inverters
ven_in en_in 0 0
xen en en_in vddl_drive 0 sg13g2_inv_1
vband_in0 band_in0 0 {vddl}
xband0 band0 band_in0 vddl_drive 0 sg13g2_inv_1
vband_in1 band_in1 0 {vddl}
xband1 band1 band_in1 vddl_drive 0 sg13g2_inv_1
vband_in2 band_in2 0 {vddl}
xband2 band2 band_in2 vddl_drive 0 sg13g2_inv_1
vband_in3 band_in3 0 {vddl}
xband3 band3 band_in3 vddl_drive 0 sg13g2_inv_1

* ctl through the loop filter's resistor value
vctl ctl_in 0 0.25
xrctl ctl_in ctl 0 rppd w=1u l=45.9u

xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c ib_cp ib_dac vdda_bias 0 bias
xring ctl band3 band2 band1 band0 en ib_ring ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3 vdda_ring vddl_ring 0 ring

* pump and dac bias outputs into diode loads
xmib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase buffers with their 50 fF pin loads
xbuf0 ph_p0 ph_n0 ck_p0 ck_n0 ib_buf0 vdda_buf 0 phase_buffer
xload_p0 ck_p0 0 cap_cmim w=5.75u l=5.75u
xload_n0 ck_n0 0 cap_cmim w=5.75u l=5.75u
xbuf1 ph_p1 ph_n1 ck_p1 ck_n1 ib_buf1 vdda_buf 0 phase_buffer
xload_p1 ck_p1 0 cap_cmim w=5.75u l=5.75u
xload_n1 ck_n1 0 cap_cmim w=5.75u l=5.75u
xbuf2 ph_p2 ph_n2 ck_p2 ck_n2 ib_buf2 vdda_buf 0 phase_buffer
xload_p2 ck_p2 0 cap_cmim w=5.75u l=5.75u
xload_n2 ck_n2 0 cap_cmim w=5.75u l=5.75u
xbuf3 ph_p3 ph_n3 ck_p3 ck_n3 ib_buf3 vdda_buf 0 phase_buffer
xload_p3 ck_p3 0 cap_cmim w=5.75u l=5.75u
xload_n3 ck_n3 0 cap_cmim w=5.75u l=5.75u

* divider input on ck[1], dummy prescaler on ck[3]
* the counter is left out, so mc is held low through a kit buffer and the prescaler divides by one
* modulus throughout
vmc_in mc_in 0 0
xmc mc mc_in vddd 0 sg13g2_buf_1
xpre ck_p1 ck_n1 mc pre_p pre_n ib_pre vdda_pre vddd 0 prescaler
xc2c pre_p pre_n div_cmos ib_c2c vdda_pre vddd 0 cml_to_cmos
xcount_load count_in div_cmos vddd 0 sg13g2_inv_1
xpdum ck_p3 ck_n3 0 dum_p dum_n ib_pdum vdda_pre vddd 0 prescaler

* start-up kick, opposite edges into stage 0 through 5 fF
vkick kick_in 0 pwl 0 0 20p 0 40p {vddl}
xkick_a kick_a kick_in vddl_drive 0 sg13g2_inv_1
xkick_b kick_b kick_a vddl_drive 0 sg13g2_inv_1
xkick_p kick_a ph_p0 cap_cmim w=1.8u l=1.8u
xkick_n kick_b ph_n0 cap_cmim w=1.8u l=1.8u

* operating-point pull-downs, released with the kick
* with ck[1] and ck[3] balanced the prescaler latches stall between states, so ck_p1 and ck_p3 are
* pulled down until the kick, on the side that agrees with the prescaler's own starting guess;
* every other buffer pin carries the same off device to keep the loads equal
xrelease release kick_in vddl_drive 0 sg13g2_inv_1
xpull_p1 ck_p1 release 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_p3 ck_p3 release 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_p0 ck_p0 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_n0 ck_n0 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_n1 ck_n1 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_p2 ck_p2 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_n2 ck_n2 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpull_n3 ck_n3 0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* a 1 Tohm shunt on every node and a starting guess on the block pins let the
* operating point converge at both ends of the temperature range
.options method=trap rshunt=1e12
.nodeset v(ph_p0)={vdd-0.15} v(ph_n0)={vdd-0.15} v(ph_p1)={vdd-0.15} v(ph_n1)={vdd-0.15}
+ v(ph_p2)={vdd-0.15} v(ph_n2)={vdd-0.15} v(ph_p3)={vdd-0.15} v(ph_n3)={vdd-0.15}
+ v(ck_p0)={vdd-0.2} v(ck_n0)={vdd-0.2} v(ck_p1)={vdd-0.2} v(ck_n1)={vdd-0.2}
+ v(ck_p2)={vdd-0.2} v(ck_n2)={vdd-0.2} v(ck_p3)={vdd-0.2} v(ck_n3)={vdd-0.2}
+ v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_cp)=0.65 v(ib_dac)=0.65 v(en)={vddl}

.csparam vddl={vddl}

* setting.inc gives the number of points and band_i and ctl_i of point i, whose run goes to point<i>.raw
.control
* exit at the first failed operating point, which ngspice would otherwise retry at every point
set strict_errorhandling
save v(ph_p0) v(ph_n0) v(ph_p1) v(ph_n1) v(ph_p2) v(ph_n2) v(ph_p3) v(ph_n3)
+ v(ck_p0) v(ck_n0) v(ck_p1) v(ck_n1) v(ck_p2) v(ck_n2) v(ck_p3) v(ck_n3)
+ vdda_ring#branch vdda_buf#branch vddl_ring#branch

let index = 0
set period = 0
while index < points
  let band = band_{$&index}
  let ctl = ctl_{$&index}
  let chain = chain_{$&index}

  * a set band bit drives its inverter's input low
  let level = vddl * (1 - (band - 2 * floor(band / 2)))
  alter vband_in0 = $&level
  let level = vddl * (1 - (floor(band / 2) - 2 * floor(band / 4)))
  alter vband_in1 = $&level
  let level = vddl * (1 - (floor(band / 4) - 2 * floor(band / 8)))
  alter vband_in2 = $&level
  let level = vddl * (1 - floor(band / 8))
  alter vband_in3 = $&level
  alter vctl = $&ctl

  * a chained point runs no faster than the one before, so its window holds at least 16 of its
  * periods where the ratio is under 1.5, at 50 steps a period of the point before
  if chain = 1
    let stop = 16 * 1.5 * $period
    let step = $period / 50
  else
    let stop = 6e-9 * (1 + 0.2 * band)
    let step = stop / 2500
  end
  tran $&step $&stop 0 $&step
  write point{$&index}.raw

  * period over four cycles of the window's second half, where the next point is chained on it
  let next = index + 1
  let following = 0
  if next < points
    let following = chain_{$&next}
  end
  if following = 1
    let half = stop / 2
    meas tran rise_first when v(ph_p0)=v(ph_n0) rise=1 td=$&half
    meas tran rise_fifth when v(ph_p0)=v(ph_n0) rise=5 td=$&half
    let measured = (rise_fifth - rise_first) / 4
    set period = $&measured
  end
  destroy all
  let index = index + 1
end
.endc

.end
