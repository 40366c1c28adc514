* ctl node: the ring's gate loads at the band under test, apart from the loop side (model_ctl.sp),
* whose disabled pump needs a transient operating point, which the running ring would make slow

* corner header, cells, kit standard cells, bias guess, band and ctl level, written beside the deck
.include model_ctl_ring.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vddd vddd 0 {vddl}

* ctl held at its lock level, the ac current into the ring's fine loads
vctl ctl 0 dc {ctl_level} ac 1

* ring at the band under test, its fine loads on ctl
vband_in3 band_in3 0 {(floor(band / 8) % 2) * vddl}
vband_in2 band_in2 0 {(floor(band / 4) % 2) * vddl}
vband_in1 band_in1 0 {(floor(band / 2) % 2) * vddl}
vband_in0 band_in0 0 {(band % 2) * vddl}
xband3 band3 band_in3 vddd 0 sg13g2_buf_2
xband2 band2 band_in2 vddd 0 sg13g2_buf_2
xband1 band1 band_in1 vddd 0 sg13g2_buf_2
xband0 band0 band_in0 vddd 0 sg13g2_buf_2
xring ctl band3 band2 band1 band0 en ib_ring ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3 vdda
+ vddl 0 ring

* bias, its other outputs into diode loads
ven en_in 0 {vddl}
xen en en_in vddd 0 sg13g2_buf_1
xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c ib_cp
+ ib_dac vdda 0 bias
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a starting guess on the ring nodes and the bias pins
.nodeset v(ph_p0)={vdd-0.15} v(ph_n0)={vdd-0.15} v(ph_p1)={vdd-0.15} v(ph_n1)={vdd-0.15}
+ v(ph_p2)={vdd-0.15} v(ph_n2)={vdd-0.15} v(ph_p3)={vdd-0.15} v(ph_n3)={vdd-0.15}
+ v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_dac)=0.65 v(ib_cp)=0.35 v(en)={vddl}

* a 10 gohm shunt on every node lets newton through the bandgap npn at -40 c
.options rshunt=1e10
.control
set strict_errorhandling
ac dec 5 1e6 1e8
set wr_singlescale
set wr_vecnames
wrdata model_ctl_ring.txt i(vctl)
.endc

.end
