* two lv devices, an hv load and a resistor in a cut-down ring
.subckt ring ph bank vddl vss
xms bank_p bank vss vss sg13_lv_nmos w=5u l=0.13u ng=1  $ switch
xmu bank_p bank vddl vddl
+ sg13_lv_pmos w=0.15u l=2u ng=1
xmp ph vss vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1
xcb ph bank_p cap_cmim w=4.65u l=4.65u
.ends ring

.subckt other a b
xmo a b b b sg13_lv_nmos w=1u l=0.13u ng=1
.ends other
