* behavioural charge pump with the ports of the charge_pump cell
.subckt pump_ideal up up_b dn dn_b en ibias ctl vdda vss params: icp=50u threshold=0.6

bpump vdda ctl i = icp * (1 + tanh(30 * (v(en) - threshold))) / 2
+ * ((1 + tanh(30 * (v(up) - threshold))) - (1 + tanh(30 * (v(dn) - threshold)))) / 2

* bias pin as a diode-like load
rbias ibias vss 10k
.ends pump_ideal
