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

* dump follower, a copy of the charge pump's: a current-mirror amplifier with a pmos input pair
* every segment steers its unit into dmp when its bit is low, so its switch node x sits at the same level
* in both states and no longer swings by ctl at each toggle; the pump's own follower would need a new port and
* would take this dump current (up to 50 uA at code 0) on top of its own +/-50 uA, past its 75 uA reach.
* This copy is the pump's at twice the width and current, so its transconductance is twice the pump's:
* dmp - ctl (measured, ops with the bias cell): code 0 +41/+30/+22 mV, code 527 +16/+6/-1 mV, code 1023
* -7/-16/-23 mV at ctl 0.25/0.55/0.85 V (typical); slow +47/+34/+27, +18/+6/-1, -10/-21/-27 mV; fast
* +39/+28/+21, +17/+7/0, -4/-13/-19 mV. It still holds dmp with 50 uA more than code 0 dumps (offset 79 to
* 122 mV at ctl 0.25 V, 53 to 94 mV at 0.85 V over the corners), and every drain-source voltage stays under 1.3 V.
* Its nodes carry no nodeset: guesses that fit one ctl sent the op at another to the transient fallback
xnfr fr ibias vss vss sg13_lv_nmos w=1.6u l=2u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 5 uA from ibias for the follower's own tail reference, so neither pb nor pc carries its kicks
xpfr fr fr vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode at 5 uA/um, as the pump's xppr
xpft ft fr vdda vdda sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; four fingers of xpfr, 20 uA tail: 1.0 V vsd at ctl 0.25 V, 0.41 V left at ctl 0.85 V, slow, code 0
xpfa fa ctl ft ft sg13_lv_pmos w=10.8u l=0.5u ng=4 as=2.862p ad=2.052p ps=18.32u pd=12.32u ; 1.35 times xpfb centres the offset near code 640 at ctl 0.85 V, where the loop locks high; weak inversion at about 1 uA/um
xpfb fb dmp ft ft sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; the pump's pair at twice the width
xnfa fa fa vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; mirror, two fingers of the pump's 1/1 um
xnfo dmp fa vss vss sg13_lv_nmos w=16u l=1u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; sinks 8 times the ctl side: 50 uA at code 0 takes 6.3 of the 20 uA tail in imbalance, and up to 160 uA in reach; no cascode, since dmp goes down to 0.27 V
xnfb fb fb vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; mirror of the dmp side
xnfm fm fb vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 2 times into the pmos mirror, vds 0.94 to 1.26 V
xpfm fm fm vdda vdda sg13_lv_pmos w=1.2u l=0.5u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u ; the pump's diode at twice the width
xpfo fp fm vdda vdda sg13_lv_pmos w=4.8u l=0.5u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u ; 4 times xpfm: sources 8 times the dmp side, 80 uA when nothing is dumped at code 1023
xpfk dmp fq fp fp sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; cascode keeps xpfo under 1.3 V at ctl 0.25 V and fast (vsd 0.39 to 0.6 V on xpfo), 0.34 V left on itself at ctl 0.85 V, slow, code 0
xnfq fq ibias vss vss sg13_lv_nmos w=0.64u l=2u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; 2 uA, the follower's own cascode gate, a copy of xnpc
xpfq fq fq vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of xppc, vsg 1.05 V
xcd dmp vss cap_cmim w=26u l=26u ; twice the pump's 18 um square in area, the dominant pole for twice its transconductance

* offset, 427 units steered to ctl for good
xpso so pb vdda vdda sg13_lv_pmos w=128.1u l=4u ng=427 as=24.38p ad=24.38p ps=291u pd=291u ; 20.8 uA, 0.25 V on 12 kohm
xpko xo pc so so sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same vds on the units as the segments
xpco ctl vss xo xo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; always on, like a steering switch

* therm14, 64 units
xpst14 st14 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt14 xt14 pc st14 st14 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, vds 0.2 V left at ctl 0.85 V and vdda 1.71 V
xpct14 ctl nt14 xt14 xt14 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steers to ctl when the bit is high, its bulk on x so no junction sees 1.3 V
xpdt14 dmp therm14 xt14 xt14 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steers to the dump node, held at ctl, when the bit is low
xpit14 nt14 therm14 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement on the 1.17 V rail, 0.3 V above any x when high
xnit14 nt14 therm14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm13, 64 units
xpst13 st13 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt13 xt13 pc st13 st13 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct13 ctl nt13 xt13 xt13 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt13 dmp therm13 xt13 xt13 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit13 nt13 therm13 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit13 nt13 therm13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm12, 64 units
xpst12 st12 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt12 xt12 pc st12 st12 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct12 ctl nt12 xt12 xt12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt12 dmp therm12 xt12 xt12 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit12 nt12 therm12 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit12 nt12 therm12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm11, 64 units
xpst11 st11 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt11 xt11 pc st11 st11 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct11 ctl nt11 xt11 xt11 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt11 dmp therm11 xt11 xt11 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit11 nt11 therm11 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit11 nt11 therm11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm10, 64 units
xpst10 st10 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt10 xt10 pc st10 st10 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct10 ctl nt10 xt10 xt10 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt10 dmp therm10 xt10 xt10 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit10 nt10 therm10 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit10 nt10 therm10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm9, 64 units
xpst9 st9 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt9 xt9 pc st9 st9 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct9 ctl nt9 xt9 xt9 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt9 dmp therm9 xt9 xt9 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit9 nt9 therm9 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit9 nt9 therm9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm8, 64 units
xpst8 st8 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt8 xt8 pc st8 st8 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct8 ctl nt8 xt8 xt8 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt8 dmp therm8 xt8 xt8 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit8 nt8 therm8 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit8 nt8 therm8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm7, 64 units
xpst7 st7 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt7 xt7 pc st7 st7 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct7 ctl nt7 xt7 xt7 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt7 dmp therm7 xt7 xt7 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit7 nt7 therm7 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit7 nt7 therm7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm6, 64 units
xpst6 st6 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt6 xt6 pc st6 st6 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct6 ctl nt6 xt6 xt6 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt6 dmp therm6 xt6 xt6 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit6 nt6 therm6 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit6 nt6 therm6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm5, 64 units
xpst5 st5 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt5 xt5 pc st5 st5 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct5 ctl nt5 xt5 xt5 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt5 dmp therm5 xt5 xt5 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit5 nt5 therm5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit5 nt5 therm5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm4, 64 units
xpst4 st4 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt4 xt4 pc st4 st4 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct4 ctl nt4 xt4 xt4 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt4 dmp therm4 xt4 xt4 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit4 nt4 therm4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit4 nt4 therm4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm3, 64 units
xpst3 st3 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt3 xt3 pc st3 st3 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct3 ctl nt3 xt3 xt3 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt3 dmp therm3 xt3 xt3 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit3 nt3 therm3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit3 nt3 therm3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm2, 64 units
xpst2 st2 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt2 xt2 pc st2 st2 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct2 ctl nt2 xt2 xt2 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt2 dmp therm2 xt2 xt2 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit2 nt2 therm2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit2 nt2 therm2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm1, 64 units
xpst1 st1 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt1 xt1 pc st1 st1 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct1 ctl nt1 xt1 xt1 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt1 dmp therm1 xt1 xt1 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit1 nt1 therm1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit1 nt1 therm1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* therm0, 64 units
xpst0 st0 pb vdda vdda sg13_lv_pmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 units, 3.12 uA
xpkt0 xt0 pc st0 st0 sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct0 ctl nt0 xt0 xt0 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdt0 dmp therm0 xt0 xt0 sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpit0 nt0 therm0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnit0 nt0 therm0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin5, 32 units
xpsb5 sb5 pb vdda vdda sg13_lv_pmos w=9.6u l=4u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u ; 32 units, 1.56 uA
xpkb5 xb5 pc sb5 sb5 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, vds 0.2 V left at ctl 0.85 V and vdda 1.71 V
xpcb5 ctl nb5 xb5 xb5 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steers to ctl when the bit is high, its bulk on x so no junction sees 1.3 V
xpdb5 dmp bin5 xb5 xb5 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steers to the dump node, held at ctl, when the bit is low
xpib5 nb5 bin5 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; complement on the 1.17 V rail, 0.3 V above any x when high
xnib5 nb5 bin5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin4, 16 units
xpsb4 sb4 pb vdda vdda sg13_lv_pmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; 16 units, 0.781 uA
xpkb4 xb4 pc sb4 sb4 sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcb4 ctl nb4 xb4 xb4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb4 dmp bin4 xb4 xb4 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib4 nb4 bin4 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib4 nb4 bin4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin3, 8 units
xpsb3 sb3 pb vdda vdda sg13_lv_pmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; 8 units, 0.39 uA
xpkb3 xb3 pc sb3 sb3 sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcb3 ctl nb3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb3 dmp bin3 xb3 xb3 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib3 nb3 bin3 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib3 nb3 bin3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin2, 4 units
xpsb2 sb2 pb vdda vdda sg13_lv_pmos w=1.2u l=4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; 4 units, 0.195 uA
xpkb2 xb2 pc sb2 sb2 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb2 ctl nb2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb2 dmp bin2 xb2 xb2 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib2 nb2 bin2 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib2 nb2 bin2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin1, 2 units
xpsb1 sb1 pb vdda vdda sg13_lv_pmos w=0.6u l=4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; 2 units, 0.0976 uA
xpkb1 xb1 pc sb1 sb1 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb1 ctl nb1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb1 dmp bin1 xb1 xb1 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib1 nb1 bin1 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib1 nb1 bin1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bin0, 1 unit
xpsb0 sb0 pb vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one unit, 48.8 nA
xpkb0 xb0 pc sb0 sb0 sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcb0 ctl nb0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdb0 dmp bin0 xb0 xb0 sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpib0 nb0 bin0 vlog vlog sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnib0 nb0 bin0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start near the working point
.nodeset v(ibias)=0.4 v(pb)=1.37 v(pc)=0.75 v(vlog)=1.17 v(vcas)=1.17
.ends idac
