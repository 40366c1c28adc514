.subckt phase_buffer in_p in_n out_p out_n ibias vdda vss

* tail, 50 uA in, 40 times out
xmref ibias ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same current density as the ring tails
xmt tail ibias vss vss sg13_lv_nmos w=120u l=2u ng=40 as=23.7p ad=22.8p ps=141.8u pd=135.2u

* switching pair of two unit devices a side
* the kit gives every npn13G2 instance its own 10 % area spread whatever its nx, so one nx=2
* device a side put up to 4 degrees of quadrature error on the phases under mismatch; two
* nx=1 units in parallel cut that by 1.4 with the same emitter area and ring load
* self-heating as a fixed rise: 0.37 mw a unit times rth 11.5 kk/w at typical
xqa0 out_n in_p tail vss npn13G2 Nx=1 selft=0 dtemp=4.2  $ 1 ma a unit stays under ikf (2.25 ma); four units would halve the spread but slow band 0 by 7 %
xqa1 out_n in_p tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xqb0 out_p in_n tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xqb1 out_p in_n tail vss npn13G2 Nx=1 selft=0 dtemp=4.2

* loads
xra vdda out_p vss rsil w=1.5u l=41.6u  $ 200 ohm, 0.4 v single-ended swing
xrb vdda out_n vss rsil w=1.5u l=41.6u
xcwa out_p vss cparasitic c=8f  $ wire estimate: about 50 um to the pin at 0.17 ff/um
xcwb out_n vss cparasitic c=8f

.ends phase_buffer
