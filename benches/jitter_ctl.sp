* noise voltage on ctl: loop filter, dac at the lock code and the pump enabled and idle

* corner header, cells, kit standard cells and the run's values, written beside the deck, and
* for the noise run the operating point of the first run as a starting guess
.include setting.inc
.include guess.inc

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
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

* the pump, which only the noise run includes
.include pump.inc

* The ring is the load on ctl. It is held off in the first two runs, and biased at its balanced
* operating point for the noise run, where its fine loads sit at their mean bias.
vs_en_ring en_ring_s 0 {ring_on * vddl}
rs_en_ring en_ring_s en_ring 1k
xlen_ring en_ring_i en_ring vddd 0 sg13g2_buf_1

* band bits through kit inverters
vband_in0 band_in0 0 {vddl * (1 - band0)}
xband0 band0 band_in0 vddl 0 sg13g2_inv_1
vband_in1 band_in1 0 {vddl * (1 - band1)}
xband1 band1 band_in1 vddl 0 sg13g2_inv_1
vband_in2 band_in2 0 {vddl * (1 - band2)}
xband2 band2 band_in2 vddl 0 sg13g2_inv_1
vband_in3 band_in3 0 {vddl * (1 - band3)}
xband3 band3 band_in3 vddl 0 sg13g2_inv_1
xring ctl band3 band2 band1 band0 en_ring_i ib_ring ph_p0 ph_p1 ph_p2 ph_p3 ph_n0 ph_n1 ph_n2 ph_n3
+ vdda vddl 0 ring

* the other bias outputs into diode loads
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* zero-current probe on ctl, the noise source's reference for .noise
iprobe 0 ctl dc 0 ac 1

.options rshunt=1e12
.nodeset v(ib_ring)=0.65 v(ib_cp)=0.65 v(ib_dac)=0.65 v(ctl)={ctl_guess}

* Three runs. The first finds the lock code from the dac law of two codes and prints its
* operating point. The second adds the pump, enabled, starts from that point as .ic and settles
* for settle_time. The third turns the ring on, takes the settled voltages and the ring nodes
* near their common mode as .nodeset, and runs .noise, which always finds its own operating
* point. Every cold start tried with the pump and the ring in place failed at slow or fast. The
* codes are set by altering the bit sources, not by alterparam and reset, so that each operating
* point starts from the one before. Each op's plot is dropped after use, so the loop's vectors
* stay in the constant plot.
.control
set strict_errorhandling
if run_mode = 1
  tran $&settle_step $&settle_time
  write settle.raw
  quit
end
if run_mode = 2
  noise v(ctl) iprobe dec 10 1k 1g 1
  setplot noise1
  write ctl.raw all
  quit
end
let code = code_b
let stage = 0
let bit = 0
let level = 0
let ctl_low = 0
let ctl_high = 0
op
set measured = $&v(ctl)
destroy all
let ctl_low = $measured
echo "ctl_low = $measured"
while stage < 2
  let bit = 0
  while bit < 15
    let level = vddl_value * (floor(code / 64) gt bit)
    alter vs_therm{$&bit} dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 6
    let level = vddl_value * (floor(code / 2 ^ bit) - 2 * floor(code / 2 ^ (bit + 1)))
    alter vs_bin{$&bit} dc = $&level
    let bit = bit + 1
  end
  op
  set measured = $&v(ctl)
  destroy all
  if stage = 0
    let ctl_high = $measured
    echo "ctl_high = $measured"
    let code = floor(code_a + (ctl_target - ctl_low) / (ctl_high - ctl_low) * (code_b - code_a) + 0.5)
    if code gt 1023
      let code = 1023
    end
    if code lt 0
      let code = 0
    end
  end
  let stage = stage + 1
end
op
echo "lock_code = $&code"
echo "ctl_lock = $&v(ctl)"
print all
.endc

.end
