* dac, loop filter and bias: ctl at two codes
.include loop.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddl}

* code bits through kit buffers, as in pll_top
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
rs_therm14 therm14_s therm14 1k
rs_therm13 therm13_s therm13 1k
rs_therm12 therm12_s therm12 1k
rs_therm11 therm11_s therm11 1k
rs_therm10 therm10_s therm10 1k
rs_therm9 therm9_s therm9 1k
rs_therm8 therm8_s therm8 1k
rs_therm7 therm7_s therm7 1k
rs_therm6 therm6_s therm6 1k
rs_therm5 therm5_s therm5 1k
rs_therm4 therm4_s therm4 1k
rs_therm3 therm3_s therm3 1k
rs_therm2 therm2_s therm2 1k
rs_therm1 therm1_s therm1 1k
rs_therm0 therm0_s therm0 1k
rs_bin5 bin5_s bin5 1k
rs_bin4 bin4_s bin4 1k
rs_bin3 bin3_s bin3 1k
rs_bin2 bin2_s bin2 1k
rs_bin1 bin1_s bin1 1k
rs_bin0 bin0_s bin0 1k
xltherm14 therm14_i therm14 vddd 0 sg13g2_buf_1
xltherm13 therm13_i therm13 vddd 0 sg13g2_buf_1
xltherm12 therm12_i therm12 vddd 0 sg13g2_buf_1
xltherm11 therm11_i therm11 vddd 0 sg13g2_buf_1
xltherm10 therm10_i therm10 vddd 0 sg13g2_buf_1
xltherm9 therm9_i therm9 vddd 0 sg13g2_buf_1
xltherm8 therm8_i therm8 vddd 0 sg13g2_buf_1
xltherm7 therm7_i therm7 vddd 0 sg13g2_buf_1
xltherm6 therm6_i therm6 vddd 0 sg13g2_buf_1
xltherm5 therm5_i therm5 vddd 0 sg13g2_buf_1
xltherm4 therm4_i therm4 vddd 0 sg13g2_buf_1
xltherm3 therm3_i therm3 vddd 0 sg13g2_buf_1
xltherm2 therm2_i therm2 vddd 0 sg13g2_buf_1
xltherm1 therm1_i therm1 vddd 0 sg13g2_buf_1
xltherm0 therm0_i therm0 vddd 0 sg13g2_buf_1
xlbin5 bin5_i bin5 vddd 0 sg13g2_buf_1
xlbin4 bin4_i bin4 vddd 0 sg13g2_buf_1
xlbin3 bin3_i bin3 vddd 0 sg13g2_buf_1
xlbin2 bin2_i bin2 vddd 0 sg13g2_buf_1
xlbin1 bin1_i bin1 vddd 0 sg13g2_buf_1
xlbin0 bin0_i bin0 vddd 0 sg13g2_buf_1
vs_en en_s 0 {vddl}
rs_en en_s en 1k
xlen en_i en vddd 0 sg13g2_buf_1

xdac therm14_i therm13_i therm12_i therm11_i therm10_i therm9_i therm8_i therm7_i therm6_i therm5_i
+ therm4_i therm3_i therm2_i therm1_i therm0_i bin5_i bin4_i bin3_i bin2_i bin1_i bin0_i ib_dac ctl
+ vdda 0 idac
xfilter ctl 0 loop_filter
xbias en_i ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum
+ ib_c2c ib_cp ib_dac vdda 0 bias

* the other bias outputs into diode loads
xmib_ring ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
print all
let ctl_low = v(ctl)
print ctl_low
alterparam code = $&code_b
reset
op
let ctl_high = v(ctl)
print ctl_high
.endc
.end
