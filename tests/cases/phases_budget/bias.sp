.subckt bias en ib_ring ib_buf vdda vss
xmo ib_ring en vss vss sg13_hv_nmos w=2u l=1u
xr1 vdda en vss rppd w=1u l=10u
.ends bias
