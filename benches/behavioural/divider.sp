* behavioural divide-by-n from a cml clock pair to a 1.2 v cmos divided clock
.subckt divider_n in_p in_n div_clk vddd vss params: n=32 latency=300p cin=20f

* input load of a prescaler
cinp in_p vss {cin}
cinn in_n vss {cin}

* counting on the differential zero crossing
ain [%vd(in_p in_n)] [clk] cross
.model cross adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
adiv clk div divide
.model divide d_fdiv div_factor={n} high_cycles={n / 2} i_count=0
+ rise_delay={latency} fall_delay={latency}

* output stage
aout [div] [level] edge
.model edge dac_bridge out_low=0 out_high=1 t_rise=40p t_fall=40p
bout drive vss v = v(vddd) * v(level)
rout drive div_clk 200
.ends divider_n
