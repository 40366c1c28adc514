* bang-bang sampler
.subckt bb_sampler ref dn bb vddl vss

* reference buffer, the same as the pfd's
xpi i ref vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one small gate on the shared reference net
xni i ref vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpj c i vddl vddl sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the pfd's clock buffer, for the doubled replica flop
xnj c i vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* replica reset, a pulse of three slow stages after the falling reference edge
xpe1 e1 c vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, the reference net sees only xpi
xne1 e1 c vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpe2 e2 e1 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long devices, about 100 ps a stage
xne2 e2 e1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpe3 e3 e2 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne3 e3 e2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpe4 e4 e3 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne4 e4 e3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpe5 e5 e4 vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne5 e5 e4 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpe6 e6 e2 vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor of e2 and e5, high from 2 to 5 stages after the fall
xpe7 rst e5 e6 vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xne6 rst e2 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xne7 rst e5 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* replica of the pfd's divider flop
xpc m c vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the pfd flop at twice the width, which halves its share of the offset variance
xpr a rst m vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr a rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb b a vddl vddl sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnc b c s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xna s a vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk b q vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the pfd's one-sided keeper, doubled
xpq q b vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnq q b vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* replica of the pfd's dn output stage
xrpf f q vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; the pfd dn stage at twice the width
xrnf f q vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrpt g vss q vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xrnt g vddl q vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xrpo r f vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak rise like dn
xrno r f vss vss sg13_lv_nmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u
xrpob rb g vddl vddl sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrnob rb g vss vss sg13_lv_nmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u
xrpx rb r vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; the keepers of dn and dn_b, doubled
xrnx rb r vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrpy r rb vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrny r rb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* loads the pfd sees: its reset gate on q, the pump's pmos pair on dn and dn_b
xlpl1 vddl q vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the pfd reset nand input on q
xlnl1 vss q vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlpl2 vddl r vddl vddl sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=1.52p ps=18.72u pd=9.52u ; twice the gate of the pump pmos switch on dn
xlpl3 vddl rb vddl vddl sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=1.52p ps=18.72u pd=9.52u ; and on dn_b

* clock path from the replica
xpkf kf r vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice the data path's front, so r carries twice the load of dn as it has twice the drive
xnkf kf r vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpkt kg vss r vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnkt kg vddl r vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpka k1 kf vddl vddl sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the data path stage, driven from the doubled front
xnka k1 kf vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpkb k1b kg vddl vddl sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xnkb k1b kg vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpkx k1b k1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; keepers align k1 and k1b
xnkx k1b k1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpky k1 k1b vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnky k1 k1b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpkc k2 k1 vddl vddl sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the second stage, as on the data side
xnkc k2 k1 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpkd k2b k1b vddl vddl sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xnkd k2b k1b vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpke k k2 vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; drives the tail and four precharge gates, 9 um
xnke k k2 vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u
xpkg kb k2b vddl vddl sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; balances k2b
xnkg kb k2b vss vss sg13_lv_nmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u

* data path from dn, the front and four stages
xpdf df dn vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same front as the clock path
xndf df dn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdt dg vss dn vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndt dg vddl dn vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpda d1 df vddl vddl sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the first stage, for mismatch, on the original front
xnda d1 df vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdb d1b dg vddl vddl sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xndb d1b dg vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdx d1b d1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; keepers align d1 and d1b
xndx d1b d1 vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdy d1 d1b vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndy d1 d1b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdc d2 d1 vddl vddl sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the second stage
xndc d2 d1 vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpdd d2b d1b vddl vddl sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xndd d2b d1b vss vss sg13_lv_nmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpdj d4 d2b vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; from d2b, which has the sense of the dropped third stage one stage early
xndj d4 d2b vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpdk d4b d2 vddl vddl sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndk d4b d2 vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpde din d4 vddl vddl sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; drives the input pair at twice the width, which with d4 sets the decision point near zero
xnde din d4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdg dib d4b vddl vddl sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xndg dib d4b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sense amplifier
xsnc t k vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; tail on the replica clock
xsn1 y1 din t vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; input pair, dn high pulls o1 low
xsn2 y2 dib t vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsn3 o1 o2 y1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regenerating pair
xsn4 o2 o1 y2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp3 o1 o2 vddl vddl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp4 o2 o1 vddl vddl sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp5 o1 k vddl vddl sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; precharge while the replica clock is low
xsp6 o2 k vddl vddl sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp7 y1 k vddl vddl sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsp8 y2 k vddl vddl sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* set-reset latch holds the decision while the amplifier precharges
xhps1 h o1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand latch, o1 low sets bb
xhps2 h hb vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhns1 h o1 u1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xhns2 u1 hb vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xhpr1 hb o2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhpr2 hb h vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhnr1 hb o2 u2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xhnr2 u2 h vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output, with a dummy on the other latch node
xopy bb hb vddl vddl sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; drives a kit inverter
xony bb hb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xopz hz h vddl vddl sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xonz hz h vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start with the replica armed and the amplifier precharged
.nodeset v(a)=1.2 v(b)=1.2 v(q)=0 v(r)=0 v(rb)=1.2 v(o1)=1.2 v(o2)=1.2 v(y1)=1.2 v(y2)=1.2
.nodeset v(h)=1.2 v(hb)=0 v(rst)=0
.ends bb_sampler
