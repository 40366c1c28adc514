* segmented current dac
.subckt idac therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0 bin5 bin4 bin3 bin2 bin1 bin0 ibias ctl vdda vss

* reference: one unit is 48.8 nA, 1/1024 of ibias, so ctl spans 0.25 to 0.85 V on 12 kohm
xnrf ibias ibias vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; diode for the 50 uA from ibias, 0.4 V
xnpr nr ibias vss vss sg13_lv_nmos w=2.05u l=2u as=0.697p ad=0.697p ps=4.78u pd=4.78u ; 6.25 uA, 2.5 % over 1/8 to centre code 0 on 0.25 V
xnpk pb vcas nr vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode keeps xnpr under 1.3 V, its gate on a quiet rail: on vlog, the inverters' sag moved pb and every unit with each code change
xpd pb pb vdda vdda sg13_lv_pmos w=38.4u l=4u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u ; 128 units of 0.3/4 um, 0.16 uA/um at vsg 0.44 V (moderate inversion)

* cascode gate and the rail of the switch inverters
xnpc pc ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xppc pc pc vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; vsg 1.05 V, leaves 0.55 V on the unit sources
xnrl vlog ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xprl vlog vlog vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vsg 0.63 V, a 1.17 V rail that tracks vdda and keeps the inverters under 1.3 V
xcl vlog vss cap_cmim w=8u l=8u ; holds the rail while a code changes
xnrc vcas ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA
xprc vcas vcas vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of xprl, a rail at vlog's level that only the reference cascode's gate loads
xcc vcas vss cap_cmim w=8u l=8u ; holds vcas against the kick of pb through the cascode

* offset, 427 units steered to ctl for good
xpso so pb vdda vdda sg13_lv_pmos w=128.1u l=4u ng=427 as=24.38p ad=24.38p ps=291u pd=291u ; 20.8 uA, 0.25 V on 12 kohm
xpko xo pc so so sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same vds on the units as the segments
xpco ctl vss xo xo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; always on, like a steering switch

* therm14, 64 units
xpst14 st14 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt14 xt14 pc st14 st14 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, vds 0.2 V left at ctl 0.85 V and vdda 1.71 V
xpct14 ctl nt14 xt14 xt14 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steers to ctl when the bit is high, its bulk on x so no junction sees 1.3 V
xpdt14 vss therm14 xt14 xt14 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steers to vss when the bit is low
xpit14 nt14 therm14 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement on the 1.17 V rail, 0.3 V above any x when high
xnit14 nt14 therm14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm13, 64 units
xpst13 st13 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt13 xt13 pc st13 st13 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct13 ctl nt13 xt13 xt13 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt13 vss therm13 xt13 xt13 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit13 nt13 therm13 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit13 nt13 therm13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm12, 64 units
xpst12 st12 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt12 xt12 pc st12 st12 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct12 ctl nt12 xt12 xt12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt12 vss therm12 xt12 xt12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit12 nt12 therm12 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit12 nt12 therm12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm11, 64 units
xpst11 st11 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt11 xt11 pc st11 st11 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct11 ctl nt11 xt11 xt11 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt11 vss therm11 xt11 xt11 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit11 nt11 therm11 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit11 nt11 therm11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm10, 64 units
xpst10 st10 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt10 xt10 pc st10 st10 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct10 ctl nt10 xt10 xt10 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt10 vss therm10 xt10 xt10 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit10 nt10 therm10 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit10 nt10 therm10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm9, 64 units
xpst9 st9 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt9 xt9 pc st9 st9 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct9 ctl nt9 xt9 xt9 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt9 vss therm9 xt9 xt9 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit9 nt9 therm9 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit9 nt9 therm9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm8, 64 units
xpst8 st8 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt8 xt8 pc st8 st8 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct8 ctl nt8 xt8 xt8 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt8 vss therm8 xt8 xt8 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit8 nt8 therm8 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit8 nt8 therm8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm7, 64 units
xpst7 st7 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt7 xt7 pc st7 st7 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct7 ctl nt7 xt7 xt7 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt7 vss therm7 xt7 xt7 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit7 nt7 therm7 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit7 nt7 therm7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm6, 64 units
xpst6 st6 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt6 xt6 pc st6 st6 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct6 ctl nt6 xt6 xt6 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt6 vss therm6 xt6 xt6 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit6 nt6 therm6 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit6 nt6 therm6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm5, 64 units
xpst5 st5 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt5 xt5 pc st5 st5 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct5 ctl nt5 xt5 xt5 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt5 vss therm5 xt5 xt5 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit5 nt5 therm5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit5 nt5 therm5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm4, 64 units
xpst4 st4 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt4 xt4 pc st4 st4 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct4 ctl nt4 xt4 xt4 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt4 vss therm4 xt4 xt4 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit4 nt4 therm4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit4 nt4 therm4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm3, 64 units
xpst3 st3 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt3 xt3 pc st3 st3 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct3 ctl nt3 xt3 xt3 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt3 vss therm3 xt3 xt3 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit3 nt3 therm3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit3 nt3 therm3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm2, 64 units
xpst2 st2 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt2 xt2 pc st2 st2 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct2 ctl nt2 xt2 xt2 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt2 vss therm2 xt2 xt2 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit2 nt2 therm2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit2 nt2 therm2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm1, 64 units
xpst1 st1 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt1 xt1 pc st1 st1 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct1 ctl nt1 xt1 xt1 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt1 vss therm1 xt1 xt1 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit1 nt1 therm1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit1 nt1 therm1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm0, 64 units
xpst0 st0 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt0 xt0 pc st0 st0 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct0 ctl nt0 xt0 xt0 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt0 vss therm0 xt0 xt0 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit0 nt0 therm0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit0 nt0 therm0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin5, 32 units
xpsb5 sb5 pb vdda vdda sg13_lv_pmos w=9.6u l=4u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u ; 32 units, 1.56 uA
xpkb5 xb5 pc sb5 sb5 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, vds 0.2 V left at ctl 0.85 V and vdda 1.71 V
xpcb5 ctl nb5 xb5 xb5 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steers to ctl when the bit is high, its bulk on x so no junction sees 1.3 V
xpdb5 vss bin5 xb5 xb5 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steers to vss when the bit is low
xpib5 nb5 bin5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement on the 1.17 V rail, 0.3 V above any x when high
xnib5 nb5 bin5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin4, 16 units
xpsb4 sb4 pb vdda vdda sg13_lv_pmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; 16 units, 0.781 uA
xpkb4 xb4 pc sb4 sb4 sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcb4 ctl nb4 xb4 xb4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb4 vss bin4 xb4 xb4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib4 nb4 bin4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib4 nb4 bin4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin3, 8 units
xpsb3 sb3 pb vdda vdda sg13_lv_pmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; 8 units, 0.39 uA
xpkb3 xb3 pc sb3 sb3 sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcb3 ctl nb3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb3 vss bin3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib3 nb3 bin3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib3 nb3 bin3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin2, 4 units
xpsb2 sb2 pb vdda vdda sg13_lv_pmos w=1.2u l=4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; 4 units, 0.195 uA
xpkb2 xb2 pc sb2 sb2 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb2 ctl nb2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb2 vss bin2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib2 nb2 bin2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib2 nb2 bin2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin1, 2 units
xpsb1 sb1 pb vdda vdda sg13_lv_pmos w=0.6u l=4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; 2 units, 0.0976 uA
xpkb1 xb1 pc sb1 sb1 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb1 ctl nb1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb1 vss bin1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib1 nb1 bin1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib1 nb1 bin1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin0, 1 unit
xpsb0 sb0 pb vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one unit, 48.8 nA
xpkb0 xb0 pc sb0 sb0 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb0 ctl nb0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb0 vss bin0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib0 nb0 bin0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib0 nb0 bin0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start near the working point
.nodeset v(ibias)=0.4 v(pb)=1.37 v(pc)=0.75 v(vlog)=1.17 v(vcas)=1.17
.ends idac
