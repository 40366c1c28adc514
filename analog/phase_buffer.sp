.subckt phase_buffer in_p in_n out_p out_n ibias vdda vss

* tail, 50 uA in, 40 times out
xmref ibias ibias vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ same current density as the ring tails
xmt tail ibias vss vss sg13_lv_nmos w=120u l=2u ng=40 as=23.7p ad=22.8p ps=141.8u pd=135.2u

* switching pair and loads
* self-heating as a fixed rise: 0.73 mw a device times rth 6.1 kk/w at typical
xqa out_n in_p tail vss npn13G2 Nx=2 selft=0 dtemp=4.4  $ 2 ma stays under ikf (4.5 ma) and loads the ring less than nx=3
xqb out_p in_n tail vss npn13G2 Nx=2 selft=0 dtemp=4.4
xra vdda out_p vss rsil w=1.5u l=41.6u  $ 200 ohm, 0.4 v single-ended swing
xrb vdda out_n vss rsil w=1.5u l=41.6u
xcwa out_p vss cparasitic c=8f  $ wire estimate: about 50 um to the pin at 0.17 ff/um
xcwb out_n vss cparasitic c=8f

.ends phase_buffer
