* divider delay at the lock point: ck[1] edge to the divided edge at the pfd

* corner header, cells, kit standard cells, input period, steps a period and run length, written beside the deck
.include model_divider.inc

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

* p = 8 and s = 0
vp3 p3 0 {vddl}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vs1 s1 0 0
vs0 s0 0 0

* divider, loaded by the pfd and the div_clk buffer as in pll_top
xpre ck_p ck_n mc pre_p pre_n ib_pre vdda_div vddd_div 0 prescaler
xc2c pre_p pre_n clk ib_c2c vdda_div vddd_div 0 cml_to_cmos
xcnt clk p3 p2 p1 p0 s1 s0 mc div vddd_div 0 counter
xldiv div_clk div vddd 0 sg13g2_buf_1
vref_in ref_in 0 0
xref ref ref_in vddd 0 sg13g2_buf_2
xpfd ref div up up_b dn dn_b vddd 0 pfd

* a 10 gohm shunt on every node lets newton through the bandgap npn at -40 c
.options method=trap rshunt=1e10

.control
set strict_errorhandling
let step = period / steps
tran $&step $&stop 0 $&step
write model_divider.raw v(ck_p) v(ck_n) v(pre_p) v(pre_n) v(clk) v(div)
.endc

.end
