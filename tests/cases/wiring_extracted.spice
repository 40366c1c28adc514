* two nodes of an extracted ring, values chosen by hand
.subckt ring ph_p0 ph_n0 vss
X0 ph_p0 bank vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 ph_p0 vss 10e-15
Cw1 ph_p0 ph_n0 2e-15
Cw2 vss ph_n0 3e-15
Cw3 bank ph_n0 0.5e-15
.ends ring
