.subckt phase_buffer in_p in_n out_p out_n ibias vdda vss

xmref ibias ibias vss vss sg13_lv_nmos w=3u l=2u ng=1
xmt tail ibias vss vss sg13_lv_nmos w=120u l=2u ng=40
xqa0 out_n in_p tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xqa1 out_n in_p tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xqb0 out_p in_n tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xqb1 out_p in_n tail vss npn13G2 Nx=1 selft=0 dtemp=4.2
xra vdda out_p vss rsil w=1.5u l=41.6u
xrb vdda out_n vss rsil w=1.5u l=41.6u

.ends phase_buffer
