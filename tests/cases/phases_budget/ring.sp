.subckt ring ctl en ibias ph_p0 ph_n0 vdda vddl vss

* tail reference
xmref ibias ibias vss vss sg13_lv_nmos w=12u l=2u ng=2  $ reference

* stage 0
xq0a ph_n0 ph_p0 tail0 vss npn13G2 Nx=3 selft=0 dtemp=2.6  $ pair
xq0b ph_p0 ph_n0 tail0 vss npn13G2 Nx=3 selft=0 dtemp=2.6
xmt0 tail0 ibias vss vss sg13_lv_nmos w=90u l=2u
+ ng=15
xr0p vdda ph_p0 vss rsil w=1u l=42u
xr0n vdda ph_n0 vss rsil w=1u l=42u mm_ok=1
xmp0p ph_p0 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4
xcf0p ph_p0 vss cap_cmim w=5.15u l=5.15u
xcw0p ph_p0 vss cparasitic c=25f
xms0p0 bank_p0_0 en vss vss sg13_lv_nmos w=5u l=0.13u mm_ok=0
xmu0p0 bank_p0_0 en vddl vddl sg13_lv_pmos w=0.15u l=2u
xcb0p0 ph_p0 bank_p0_0 cap_cmim w=4.65u l=4.65u
xinv en_b en vddl vss sg13g2_inv_1

.ends ring
