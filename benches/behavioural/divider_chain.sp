* behavioural phase buffer, prescaler, cml_to_cmos and counter for the settling run

* pass-through buffer with the phase_buffer ports
.subckt buffer_pass in_p in_n out_p out_n ibias vdda vss params: swing=0.4 rout=200 cin=10f
bp op vss v = v(vdda) - swing / 2 + swing / 2 * tanh(8 * (v(in_p) - v(in_n)))
bn on vss v = v(vdda) - swing / 2 - swing / 2 * tanh(8 * (v(in_p) - v(in_n)))
rp op out_p {rout}
rn on out_n {rout}
cip in_p vss {cin}
cin in_n vss {cin}
rb ibias vss 10k
.ends buffer_pass

* divide-by-4 prescaler, mc is loaded but ignored (s = 0 only)
.subckt prescaler_div4 in_p in_n mc out_p out_n ibias vdda vddd vss params: latency=60p cin=15f
cip in_p vss {cin}
cin in_n vss {cin}
ain [%vd(in_p in_n)] [clk] cross
.model cross adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
adiv clk div divide
.model divide d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay={latency}
+ fall_delay={latency}
ainv div div_n invert
.model invert d_inverter rise_delay=1p fall_delay=1p
aout [div div_n] [op on] edge
.model edge dac_bridge out_low={vdd - 0.4} out_high={vdd} t_rise=40p t_fall=40p
rp op out_p 200
rn on out_n 200
rb ibias vss 10k
rmc mc vss 100k
.ends prescaler_div4

* cml to cmos converter
.subckt converter_model in_p in_n out ibias vdda vddd vss params: latency=50p cin=10f
cip in_p vss {cin}
cin in_n vss {cin}
ain [%vd(in_p in_n)] [d] cross
.model cross adc_bridge in_low=0 in_high=0 rise_delay={latency} fall_delay={latency}
aout [d] [o] edge
.model edge dac_bridge out_low=0 out_high={vddl} t_rise=40p t_fall=40p
ro o out 200
rb ibias vss 10k
.ends converter_model

* divide-by-p counter, the p and s pins are loaded but not read
.subckt counter_divp clk p3 p2 p1 p0 s1 s0 mc div_clk vddd vss params: p=8 latency=100p
ain [clk] [d] cross
.model cross adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p
adiv d div divide
.model divide d_fdiv div_factor={p} high_cycles={p / 2} i_count=0 rise_delay={latency}
+ fall_delay={latency}
aout [div] [o] edge
.model edge dac_bridge out_low=0 out_high={vddl} t_rise=40p t_fall=40p
ro o div_clk 200
rmc mc vss 1k
.ends counter_divp
