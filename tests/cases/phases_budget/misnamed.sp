.subckt prescaler in_p in_n out_p out_n vdda vss
xr1 vdda out_p vss rsil w=1u l=10u
.ends prescaler
