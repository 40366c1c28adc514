* segmented current dac
.subckt idac therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 bin5 bin4 bin3 bin2 bin1 bin0 ibias ctl vdda vss

* reference: one unit is 48.8 nA, 1/1024 of ibias, so ctl spans 0.25 to 0.85 V on 12 kohm
xnrf ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; diode for the 50 uA from ibias, 0.4 V
xnpr nr ibias vss vss sg13_lv_nmos w=2.07u l=2u as=0.7038p ad=0.7038p ps=4.82u pd=4.82u ; 6.31 uA, 2.5 % over 1/8 to centre code 0 on 0.25 V and 1 % for the units' 0.3 V vds
xnpk pb vcas nr vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode keeps xnpr under 1.3 V, its gate on a quiet rail: on vlog, the inverters' sag moved pb and every unit with each code change
xpd pb pb vdda vdda sg13_lv_pmos w=38.4u l=4u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u ; 128 units of 0.3/4 um, 0.16 uA/um at vsg 0.44 V (moderate inversion)

* cascode gate, the off level vlog of the switch gates and the quiet rail vcas
xnpc pc ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xppc pc pc vdda vdda sg13_lv_pmos w=0.2u l=1u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; vsg 0.78 V (0.86 V at slow), which leaves the units 0.37 V and the cascodes 0.27 V at slow
xcp pc vss cap_cmim w=8u l=8u ; holds the cascode gates against the x nodes' kicks
xnrl vlog ibias vss vss sg13_lv_nmos w=6.4u l=2u as=2.176p ad=2.176p ps=13.48u pd=13.48u ; 20 uA, so the switch gates' draw at a carry (about 3 uA) sags vlog by about 15 mV and settles within a cycle
xprl vlog vlog vdda vdda sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; vsg 0.63 V, a 1.17 V rail that tracks vdda and keeps the drivers under 1.3 V
xcl vlog vss cap_cmim w=25u l=25u ; holds the rail while a code changes
xnrc vcas ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xprc vcas vcas vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a rail at vlog's level that only the reference cascode's gate loads
xcc vcas vss cap_cmim w=8u l=8u ; holds vcas against the kick of pb through the cascode

* on level von of the switch gates, 0.62 V (0.56 V at slow), so x sits 1.05 to 1.11 V at every corner
xnvo pvo ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xpvo pvo pvo vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpvm von pvo vdda vdda sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 6 uA into two diodes in weak inversion, so the rail sits lowest hot and slow, where vdda is lowest
xpon vn vn von von sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 0.38 to 0.40 V
xnon vn vn vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 0.19 to 0.22 V
xcon von vss cap_cmim w=25u l=25u ; takes the gate charge of a code change

* offset, 427 units steered to ctl for good
xpso so pb vdda vdda sg13_lv_pmos w=128.1u l=4u ng=427 as=24.38p ad=24.38p ps=291u pd=291u ; 20.8 uA, 0.25 V on 12 kohm
xpko xo pc so so sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same vds on the units as the segments
xpco ctl von xo xo sg13_lv_pmos w=6.4u l=0.26u as=2.176p ad=2.176p ps=13.48u pd=13.48u ; on from von like a steering switch, so the offset units see the segments' vds

* therm14, 64 units
xpst14 st14 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt14 xt14 pc st14 st14 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, 0.27 V across it at slow
xpct14 ctl gct14 xt14 xt14 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on, a saturated follower of von, so x sits at von plus this vsg whether the unit goes to ctl or to vss, 0.2 V above the top of ctl. 0.26 um long for a third of the vsg shift with vds at 0.13 um
xpdt14 vss gdt14 xt14 xt14 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same size as the ctl switch, so x does not move when the unit changes sides
xpit14 nt14 therm14 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; inverse of the bit
xnit14 nt14 therm14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat14 gct14 therm14 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; ctl gate to vlog while the bit is low
xqat14 von nt14 gct14 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; ctl gate to von while the bit is high: a pmos passes von, where an nmos from the bit has 0.5 V of drive
xpbt14 gdt14 nt14 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dump gate, driven as the ctl gate from the other polarity
xqbt14 von therm14 gdt14 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm13, 64 units
xpst13 st13 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt13 xt13 pc st13 st13 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct13 ctl gct13 xt13 xt13 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt13 vss gdt13 xt13 xt13 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit13 nt13 therm13 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit13 nt13 therm13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat13 gct13 therm13 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat13 von nt13 gct13 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt13 gdt13 nt13 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt13 von therm13 gdt13 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm12, 64 units
xpst12 st12 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt12 xt12 pc st12 st12 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct12 ctl gct12 xt12 xt12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt12 vss gdt12 xt12 xt12 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit12 nt12 therm12 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit12 nt12 therm12 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat12 gct12 therm12 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat12 von nt12 gct12 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt12 gdt12 nt12 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt12 von therm12 gdt12 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm11, 64 units
xpst11 st11 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt11 xt11 pc st11 st11 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct11 ctl gct11 xt11 xt11 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt11 vss gdt11 xt11 xt11 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit11 nt11 therm11 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit11 nt11 therm11 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat11 gct11 therm11 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat11 von nt11 gct11 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt11 gdt11 nt11 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt11 von therm11 gdt11 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm10, 64 units
xpst10 st10 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt10 xt10 pc st10 st10 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct10 ctl gct10 xt10 xt10 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt10 vss gdt10 xt10 xt10 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit10 nt10 therm10 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit10 nt10 therm10 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat10 gct10 therm10 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat10 von nt10 gct10 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt10 gdt10 nt10 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt10 von therm10 gdt10 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm9, 64 units
xpst9 st9 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt9 xt9 pc st9 st9 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct9 ctl gct9 xt9 xt9 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt9 vss gdt9 xt9 xt9 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit9 nt9 therm9 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit9 nt9 therm9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat9 gct9 therm9 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat9 von nt9 gct9 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt9 gdt9 nt9 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt9 von therm9 gdt9 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm8, 64 units
xpst8 st8 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt8 xt8 pc st8 st8 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct8 ctl gct8 xt8 xt8 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt8 vss gdt8 xt8 xt8 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit8 nt8 therm8 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit8 nt8 therm8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat8 gct8 therm8 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat8 von nt8 gct8 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt8 gdt8 nt8 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt8 von therm8 gdt8 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm7, 64 units
xpst7 st7 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt7 xt7 pc st7 st7 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct7 ctl gct7 xt7 xt7 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt7 vss gdt7 xt7 xt7 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit7 nt7 therm7 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit7 nt7 therm7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat7 gct7 therm7 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat7 von nt7 gct7 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt7 gdt7 nt7 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt7 von therm7 gdt7 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm6, 64 units
xpst6 st6 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt6 xt6 pc st6 st6 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct6 ctl gct6 xt6 xt6 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt6 vss gdt6 xt6 xt6 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit6 nt6 therm6 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit6 nt6 therm6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat6 gct6 therm6 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat6 von nt6 gct6 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt6 gdt6 nt6 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt6 von therm6 gdt6 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm5, 64 units
xpst5 st5 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt5 xt5 pc st5 st5 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct5 ctl gct5 xt5 xt5 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt5 vss gdt5 xt5 xt5 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit5 nt5 therm5 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit5 nt5 therm5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat5 gct5 therm5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat5 von nt5 gct5 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt5 gdt5 nt5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt5 von therm5 gdt5 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm4, 64 units
xpst4 st4 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt4 xt4 pc st4 st4 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct4 ctl gct4 xt4 xt4 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt4 vss gdt4 xt4 xt4 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit4 nt4 therm4 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit4 nt4 therm4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat4 gct4 therm4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat4 von nt4 gct4 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt4 gdt4 nt4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt4 von therm4 gdt4 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm3, 64 units
xpst3 st3 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt3 xt3 pc st3 st3 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct3 ctl gct3 xt3 xt3 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt3 vss gdt3 xt3 xt3 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit3 nt3 therm3 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit3 nt3 therm3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat3 gct3 therm3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat3 von nt3 gct3 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt3 gdt3 nt3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt3 von therm3 gdt3 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm2, 64 units
xpst2 st2 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt2 xt2 pc st2 st2 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct2 ctl gct2 xt2 xt2 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt2 vss gdt2 xt2 xt2 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit2 nt2 therm2 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit2 nt2 therm2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat2 gct2 therm2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat2 von nt2 gct2 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt2 gdt2 nt2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt2 von therm2 gdt2 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm1, 64 units
xpst1 st1 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt1 xt1 pc st1 st1 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct1 ctl gct1 xt1 xt1 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt1 vss gdt1 xt1 xt1 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit1 nt1 therm1 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit1 nt1 therm1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat1 gct1 therm1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat1 von nt1 gct1 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt1 gdt1 nt1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt1 von therm1 gdt1 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* therm0, 64 units
xpst0 st0 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt0 xt0 pc st0 st0 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct0 ctl gct0 xt0 xt0 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdt0 vss gdt0 xt0 xt0 sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpit0 nt0 therm0 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnit0 nt0 therm0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpat0 gct0 therm0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqat0 von nt0 gct0 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbt0 gdt0 nt0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbt0 von therm0 gdt0 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin5, 32 units
xpsb5 sb5 pb vdda vdda sg13_lv_pmos w=9.6u l=4u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u ; 32 units, 1.56 uA
xpkb5 xb5 pc sb5 sb5 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcb5 ctl gcb5 xb5 xb5 sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the thermometer switch for half its current
xpdb5 vss gdb5 xb5 xb5 sg13_lv_pmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpib5 nb5 bin5 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib5 nb5 bin5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab5 gcb5 bin5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab5 von nb5 gcb5 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb5 gdb5 nb5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb5 von bin5 gdb5 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin4, 16 units
xpsb4 sb4 pb vdda vdda sg13_lv_pmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; 16 units, 0.781 uA
xpkb4 xb4 pc sb4 sb4 sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcb4 ctl gcb4 xb4 xb4 sg13_lv_pmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; minimum width from here on, these x sit up to 0.15 V below the thermometer ones
xpdb4 vss gdb4 xb4 xb4 sg13_lv_pmos w=0.25u l=0.26u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xpib4 nb4 bin4 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib4 nb4 bin4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab4 gcb4 bin4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab4 von nb4 gcb4 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb4 gdb4 nb4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb4 von bin4 gdb4 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin3, 8 units
xpsb3 sb3 pb vdda vdda sg13_lv_pmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; 8 units, 0.39 uA
xpkb3 xb3 pc sb3 sb3 sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcb3 ctl gcb3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb3 vss gdb3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib3 nb3 bin3 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib3 nb3 bin3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab3 gcb3 bin3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab3 von nb3 gcb3 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb3 gdb3 nb3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb3 von bin3 gdb3 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin2, 4 units
xpsb2 sb2 pb vdda vdda sg13_lv_pmos w=1.2u l=4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; 4 units, 0.195 uA
xpkb2 xb2 pc sb2 sb2 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb2 ctl gcb2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb2 vss gdb2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib2 nb2 bin2 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib2 nb2 bin2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab2 gcb2 bin2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab2 von nb2 gcb2 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb2 gdb2 nb2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb2 von bin2 gdb2 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin1, 2 units
xpsb1 sb1 pb vdda vdda sg13_lv_pmos w=0.6u l=4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; 2 units, 0.0976 uA
xpkb1 xb1 pc sb1 sb1 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb1 ctl gcb1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb1 vss gdb1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib1 nb1 bin1 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib1 nb1 bin1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab1 gcb1 bin1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab1 von nb1 gcb1 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb1 gdb1 nb1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb1 von bin1 gdb1 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bin0, 1 unit
xpsb0 sb0 pb vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one unit, 48.8 nA
xpkb0 xb0 pc sb0 sb0 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb0 ctl gcb0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb0 vss gdb0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib0 nb0 bin0 vlog vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib0 nb0 bin0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab0 gcb0 bin0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqab0 von nb0 gcb0 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbb0 gdb0 nb0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbb0 von bin0 gdb0 vlog sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* start near the working point, without which most operating points of the code sweep at fast need ngspice's transient op
.nodeset v(ibias)=0.4 v(pb)=1.37 v(pc)=1.02 v(vlog)=1.17 v(vcas)=1.17 v(von)=0.62
.ends idac
