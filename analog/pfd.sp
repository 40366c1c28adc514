* three-state phase-frequency detector
.subckt pfd ref div up up_b dn dn_b vddl vss

* input buffers, with a copy of the sampler input on div so both nets carry the same load
xpir ir ref vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; wide for matching, because at 0.6/0.4 um the input inverters led the sampler offset (2.7 ps sigma each)
xnir ir ref vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; same area as the divider side
xpjr cr ir vddl vddl sg13_lv_pmos w=3.6u l=0.2u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; l=0.2u, because at minimum length the 2 nm length spread moved cr by 0.8 ps
xnjr cr ir vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpid id div vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; same as the reference side
xnid id div vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 1.6 um, the largest offset term at 0.4 um
xpjd cd id vddl vddl sg13_lv_pmos w=3.6u l=0.2u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; l=0.2u against the length spread, as on the reference side
xnjd cd id vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpim im div vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; copy of the sampler input inverter on ref
xnim im div vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; copy of the sampler input inverter
xper er cr vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of the load of the sampler replica reset on its buffer
xner er cr vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xped ed cd vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xned ed cd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference flop, d tied high
xpcr mr cr vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; arms a while the clock is low, 5 ns to do it
xprr ar rst mr vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrr ar rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; disarms a in 25 ps after reset rises
xpbr br ar vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; lifts b in 30 ps once a falls
xncr br cr sr vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; clock device next to b, so a sees no charge sharing on the clock edge, 3 um for the wider q inverter
xnar sr ar vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3 um with the clock device
xpkr br qr vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper on the high side only, because a full keeper gave the reset loop a mid-rail operating point
xpqr qr br vddl vddl sg13_lv_pmos w=3.6u l=0.2u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; l=0.2u, because at minimum length the length spread of this device alone gave 1.6 ps of offset
xnqr qr br vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; twice the old width, with the pmos

* divider flop
xpcd md cd vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xprd ad rst md vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrd ad rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbd bd ad vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xncd bd cd sd vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as the reference flop
xnad sd ad vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as the reference flop
xpkd bd qd vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpqd qd bd vddl vddl sg13_lv_pmos w=3.6u l=0.2u as=1.224p ad=1.224p ps=7.88u pd=7.88u ; as the reference flop, l=0.2u against the length spread
xnqd qd bd vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as the reference flop

* up and up_b to the pump sink
xopfu fu qr vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; inverter and pass-gate split, crossing aligned by the output keepers, sized as on the dn side
xonfu fu qr vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; sized as on the dn side
xoptu gu vss qr vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; pass gate matched to the inverter delay
xontu gu vddl qr vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; pass gate matched to the inverter delay
xopou up fu vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; strong rise and weak fall, so up and up_b overlap high for the pump nmos pair
xonou up fu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xopcu up_b gu vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoncu up_b gu vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xopxu up_b up vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keepers hold up and up_b complementary
xonxu up_b up vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xopyu up up_b vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xonyu up up_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dn and dn_b to the pump source
xopfd fd qd vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; twice the old width, with the nmos
xonfd fd qd vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 1.6 um, because 0.8 um gave 2.2 ps of offset sigma
xoptd gd vss qd vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; pass gate scaled with the inverter, so dn and dn_b still cross together
xontd gd vddl qd vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; pass gate scaled with the inverter
xopod dn fd vddl vddl sg13_lv_pmos w=2.3u l=0.2u as=0.782p ad=0.782p ps=5.28u pd=5.28u ; weak rise and strong fall, so dn and dn_b overlap low for the pump pmos pair, l=0.2u against the length spread
xonod dn fd vss vss sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xopcd dn_b gd vddl vddl sg13_lv_pmos w=2.3u l=0.2u as=0.782p ad=0.782p ps=5.28u pd=5.28u ; as xopod
xoncd dn_b gd vss vss sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xopxd dn_b dn vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xonxd dn_b dn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xopyd dn dn_b vddl vddl sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xonyd dn dn_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reset
xpn1 both qr vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand and inverter set the reset loop to 165 ps at the outputs
xpn2 both qd vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnn1 both qr sn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnn2 sn qd vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpd3 rst both vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; reset drives four gates, 25 ps
xnd3 rst both vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* armed start, so the operating point does not settle inside the reset loop
.nodeset v(ar)=1.2 v(ad)=1.2 v(br)=1.2 v(bd)=1.2 v(qr)=0 v(qd)=0 v(rst)=0
.nodeset v(up)=0 v(up_b)=1.2 v(dn)=0 v(dn_b)=1.2
.ends pfd
