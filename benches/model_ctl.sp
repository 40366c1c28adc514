* ctl node: loop filter alone, and the filter with the pump and dac; the ring's gate loads on ctl
* come from model_ctl_ring.sp at the same level, and the two admittances add, since vctl holds ctl

* corner header, cells, kit standard cells, guesses, dac code and ctl level, written beside the deck
.include model_ctl.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vddd vddd 0 {vddl}

* ac voltage on the filter alone and on ctl, whose source currents give the admittances
* ctl is held at its lock level, because with the dac setting it the whole deck found no operating point at the fast corner
vfilter filter 0 dc 0 ac 1
xfilter_alone filter 0 loop_filter
vctl ctl 0 dc {ctl_level} ac 1
xfilter ctl 0 loop_filter

* dac code bits through kit buffers, as in pll_top
vs_therm14 therm14_s 0 {(floor(code / 64) > 14 ? 1 : 0) * vddl}
vs_therm13 therm13_s 0 {(floor(code / 64) > 13 ? 1 : 0) * vddl}
vs_therm12 therm12_s 0 {(floor(code / 64) > 12 ? 1 : 0) * vddl}
vs_therm11 therm11_s 0 {(floor(code / 64) > 11 ? 1 : 0) * vddl}
vs_therm10 therm10_s 0 {(floor(code / 64) > 10 ? 1 : 0) * vddl}
vs_therm9 therm9_s 0 {(floor(code / 64) > 9 ? 1 : 0) * vddl}
vs_therm8 therm8_s 0 {(floor(code / 64) > 8 ? 1 : 0) * vddl}
vs_therm7 therm7_s 0 {(floor(code / 64) > 7 ? 1 : 0) * vddl}
vs_therm6 therm6_s 0 {(floor(code / 64) > 6 ? 1 : 0) * vddl}
vs_therm5 therm5_s 0 {(floor(code / 64) > 5 ? 1 : 0) * vddl}
vs_therm4 therm4_s 0 {(floor(code / 64) > 4 ? 1 : 0) * vddl}
vs_therm3 therm3_s 0 {(floor(code / 64) > 3 ? 1 : 0) * vddl}
vs_therm2 therm2_s 0 {(floor(code / 64) > 2 ? 1 : 0) * vddl}
vs_therm1 therm1_s 0 {(floor(code / 64) > 1 ? 1 : 0) * vddl}
vs_therm0 therm0_s 0 {(floor(code / 64) > 0 ? 1 : 0) * vddl}
vs_bin5 bin5_s 0 {(floor(code / 32) % 2) * vddl}
vs_bin4 bin4_s 0 {(floor(code / 16) % 2) * vddl}
vs_bin3 bin3_s 0 {(floor(code / 8) % 2) * vddl}
vs_bin2 bin2_s 0 {(floor(code / 4) % 2) * vddl}
vs_bin1 bin1_s 0 {(floor(code / 2) % 2) * vddl}
vs_bin0 bin0_s 0 {(floor(code / 1) % 2) * vddl}
xltherm14 therm14_i therm14_s vddd 0 sg13g2_buf_1
xltherm13 therm13_i therm13_s vddd 0 sg13g2_buf_1
xltherm12 therm12_i therm12_s vddd 0 sg13g2_buf_1
xltherm11 therm11_i therm11_s vddd 0 sg13g2_buf_1
xltherm10 therm10_i therm10_s vddd 0 sg13g2_buf_1
xltherm9 therm9_i therm9_s vddd 0 sg13g2_buf_1
xltherm8 therm8_i therm8_s vddd 0 sg13g2_buf_1
xltherm7 therm7_i therm7_s vddd 0 sg13g2_buf_1
xltherm6 therm6_i therm6_s vddd 0 sg13g2_buf_1
xltherm5 therm5_i therm5_s vddd 0 sg13g2_buf_1
xltherm4 therm4_i therm4_s vddd 0 sg13g2_buf_1
xltherm3 therm3_i therm3_s vddd 0 sg13g2_buf_1
xltherm2 therm2_i therm2_s vddd 0 sg13g2_buf_1
xltherm1 therm1_i therm1_s vddd 0 sg13g2_buf_1
xltherm0 therm0_i therm0_s vddd 0 sg13g2_buf_1
xlbin5 bin5_i bin5_s vddd 0 sg13g2_buf_1
xlbin4 bin4_i bin4_s vddd 0 sg13g2_buf_1
xlbin3 bin3_i bin3_s vddd 0 sg13g2_buf_1
xlbin2 bin2_i bin2_s vddd 0 sg13g2_buf_1
xlbin1 bin1_i bin1_s vddd 0 sg13g2_buf_1
xlbin0 bin0_i bin0_s vddd 0 sg13g2_buf_1
xdac therm14_i therm13_i therm12_i therm11_i therm10_i therm9_i therm8_i therm7_i therm6_i therm5_i therm4_i therm3_i therm2_i therm1_i therm0_i
+ bin5_i bin4_i bin3_i bin2_i bin1_i bin0_i ib_dac ctl vdda 0 idac

* pump idle with its clocks low, and disabled, because the enabled pump finds no operating point at -40 C
vref_in ref_in 0 0
vdiv_in div_in 0 0
xref ref ref_in vddl 0 sg13g2_buf_2
xdiv div div_in vddl 0 sg13g2_buf_2
xpfd ref div up up_b dn dn_b vddl 0 pfd
xcp dn dn_b up up_b cp_en ib_cp ctl vdda 0 charge_pump
vcp_en cp_en_in 0 0
xcpen cp_en cp_en_in vddd 0 sg13g2_buf_1

* bias, its outputs into diode loads, one for each of the four ring outputs on ib_ring
ven en_in 0 {vddl}
xen en en_in vddd 0 sg13g2_buf_1
xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c ib_cp
+ ib_dac vdda 0 bias
xmib_ring0 ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_ring1 ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_ring2 ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_ring3 ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a starting guess on the bias pins, the idle pfd outputs and the disabled pump
.nodeset v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_dac)=0.65 v(ib_cp)=0.35 v(en)={vddl}
+ v(up)=0 v(up_b)={vddl} v(dn)=0 v(dn_b)={vddl} v(cp_en)=0

* a 10 gohm shunt on every node lets newton through the bandgap npn at -40 c
.options rshunt=1e10
.control
set strict_errorhandling
* the disabled pump leaves nodes that only the node shunts hold (xcp.pa at 0.07 V at fast), and
* at -40 C newton, gmin and source stepping fail at some ctl levels and not at others (the deck
* without the pump converged); the last resort, a transient from the sources' dc levels, then
* needs a 1 ns step, not 100 ns
optran 1 1 1 1n 10u 0
ac dec 5 1e6 1e8
set wr_singlescale
set wr_vecnames
wrdata model_ctl.txt i(vfilter) i(vctl)
.endc

.end
