.subckt cml_to_cmos in_p in_n out ibias vdda vddd vss

* bias
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt pt ibias vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* preamp, 200 ua into 1.75 kohm
* keeps the coupling caps off the prescaler latch
* self-heating as a fixed rise: 0.09 mw a device times rth 11.3 kk/w at typical
xqa pa_n in_p pt vss npn13G2 Nx=1 selft=0 dtemp=1.0
xqb pa_p in_n pt vss npn13G2 Nx=1 selft=0 dtemp=1.0
xra vdda pa_p vss rsil w=0.5u l=127u
xrb vdda pa_n vss rsil w=0.5u l=127u
xcwa pa_p vss cparasitic c=4f
xcwb pa_n vss cparasitic c=4f

* level shift by coupling caps into self-biased inverters on vddd
* each inverter rests at its own trip point, so the duty cycle of the cml input is kept
xca pa_p xa cap_cmim w=8.2u l=8.2u
xcb pa_n xb cap_cmim w=8.2u l=8.2u
xmap ya xa vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xman ya xa vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbp yb xb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmbn yb xb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrfa ya xa vss rhigh w=0.5u l=11u
xrfb yb xb vss rhigh w=0.5u l=11u

* second stage, a load copy on the unused side
* its trip sits above the first stage's, so with no input toggling out rests low and the
* counter flops stay precharged at the operating point
xm2ap za ya vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2an za ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2bp zb yb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2bn zb yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* counter clock driver
xm3p out zb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm3n out zb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcwo out vss cparasitic c=5f
.ends cml_to_cmos
