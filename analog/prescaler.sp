.subckt prescaler in_p in_n mc out_p out_n ibias vdda vddd vss

* bias reference and tails
* tails at vov near 0.1 v, so 0.15 v of drain headroom is enough at -40 c
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmti ei ibias vss vss sg13_lv_nmos w=64u l=1u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xmt1 t1 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmt2 t2 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmt3 t3 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmt4 t4 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmt5 t5 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmt6 t6 ibias vss vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xmtm tm ibias vss vss sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u

* input stage, 0.8 ma
* self-heating as a fixed rise, dissipation at typical times rth 11.3 kk/w: 0.27 mw on
* the input pair, 0.13 mw on a latch device, 0.08 mw on the modulus pair
xqi1 ia_n in_p ei vss npn13G2 Nx=1 selft=0 dtemp=3.0
xqi2 ia_p in_n ei vss npn13G2 Nx=1 selft=0 dtemp=3.0
xri1 vdda ia_p vss rsil w=1u l=60u
xri2 vdda ia_n vss rsil w=1u l=60u
xcwi1 ia_p vss cparasitic c=5f
xcwi2 ia_n vss cparasitic c=5f

* clock lines, shifted 0.57 v by 150 ua through rsil and bypassed
* the hbt emitters sit at vdda minus one vbe, so the clock pairs need no level below them
xrs1 ia_p ckp vss rsil w=0.5u l=270u
xrs2 ia_n ckn vss rsil w=0.5u l=270u
xcs1 ia_p ckp cap_cmim w=14u l=14u
xcs2 ia_n ckn cap_cmim w=14u l=14u
xms1 ckp ibias vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xms2 ckn ibias vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xcwk1 ckp vss cparasitic c=12f
xcwk2 ckn vss cparasitic c=12f

* gate reference at vdda - 175 mV, half the latch swing
xrr1 vdda vref vss rhigh w=0.5u l=4u
xrr2 vref vss vss rhigh w=0.5u l=40u
xcr vref vdda cap_cmim w=10u l=10u

* modulus input
* mc drives an npn base against 0.8 vddd, so the counter sees one small load; the pair steers
* 175 ua into 2 kohm, and mcb swings like a latch output
xqm1 mcb mc tm vss npn13G2 Nx=1 selft=0 dtemp=0.9
xqm2 vddd vmr tm vss npn13G2 Nx=1 selft=0 dtemp=0.9
xrm vdda mcb vss rsil w=0.5u l=146u
xrv1 vddd vmr vss rhigh w=0.5u l=3u
xrv2 vmr vss vss rhigh w=0.5u l=14u
xcv vmr vss cap_cmim w=6u l=6u
xcwm mcb vss cparasitic c=5f

* ff1 master, d1 = nor(q2, q3) against vref
xq1a a1p out_n e1d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq1b a1p q3p e1d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq1c a1n vref e1d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq1d a1n a1p e1h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq1e a1p a1n e1h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm1d e1d ckp t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm1h e1h ckn t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr1p vdda a1p vss rsil w=0.5u l=73u
xr1n vdda a1n vss rsil w=0.5u l=73u
xcw1p a1p vss cparasitic c=3f
xcw1n a1n vss cparasitic c=3f

* ff1 slave
xq2a q1n a1p e2d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq2b q1p a1n e2d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq2d q1n q1p e2h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq2e q1p q1n e2h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm2d e2d ckn t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm2h e2h ckp t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr2p vdda q1p vss rsil w=0.5u l=73u
xr2n vdda q1n vss rsil w=0.5u l=73u
xcw2p q1p vss cparasitic c=3f
xcw2n q1n vss cparasitic c=3f

* ff2 master
xq3a a2n q1p e3d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq3b a2p q1n e3d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq3d a2n a2p e3h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq3e a2p a2n e3h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm3d e3d ckp t3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm3h e3h ckn t3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr3p vdda a2p vss rsil w=0.5u l=73u
xr3n vdda a2n vss rsil w=0.5u l=73u
xcw3p a2p vss cparasitic c=3f
xcw3n a2n vss cparasitic c=3f

* ff2 slave, q2 on out_n
* out rises where q2 falls, at the clock edge on which ff3 samples mc
xq4a out_p a2p e4d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq4b out_n a2n e4d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq4d out_p out_n e4h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq4e out_n out_p e4h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm4d e4d ckn t4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm4h e4h ckp t4 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr4p vdda out_n vss rsil w=0.5u l=73u
xr4n vdda out_p vss rsil w=0.5u l=73u
xcw4p out_n vss cparasitic c=5f
xcw4n out_p vss cparasitic c=5f

* ff3 master, d3 = q2 and mc = nor(out_p, mcb) against vref
xq5a a3p out_p e5d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq5b a3p mcb e5d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq5c a3n vref e5d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq5d a3n a3p e5h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq5e a3p a3n e5h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm5d e5d ckp t5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm5h e5h ckn t5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr5p vdda a3p vss rsil w=0.5u l=73u
xr5n vdda a3n vss rsil w=0.5u l=73u
xcw5p a3p vss cparasitic c=3f
xcw5n a3n vss cparasitic c=3f

* ff3 slave
xq6a q3n a3p e6d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq6b q3p a3n e6d vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq6d q3n q3p e6h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xq6e q3p q3n e6h vss npn13G2 Nx=1 selft=0 dtemp=1.5
xm6d e6d ckn t6 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm6h e6h ckp t6 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xr6p vdda q3p vss rsil w=0.5u l=73u
xr6n vdda q3n vss rsil w=0.5u l=73u
xcw6p q3p vss cparasitic c=3f
xcw6n q3n vss cparasitic c=3f

* op guess
* newton started from zero drives the hbt emitters far out and fails at -40 c, and with a
* balanced input it stalls between latch states, so the op is seeded near one valid state
.nodeset v(ibias)=0.55 v(ei)=0.95 v(ia_p)=1.65 v(ia_n)=1.65 v(ckp)=1.0 v(ckn)=1.0 v(tm)=0.3
.nodeset v(t1)=0.35 v(t2)=0.35 v(t3)=0.35 v(t4)=0.35 v(t5)=0.35 v(t6)=0.35
.nodeset v(e1d)=0.9 v(e1h)=0.9 v(e2d)=0.9 v(e2h)=0.9 v(e3d)=0.9 v(e3h)=0.9
.nodeset v(e4d)=0.9 v(e4h)=0.9 v(e5d)=0.9 v(e5h)=0.9 v(e6d)=0.9 v(e6h)=0.9
.nodeset v(a1p)=1.78 v(a1n)=1.45 v(q1p)=1.78 v(q1n)=1.45 v(a2p)=1.78 v(a2n)=1.45
.nodeset v(out_p)=1.78 v(out_n)=1.45 v(a3p)=1.45 v(a3n)=1.78 v(q3p)=1.45 v(q3n)=1.78
.ends prescaler
