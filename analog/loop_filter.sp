* loop filter
.subckt loop_filter ctl vss
xr ctl vss vss rppd w=1u l=46.44u ; 12.0 kohm at 257 ohm/um and 70 ohm of heads
xc ctl vss cap_cmim w=20.87u l=20.87u ; 0.66 pF at 1.52 fF/um2, pole at 20 MHz
.ends loop_filter
