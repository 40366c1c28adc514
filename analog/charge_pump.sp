* current-steering charge pump
.subckt charge_pump up up_b dn dn_b en ibias ctl vdda vss

* reference and sink
xnrf ibias ibias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; diode for the 50 uA from ibias, 0.35 V at 1.6 uA/um (weak inversion)
xnsk sd ibias vss vss sg13_lv_nmos w=36u l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; nine fingers at 0.13 V give 50 uA, and xnpr sits at the same vds, so the ratios track
xnsa na en sd vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=16.68u pd=8.76u ; 5 mV at 50 uA, which the sink in weak inversion does not notice
xnsc xn nc na vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; cascode at 3 uA/um holds the sink at 0.13 V for any ctl from 0.25 V
xhnu nu enb sd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the sink to dump while disabled, where its drop does not matter
xnse dump nc nu vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; copy of xnsc, so nc gives and takes the same channel charge when the paths swap

* source, mirrored through a cascoded pmos diode
xnpr nr ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one finger of the diode, 6.25 uA
xnpk pb nc nm vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two fingers in series make one sink-cascode finger at half the current, so xnpr sits at the sink's vds
xnpm nm nc nr vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppr pr pb vdda vdda sg13_lv_pmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; one 1.25 um finger, vsg 0.68 V at 5 uA/um so pb stays below 1.2 V
xppk pb pc pr pr sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode from the same pc, so xppr sees the source's vds
xpsr ps pb vdda vdda sg13_lv_pmos w=11.25u l=1u ng=9 as=2.325p ad=2.325p ps=16.22u pd=16.22u ; nine fingers of xppr, 50 uA
xhpa pa enb ps vdda sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 60 mV at 50 uA, taken from xpsr's vsd margin and not from the steering pair's
xpsk xp pc pa pa sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; leaves 0.4 V for the steering pair at ctl 0.85 V and vdda 1.71 V
xhpu pu ene ps vdda sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; takes the source to dump while disabled, where its drop does not matter
xpse dump pc pu pu sg13_lv_pmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; copy of xpsk

* cascode gate voltages
xpnc nq pb vdda vdda sg13_lv_pmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 2 uA for the sink cascode gate
xpnk nc pc nq nq sg13_lv_pmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; cascode keeps xpnc under 1.3 V
xhns nc pc vdda vdda sg13_hv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; start-up: 0.1 uA from pc, which needs no pump current, lifts nc out of the zero-current state when the bias starts
xnnc nc nc nt vss sg13_lv_nmos w=0.64u l=0.5u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u ; the sink cascode's density, so nc sits one cascode vgs above xrnc's drop
xnpc pc ibias vss vss sg13_lv_nmos w=1.28u l=2u as=0.4352p ad=0.4352p ps=3.24u pd=3.24u ; 2 uA for the pmos cascode gate
xppc pc pc vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long narrow diode, vsg 1.06 V, leaves 0.48 V on the source devices
xrnc nt vss vss rppd w=0.5u l=117u ; 60 kohm carrying 2 uA of ibias, so the sink vds is a ratio of rppd values

* steering pairs
xpuc ctl up_b xp xp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; vsg 0.6 V at 50 uA, common source 0.6 to 0.9 V keeps the off side 0.3 V off
xpud dump up xp xp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xndc ctl dn xn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; triode at low ctl with 20 mV drop, saturates above 0.5 V
xndd dump dn_b xn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump follower, a current-mirror amplifier with a pmos input pair
xpft ft pb vdda vdda sg13_lv_pmos w=1.9u l=1u as=0.646p ad=0.646p ps=4.48u pd=4.48u ; tail 9.5 uA from pb, so the sink side reaches 75 uA and dump stays under 1.15 V with the source dumping alone
xpfa fa ctl ft ft sg13_lv_pmos w=6.4u l=0.5u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u ; 1.6 times xpfb, so dump sits 20 to 30 mV below ctl, which cancels the sink's loss at low ctl
xpfb fb dump ft ft sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; moderate inversion at 1.2 uA/um
xnfa fa fa vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror with a pole above 2 grad/s
xnfo fo fa vss vss sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; sinks 8 times the pair current
xnfc dump nc fo vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; cascode from nc raises the output resistance, so the offset varies less with ctl
xnfb fb fb vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnfm fn fb vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 times, into the pmos mirror
xnfk fm nc fn vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as xnfc, so xnfm and xnfo see the same vds
xpfm fm fm vdda vdda sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; vsg 0.7 V at 6 uA keeps fm near 1.1 V
xpfo fp fm vdda vdda sg13_lv_pmos w=2.4u l=0.5u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u ; 4 times, sources up to 75 uA when the sink pulls on dump alone
xpfk dump pc fp fp sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode keeps xpfo under 1.3 V when dump sags

* enable
xhpe enr en vdda vdda sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; en has no 1.2 V supply here, so a weak hv pmos loads the hv inverter
xhne enr en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overpowers xhpe with 1.14 V on its gate
xhpf enh enr vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the weak stage sees one small gate, so en falling turns the paths round in 2 ns
xhnf enh enr vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half of xhpf, the hv nmos being twice as strong
xhpg enb enh vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the 45 fF of xhpa and xhnu in 0.5 ns
xhng enb enh vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xhpg
xhph ene enb vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one stage after enb, so at enable xhpa is on before xhpu turns off
xhnh ene enb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half of xhph

* dump load, the follower's dominant pole
xcd dump vss cap_cmim w=18u l=18u

* pc decoupling
xcpc pc vdda cap_cmim w=26u l=26u ; 1 pF, because the swap of the source paths at enable moved the bare pc by 0.17 V for several ns
.ends charge_pump
