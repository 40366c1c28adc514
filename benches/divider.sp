divider testbench: prescaler, cml_to_cmos and counter behind a loaded phase buffer

* corner, cells, and the run's frequency and p, s sources
.include header.spice
.include cells.spice
.include settings.spice

* supplies, the divider on its own sources
vdda vdda 0 {vdd}
vddd vddd 0 {vddl}
vdda_div vdda_div 0 {vdd}
vddd_div vddd_div 0 {vddl}

* ring-like drive through a source resistance
vsp sp 0 pulse({vdd - swing} {vdd} 0 {0.3 * period} {0.3 * period} {0.2 * period} {period})
vsn sn 0 pulse({vdd} {vdd - swing} 0 {0.3 * period} {0.3 * period} {0.2 * period} {period})
rsp sp ph_p 300
rsn sn ph_n 300
xwp ph_p 0 cparasitic c=60f
xwn ph_n 0 cparasitic c=60f

* bias, phase buffer with its 50 ff loads
xbias vddd 0 0 0 0 0 0 ib_buf 0 ib_pre 0 ib_c2c 0 0 vdda 0 bias
xbuf ph_p ph_n ck_p ck_n ib_buf vdda 0 phase_buffer
xlp ck_p 0 cap_cmim w=5.75u l=5.75u
xln ck_n 0 cap_cmim w=5.75u l=5.75u

* divider, prescaler input current read by a 0 v source
vin_p ck_p pre_in_p 0
xpre pre_in_p ck_n mc pre_p pre_n ib_pre vdda_div vddd_div 0 prescaler
xc2c pre_p pre_n clk ib_c2c vdda_div vddd_div 0 cml_to_cmos
xcnt clk p3 p2 p1 p0 s1 s0 mc div_clk vddd_div 0 counter
xld div_load div_clk vddd 0 sg13g2_inv_1
xcl div_clk 0 cparasitic c=10f

* a 10 gohm shunt on every node lets newton through the bandgap npn at -40 c
.options method=trap rshunt=1e10
.tran {period / steps} {stop} 0 {period / steps}

.control
set filetype=binary
save v(sp) v(sn) v(pre_in_p) i(vin_p) v(pre_p) v(pre_n) v(clk) v(mc) v(div_clk)
save i(vdda_div) i(vddd_div)
run
write divider.raw
.endc

.end
