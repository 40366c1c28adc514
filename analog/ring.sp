.subckt ring ctl band3 band2 band1 band0 en ibias ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3 vdda vddl vss

* tail reference, 200 uA in, 7.5 times out to each tail
xmref ibias ibias vss vss sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ vgs near 0.65 v, 2 um for flicker and output resistance

* enable
xmen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmen_p en_b en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpass_n ibias en tail_gate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ transmission gate, the reference gate sits mid-rail
xmpass_p ibias en_b tail_gate vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff tail_gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank bit drivers
xmdrv0a_n bank0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdrv0a_p bank0_b band0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdrv0b_n bank0 bank0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ edges near 1 ns into the msb gates are ample for a band step
xmdrv0b_p bank0 bank0_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmdrv1a_n bank1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdrv1a_p bank1_b band1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdrv1b_n bank1 bank1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdrv1b_p bank1 bank1_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmdrv2a_n bank2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdrv2a_p bank2_b band2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdrv2b_n bank2 bank2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdrv2b_p bank2 bank2_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmdrv3a_n bank3_b band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdrv3a_p bank3_b band3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdrv3b_n bank3 bank3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdrv3b_p bank3 bank3_b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* stage 0, inputs crossed to close the ring
* each switching device is four npn13G2 units, because the kit draws its 10 % area spread once per
* instance whatever Nx, so only separate units average it
* self-heating as a fixed rise: 0.3 mw a unit times rth 11.5 kk/w at typical
xq0a0 ph_n0 ph_n3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0a1 ph_n0 ph_n3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0a2 ph_n0 ph_n3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0a3 ph_n0 ph_n3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0b0 ph_p0 ph_p3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0b1 ph_p0 ph_p3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0b2 ph_p0 ph_p3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq0b3 ph_p0 ph_p3 tail0 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xmt0 tail0 tail_gate vss vss sg13_lv_nmos w=90u l=2u ng=15 as=18p ad=18p ps=102u pd=102u  $ 1.5 ma, vdsat 0.31 v under a 0.68 v tail node at 1.71 v and -40 c
xr0p vdda ph_p0 vss rsil w=1u l=42u  $ 300 ohm, 0.3 v swing at ctl 0.85 v with the fine load
xmp0p ph_p0 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u  $ 23 to 33 % fine range, minimum length because at 0.8 um its channel charge tracks ctl and cancels the tuning at band 0
xcf0p ph_p0 vss cap_cmim w=3.6u l=3.6u  $ 20 ff fixed, sized against the extracted wiring for 3.45 ghz at slow with a defined capacitor
xcb0p0 ph_p0 bank_p0_0 cap_cmim w=4.8u l=4.8u  $ lsb 35 ff, scaled with the rest of the bank for 2.25 ghz at the bottom at fast
xms0p0 bank_p0_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ about 90 ohm on, 3 ps with the lsb
xmu0p0 bank_p0_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ over 100 kohm, holds an off switch at vddl
xcb0p1 ph_p0 bank_p0_1 cap_cmim w=4.8u l=9.6u
xms0p1 bank_p0_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu0p1 bank_p0_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb0p2 ph_p0 bank_p0_2 cap_cmim w=9.6u l=9.6u
xms0p2 bank_p0_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu0p2 bank_p0_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb0p3 ph_p0 bank_p0_3 cap_cmim w=9.6u l=19.2u
xms0p3 bank_p0_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu0p3 bank_p0_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr0n vdda ph_n0 vss rsil w=1u l=42u
xmp0n ph_n0 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf0n ph_n0 vss cap_cmim w=3.6u l=3.6u
xcb0n0 ph_n0 bank_n0_0 cap_cmim w=4.8u l=4.8u
xms0n0 bank_n0_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu0n0 bank_n0_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb0n1 ph_n0 bank_n0_1 cap_cmim w=4.8u l=9.6u
xms0n1 bank_n0_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu0n1 bank_n0_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb0n2 ph_n0 bank_n0_2 cap_cmim w=9.6u l=9.6u
xms0n2 bank_n0_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu0n2 bank_n0_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb0n3 ph_n0 bank_n0_3 cap_cmim w=9.6u l=19.2u
xms0n3 bank_n0_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu0n3 bank_n0_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stage 1
xq1a0 ph_n1 ph_p0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1a1 ph_n1 ph_p0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1a2 ph_n1 ph_p0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1a3 ph_n1 ph_p0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1b0 ph_p1 ph_n0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1b1 ph_p1 ph_n0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1b2 ph_p1 ph_n0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq1b3 ph_p1 ph_n0 tail1 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xmt1 tail1 tail_gate vss vss sg13_lv_nmos w=90u l=2u ng=15 as=18p ad=18p ps=102u pd=102u
xr1p vdda ph_p1 vss rsil w=1u l=42u
xmp1p ph_p1 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf1p ph_p1 vss cap_cmim w=3.6u l=3.6u
xcb1p0 ph_p1 bank_p1_0 cap_cmim w=4.8u l=4.8u
xms1p0 bank_p1_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu1p0 bank_p1_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1p1 ph_p1 bank_p1_1 cap_cmim w=4.8u l=9.6u
xms1p1 bank_p1_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu1p1 bank_p1_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1p2 ph_p1 bank_p1_2 cap_cmim w=9.6u l=9.6u
xms1p2 bank_p1_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu1p2 bank_p1_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1p3 ph_p1 bank_p1_3 cap_cmim w=9.6u l=19.2u
xms1p3 bank_p1_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu1p3 bank_p1_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr1n vdda ph_n1 vss rsil w=1u l=42u
xmp1n ph_n1 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf1n ph_n1 vss cap_cmim w=3.6u l=3.6u
xcb1n0 ph_n1 bank_n1_0 cap_cmim w=4.8u l=4.8u
xms1n0 bank_n1_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu1n0 bank_n1_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1n1 ph_n1 bank_n1_1 cap_cmim w=4.8u l=9.6u
xms1n1 bank_n1_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu1n1 bank_n1_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1n2 ph_n1 bank_n1_2 cap_cmim w=9.6u l=9.6u
xms1n2 bank_n1_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu1n2 bank_n1_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb1n3 ph_n1 bank_n1_3 cap_cmim w=9.6u l=19.2u
xms1n3 bank_n1_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu1n3 bank_n1_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stage 2
xq2a0 ph_n2 ph_p1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2a1 ph_n2 ph_p1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2a2 ph_n2 ph_p1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2a3 ph_n2 ph_p1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2b0 ph_p2 ph_n1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2b1 ph_p2 ph_n1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2b2 ph_p2 ph_n1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq2b3 ph_p2 ph_n1 tail2 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xmt2 tail2 tail_gate vss vss sg13_lv_nmos w=90u l=2u ng=15 as=18p ad=18p ps=102u pd=102u
xr2p vdda ph_p2 vss rsil w=1u l=42u
xmp2p ph_p2 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf2p ph_p2 vss cap_cmim w=3.6u l=3.6u
xcb2p0 ph_p2 bank_p2_0 cap_cmim w=4.8u l=4.8u
xms2p0 bank_p2_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu2p0 bank_p2_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2p1 ph_p2 bank_p2_1 cap_cmim w=4.8u l=9.6u
xms2p1 bank_p2_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu2p1 bank_p2_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2p2 ph_p2 bank_p2_2 cap_cmim w=9.6u l=9.6u
xms2p2 bank_p2_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu2p2 bank_p2_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2p3 ph_p2 bank_p2_3 cap_cmim w=9.6u l=19.2u
xms2p3 bank_p2_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu2p3 bank_p2_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr2n vdda ph_n2 vss rsil w=1u l=42u
xmp2n ph_n2 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf2n ph_n2 vss cap_cmim w=3.6u l=3.6u
xcb2n0 ph_n2 bank_n2_0 cap_cmim w=4.8u l=4.8u
xms2n0 bank_n2_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu2n0 bank_n2_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2n1 ph_n2 bank_n2_1 cap_cmim w=4.8u l=9.6u
xms2n1 bank_n2_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu2n1 bank_n2_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2n2 ph_n2 bank_n2_2 cap_cmim w=9.6u l=9.6u
xms2n2 bank_n2_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu2n2 bank_n2_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb2n3 ph_n2 bank_n2_3 cap_cmim w=9.6u l=19.2u
xms2n3 bank_n2_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu2n3 bank_n2_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stage 3
xq3a0 ph_n3 ph_p2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3a1 ph_n3 ph_p2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3a2 ph_n3 ph_p2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3a3 ph_n3 ph_p2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3b0 ph_p3 ph_n2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3b1 ph_p3 ph_n2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3b2 ph_p3 ph_n2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xq3b3 ph_p3 ph_n2 tail3 vss npn13G2 Nx=1 selft=0 dtemp=3.4
xmt3 tail3 tail_gate vss vss sg13_lv_nmos w=90u l=2u ng=15 as=18p ad=18p ps=102u pd=102u
xr3p vdda ph_p3 vss rsil w=1u l=42u
xmp3p ph_p3 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf3p ph_p3 vss cap_cmim w=3.6u l=3.6u
xcb3p0 ph_p3 bank_p3_0 cap_cmim w=4.8u l=4.8u
xms3p0 bank_p3_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu3p0 bank_p3_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3p1 ph_p3 bank_p3_1 cap_cmim w=4.8u l=9.6u
xms3p1 bank_p3_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu3p1 bank_p3_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3p2 ph_p3 bank_p3_2 cap_cmim w=9.6u l=9.6u
xms3p2 bank_p3_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu3p2 bank_p3_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3p3 ph_p3 bank_p3_3 cap_cmim w=9.6u l=19.2u
xms3p3 bank_p3_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu3p3 bank_p3_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr3n vdda ph_n3 vss rsil w=1u l=42u
xmp3n ph_n3 ctl vdda vdda sg13_hv_pmos w=26u l=0.4u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
xcf3n ph_n3 vss cap_cmim w=3.6u l=3.6u
xcb3n0 ph_n3 bank_n3_0 cap_cmim w=4.8u l=4.8u
xms3n0 bank_n3_0 bank0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmu3n0 bank_n3_0 bank0 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3n1 ph_n3 bank_n3_1 cap_cmim w=4.8u l=9.6u
xms3n1 bank_n3_1 bank1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmu3n1 bank_n3_1 bank1 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3n2 ph_n3 bank_n3_2 cap_cmim w=9.6u l=9.6u
xms3n2 bank_n3_2 bank2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmu3n2 bank_n3_2 bank2 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcb3n3 ph_n3 bank_n3_3 cap_cmim w=9.6u l=19.2u
xms3n3 bank_n3_3 bank3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmu3n3 bank_n3_3 bank3 vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends ring
