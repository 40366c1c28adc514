* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vddd vddd 0 {vddl}

* static settings through 1 kohm
vs_band3 band3_s 0 {band3 * vddl}
vs_band2 band2_s 0 {band2 * vddl}
vs_band1 band1_s 0 {band1 * vddl}
vs_band0 band0_s 0 {band0 * vddl}
vs_p3 p3_s 0 {p3 * vddl}
vs_p2 p2_s 0 {p2 * vddl}
vs_p1 p1_s 0 {p1 * vddl}
vs_p0 p0_s 0 {p0 * vddl}
vs_s1 s1_s 0 {s1 * vddl}
vs_s0 s0_s 0 {s0 * vddl}
vs_en_bias en_bias_s 0 {vddl}
vs_en_ring en_ring_s 0 {vddl}
rs_band3 band3_s band3 1k
rs_band2 band2_s band2 1k
rs_band1 band1_s band1 1k
rs_band0 band0_s band0 1k
rs_p3 p3_s p3 1k
rs_p2 p2_s p2 1k
rs_p1 p1_s p1 1k
rs_p0 p0_s p0 1k
rs_s1 s1_s s1 1k
rs_s0 s0_s s0 1k
rs_en_bias en_bias_s en_bias 1k
rs_en_ring en_ring_s en_ring 1k

* the pump runs from the operating point on, because its bias takes about 300 ns to start
vs_cp_en cp_en_s 0 {vddl}
rs_cp_en cp_en_s cp_en 1k

* events that the control block moves, a delay of 1 s keeps a source at its first level
vclose close_s 0 pulse(0 {vddl} 1 50p 50p 1 2)
vref ref_s 0 pulse(0 {vddl} {probe_at} 50p 50p {period / 2 - 50p} {period})

* ctl preset through an hv nmos switch, released before the loop closes
vctl ctl_set 0 pwl(0 {ctl_a} {t_b} {ctl_a} {t_b + 200p} {ctl_b} {t_c} {ctl_b} {t_c + 200p} {ctl_c})
vpreset preset_g 0 pulse({vdd} 0 1 200p 200p 1 2)
xmpreset ctl_set preset_g ctl 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integral path in icarus
vrst rst_s 0 pwl(0 0 1p {vddl} 2p {vddl} 3p 0 4p 0 5p {vddl})
* the deck gives the logic its clock on clock_s and holds walk_s while the gear is preset
abridge_in [clock_s rst_s close_s bb walk_s] [d_clk d_rst d_close d_bb d_walk] logic_in
.model logic_in adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst d_close d_bb d_walk] [d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9
+ d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin5 d_bin4
+ d_bin3 d_bin2 d_bin1 d_bin0 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0 d_gear2 d_gear1 d_gear0] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=200p
abridge_out [d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6
+ d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0 d_bin5 d_bin4 d_bin3 d_bin2 d_bin1 d_bin0]
+ [therm14_s therm13_s therm12_s therm11_s therm10_s therm9_s therm8_s therm7_s therm6_s therm5_s
+ therm4_s therm3_s therm2_s therm1_s therm0_s bin5_s bin4_s bin3_s bin2_s bin1_s bin0_s] logic_out
abridge_code [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_gear2 d_gear1 d_gear0] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 gear2
+ gear1 gear0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=50p t_fall=50p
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
