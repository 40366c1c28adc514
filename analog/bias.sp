* bias: bandgap reference and mirrored bias currents for fieldclock

.subckt bias en ib_ring3 ib_ring2 ib_ring1 ib_ring0 ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum
+ ib_c2c ib_cp ib_dac vdda vss

* enable level shift
* en has no 1.2 V supply here, so a 1.14 V high pulls x down against a 0.3 uA load
xmls x en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp x vss vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip en_h x vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin en_h x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bandgap core
* 4 uA a branch at 0.4 uA/um, vsd 0.67 V left at 1.71 V
xmp1 vbg gbg vdda vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2 bt gbg vdda vdda sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* r2 trimmed for the flattest vbg from -40 to 125 C (1.4 mV at typical)
xr2a vbg qa vss rppd w=0.5u l=168u b=0
xr2b bt bm vss rppd w=0.5u l=168u b=0
* r1 sets 4 uA from vt ln 8
xr1 bm qb vss rppd w=0.5u l=26.7u b=0
* a few microwatts, so no self-heating rise
xq1 qa qa vss vss npn13G2 Nx=1 selft=0 dtemp=0
xq2 qb qb vss vss npn13G2 Nx=8 selft=0 dtemp=0

* bandgap amplifier
* inputs sit at vbg, which leaves an hv nmos pair 0.28 V of tail headroom
xmat tbg vn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma1 da bt tbg vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2 gbg vbg tbg vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load at half the core density, so its vsg equals the core's and the offset cancels
xmal1 da da vdda vdda sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmal2 gbg da vdda vdda sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1.9 pF gives 1 MHz loop bandwidth and 92 deg margin
xcbg gbg vdda cap_cmim w=36u l=36u

* amplifier tail bias
* about 4 uA from a resistor and not from the core, because a tail that follows gbg
* holds the core latched with vbg near vdda
xmpe rb x vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb rb vn vss rhigh w=0.5u l=80u b=0
xmnd vn vn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* a slow pull on gbg until vbg turns xmsd on, because a hard pull stalls the npn
* self-heating model on the enable edge at the slow corner
xmsp su x vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsd su vbg vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmso su x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsk gbg su vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* v-to-i over rsil, 50 uA
xmrt trs vn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr1 drs nrs trs vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 grs vbg trs vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrl1 drs drs vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrl2 grs drs vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 uA/um at twice the length of the tables' 0.8 um (gds/id 0.018 /V there)
xmrref nrs grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
* 20.9 kohm, 20 legs of 77 um
xrrs nrs vss vss rsil w=0.5u l=77u b=19

* v-to-i over rppd, 25 uA
xmpt tpp vn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpp1 dpp npp tpp vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpp2 gpp vbg tpp vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpl1 dpp dpp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpl2 gpp dpp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half an output, so the reference branch costs 25 uA
xmpref npp gpp vdda vdda sg13_hv_pmos w=25u l=2u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u
xrpp npp vss vss rppd w=0.5u l=82u b=0

* disable
xmk1 gbg en_h vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2 grs en_h vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3 gpp en_h vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk4 vn x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* core inputs to vss, so that every enable starts the core from zero through xmsk; a vbg
* left near the npn's vbe keeps xmsd on and the start-up idle with the core off
* sized as xmk4, off with x at about 1 mV while enabled
xmk5 vbg x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk6 bt x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rsil outputs
* copies of xmrref, within 0.4 % from 0.4 to 1.0 V on the pin at 1.71 V
xmo0 ib_ring3 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo1 ib_ring2 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo2 ib_ring1 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo3 ib_ring0 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo4 ib_buf3 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo5 ib_buf2 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo6 ib_buf1 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo7 ib_buf0 grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo8 ib_pre grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo9 ib_pdum grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo10 ib_c2c grs vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u

* rppd outputs
xmo11 ib_cp gpp vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u
xmo12 ib_dac gpp vdda vdda sg13_hv_pmos w=50u l=2u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u

* op guess
* newton started from zero puts vdda on the npn references of the outputs, and their
* self-heating nodes go to NaN at the fast corner, so the op is seeded near the working point
.nodeset v(vbg)=1.04 v(bt)=1.04 v(bm)=0.85 v(qa)=0.7 v(qb)=0.65 v(nrs)=1.04 v(npp)=1.04
.nodeset v(ib_ring3)=0.75 v(ib_ring2)=0.75 v(ib_ring1)=0.75 v(ib_ring0)=0.75
.nodeset v(ib_buf3)=0.75 v(ib_buf2)=0.75 v(ib_buf1)=0.75 v(ib_buf0)=0.75
.nodeset v(ib_pre)=0.75 v(ib_pdum)=0.75 v(ib_c2c)=0.75 v(ib_cp)=0.75 v(ib_dac)=0.75

.ends bias
