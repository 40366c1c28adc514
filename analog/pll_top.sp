.subckt pll_top ref_clk band3 band2 band1 band0 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin5 bin4 bin3 bin2 bin1 bin0 p3
+ p2 p1 p0 s1 s0 cp_en en_bias en_ring div_clk bb ck_p0 ck_p1 ck_p2 ck_p3 ck_n0 ck_n1 ck_n2 ck_n3
+ ctl vdda vddl vddd vss

* logic inputs through kit buffers on vddd
xlband3 band3_i band3 vddd vss sg13g2_buf_2
xlband2 band2_i band2 vddd vss sg13g2_buf_2
xlband1 band1_i band1 vddd vss sg13g2_buf_2
xlband0 band0_i band0 vddd vss sg13g2_buf_2
xltherm14 therm14_i therm14 vddd vss sg13g2_buf_1
xltherm13 therm13_i therm13 vddd vss sg13g2_buf_1
xltherm12 therm12_i therm12 vddd vss sg13g2_buf_1
xltherm11 therm11_i therm11 vddd vss sg13g2_buf_1
xltherm10 therm10_i therm10 vddd vss sg13g2_buf_1
xltherm9 therm9_i therm9 vddd vss sg13g2_buf_1
xltherm8 therm8_i therm8 vddd vss sg13g2_buf_1
xltherm7 therm7_i therm7 vddd vss sg13g2_buf_1
xltherm6 therm6_i therm6 vddd vss sg13g2_buf_1
xltherm5 therm5_i therm5 vddd vss sg13g2_buf_1
xltherm4 therm4_i therm4 vddd vss sg13g2_buf_1
xltherm3 therm3_i therm3 vddd vss sg13g2_buf_1
xltherm2 therm2_i therm2 vddd vss sg13g2_buf_1
xltherm1 therm1_i therm1 vddd vss sg13g2_buf_1
xltherm0 therm0_i therm0 vddd vss sg13g2_buf_1
xlbin5 bin5_i bin5 vddd vss sg13g2_buf_1
xlbin4 bin4_i bin4 vddd vss sg13g2_buf_1
xlbin3 bin3_i bin3 vddd vss sg13g2_buf_1
xlbin2 bin2_i bin2 vddd vss sg13g2_buf_1
xlbin1 bin1_i bin1 vddd vss sg13g2_buf_1
xlbin0 bin0_i bin0 vddd vss sg13g2_buf_1
xlp3 p3_i p3 vddd vss sg13g2_buf_1
xlp2 p2_i p2 vddd vss sg13g2_buf_1
xlp1 p1_i p1 vddd vss sg13g2_buf_1
xlp0 p0_i p0 vddd vss sg13g2_buf_1
xls1 s1_i s1 vddd vss sg13g2_buf_1
xls0 s0_i s0 vddd vss sg13g2_buf_1
xlcp_en cp_en_i cp_en vddd vss sg13g2_buf_1
xlen_bias en_bias_i en_bias vddd vss sg13g2_buf_1
xlen_ring en_ring_i en_ring vddd vss sg13g2_buf_1

* one reference net for the pfd and the sampler
xlref ref ref_clk vddl vss sg13g2_buf_2

* oscillator and phase buffers
xring ctl band3_i band2_i band1_i band0_i en_ring_i ib_ring ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1
+ ph_n2 ph_n3 vdda vddl vss ring
xbuf0 ph_p0 ph_n0 ck_p0 ck_n0 ib_buf0 vdda vss phase_buffer
xbuf1 ph_p1 ph_n1 ck_p1 ck_n1 ib_buf1 vdda vss phase_buffer
xbuf2 ph_p2 ph_n2 ck_p2 ck_n2 ib_buf2 vdda vss phase_buffer
xbuf3 ph_p3 ph_n3 ck_p3 ck_n3 ib_buf3 vdda vss phase_buffer

* 50 fF on every buffer output
xcck_p0 ck_p0 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_p1 ck_p1 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_p2 ck_p2 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_p3 ck_p3 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_n0 ck_n0 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_n1 ck_n1 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_n2 ck_n2 vss cap_cmim w=5.72e-6 l=5.72e-6
xcck_n3 ck_n3 vss cap_cmim w=5.72e-6 l=5.72e-6

* divider on ck[1], dummy prescaler on ck[3]
xpre ck_p1 ck_n1 mc pre_p pre_n ib_pre vdda vddd vss prescaler
xpdum ck_p3 ck_n3 vss dum_p dum_n ib_pdum vdda vddd vss prescaler
xc2c pre_p pre_n div_cmos ib_c2c vdda vddd vss cml_to_cmos
xcount div_cmos p3_i p2_i p1_i p0_i s1_i s0_i mc div vddd vss counter
xldiv div_clk div vddd vss sg13g2_buf_1

* proportional path, pump senses swapped for the negative oscillator gain
xpfd ref div up up_b dn dn_b vddl vss pfd
xcp dn dn_b up up_b cp_en_i ib_cp ctl vdda vss charge_pump
xfilter ctl vss loop_filter

* integral path
xsampler ref dn bb_raw vddl vss bb_sampler
xlbb bb bb_raw vddd vss sg13g2_buf_1
xdac therm14_i therm13_i therm12_i therm11_i therm10_i therm9_i therm8_i therm7_i therm6_i therm5_i
+ therm4_i therm3_i therm2_i therm1_i therm0_i bin5_i bin4_i bin3_i bin2_i bin1_i bin0_i ib_dac ctl
+ vdda vss idac

* bias
xbias en_bias_i ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum
+ ib_c2c ib_cp ib_dac vdda vss bias
.ends pll_top
