* extracted form, element lines and upper case
.SUBCKT ring ph bank vddl vss
M$1 bank_p bank vss vss sg13_lv_nmos W=5u L=0.13u
M$2 x1_n bank vddl vddl sg13_lv_pmos W=0.15u L=2u
C1 ph bank_p 20f
.ENDS ring
