pump testbench: charge pump and pfd in lock-like pulses, with a restart after enable

* corner, cells, and the run's clocks, enable, ctl and step, written beside the deck
.include corner.inc
.include cells.inc
.include schedule.inc

* supplies, one source a block for its power
vdda_pump vdda_pump 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
vddl_pfd vddl_pfd 0 {vddl}
vddl_drive vddl_drive 0 {vddl}

* reference and divided clock from kit inverters
xref ref ref_in vddl_drive 0 sg13g2_inv_2
xdiv div div_in vddl_drive 0 sg13g2_inv_2

* pump senses swapped as in pll_top, enable from a kit buffer
xpfd ref div up up_b dn dn_b vddl_pfd 0 pfd
xcp dn dn_b up up_b cp_en ibias ctl vdda_pump 0 charge_pump
xcpen cp_en cp_en_in vddl_drive 0 sg13g2_buf_1

* bias cell feeding the pump, its other outputs into diode loads
ven_in en_in 0 {vddl}
xen en en_in vddl_drive 0 sg13g2_buf_1
xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c
+ ibias ib_dac vdda_bias 0 bias
xmib_ring ib_ring ib_ring 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a starting guess on the bias pins, the pfd outputs and the pump lets the operating point
* converge at -40 C. The dump switches' inner nodes pu and nu get none, which the disabled pump sets
* itself, because a guess there stopped the op of a pump with weak output mirrors at fast
.options method=trap rshunt=1e12
.nodeset v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_dac)=0.65 v(ibias)=0.35 v(en)={vddl}
+ v(up)=0 v(up_b)={vddl} v(dn)=0 v(dn_b)={vddl}
+ v(xcp.ps)={vdd-0.35} v(xcp.sd)=0.12
+ v(xcp.pb)=1.13 v(xcp.pc)=0.74 v(xcp.nc)=0.51 v(xcp.xp)=0.66 v(xcp.xn)=0.45
+ v(xcp.dump)=0.53 v(xcp.fm)=1.15 v(xcp.fp)=1.25

* the bias cell's internal nodes held at its own op for the transient's op, so that stepping
* does not walk its core through the low-supply states that stop it at -40 C
.include hold.inc
.tran 1p {stop} 0 {step}

.control
set filetype=binary
save i(vctl) i(vdda_pump) i(vddl_pfd) v(ref) v(div) v(ctl) v(cp_en)
run
write pump.raw
.endc

.end
