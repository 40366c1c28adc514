* noise current at ring node ph_p0, with stage 0's inputs held at points of the cycle

* corner header, cells, kit standard cells and the run's values, written beside the deck
.include setting.inc

* supplies
vdda_ring vdda_ring 0 {vdd}
vdda_buf vdda_buf 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
vddl_ring vddl_ring 0 {vddl}
vddl_drive vddl_drive 0 {vddl}

* enable and band bits through kit inverters, a set bit drives its input low
ven_in en_in 0 0
xen en en_in vddl_drive 0 sg13g2_inv_1
vband_in0 band_in0 0 {vddl * (1 - band0)}
xband0 band0 band_in0 vddl_drive 0 sg13g2_inv_1
vband_in1 band_in1 0 {vddl * (1 - band1)}
xband1 band1 band_in1 vddl_drive 0 sg13g2_inv_1
vband_in2 band_in2 0 {vddl * (1 - band2)}
xband2 band2 band_in2 vddl_drive 0 sg13g2_inv_1
vband_in3 band_in3 0 {vddl * (1 - band3)}
xband3 band3 band_in3 vddl_drive 0 sg13g2_inv_1

* ctl from a source, since its own noise is taken on the ctl bench
vctl ctl 0 {ctl}

* a step of the ring's reference current, applied after each point's noise run
itail 0 ib_ring 0

xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c ib_cp ib_dac vdda_bias 0 bias
xring ctl band3 band2 band1 band0 en ib_ring ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3 vdda_ring vddl_ring 0 ring

* bias outputs of other blocks into diode loads
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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

* prescaler and dummy prescaler inputs, 15 fF as in the ring bench
xpre_p1 ck_p1 0 cap_cmim w=3.1u l=3.1u
xpre_n1 ck_n1 0 cap_cmim w=3.1u l=3.1u
xpre_p3 ck_p3 0 cap_cmim w=3.1u l=3.1u
xpre_n3 ck_n3 0 cap_cmim w=3.1u l=3.1u

* start-up kick, opposite edges into stage 0 through 5 fF

* stage 0's inputs, moved to each bias point in turn
vforce_p ph_p3 0 {vdd-0.15}
vforce_n ph_n3 0 {vdd-0.15}

* zero-current probe whose input-referred noise is the current density at ph_p0
iprobe 0 ph_p0 dc 0 ac 1

.options rshunt=1e12
.nodeset v(ph_p0)={vdd-0.15} v(ph_n0)={vdd-0.15} v(ph_p1)={vdd-0.15} v(ph_n1)={vdd-0.15}
+ v(ph_p2)={vdd-0.15} v(ph_n2)={vdd-0.15}
+ v(ck_p0)={vdd-0.2} v(ck_n0)={vdd-0.2} v(ck_p1)={vdd-0.2} v(ck_n1)={vdd-0.2}
+ v(ck_p2)={vdd-0.2} v(ck_n2)={vdd-0.2} v(ck_p3)={vdd-0.2} v(ck_n3)={vdd-0.2}
+ v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_cp)=0.65 v(ib_dac)=0.65 v(en)={vddl}

* setting.inc gives the number of points and force_p_i and force_n_i of point i, whose spectra
* go to node<i>.raw, and the reference step whose effect on ph_p0 is printed at each point
.control
set strict_errorhandling
let index = 0
while index < points
  let level = force_p_{$&index}
  alter vforce_p = $&level
  let level = force_n_{$&index}
  alter vforce_n = $&level
  op
  let vnode = v(ph_p0)
  echo "node_v_$&index = $&vnode"
  noise v(ph_p0) iprobe dec 10 1k 20g
  setplot noise1
  write node{$&index}.raw inoise_spectrum onoise_spectrum
  destroy all
  alter itail dc = $&tail_step
  op
  let vnode = v(ph_p0)
  echo "node_step_v_$&index = $&vnode"
  destroy all
  alter itail dc = 0
  let index = index + 1
end
.endc

.end
