* behavioural ring oscillator with the ports of the ring cell
.subckt ring_vco ctl band3 band2 band1 band0 en ibias ph_p0 ph_p1 ph_p2 ph_p3
+ ph_n0 ph_n1 ph_n2 ph_n3 vdda vddl vss
+ params: f_top=6.2e9 band_step=0.17 kvco=0.42 ctl_mid=0.55 swing=0.4 rout=500 gain=2
+ f_norm=1.0309 peak=0.668

* frequency law
* The four stages are the normalised ring x' = (tanh(gain x_prev) - x) / tau scaled in time by
* speed, so the frequency is exactly speed times that of the normalised ring. f_norm and the
* stage peak were measured once for gain = 2 (6.2002 GHz for 6.2 GHz asked).
.param tau=1e-10
bcode code vss v = (1 + tanh(40 * (v(band3) / v(vddl) - 0.5))) * 4
+ + (1 + tanh(40 * (v(band2) / v(vddl) - 0.5))) * 2
+ + (1 + tanh(40 * (v(band1) / v(vddl) - 0.5)))
+ + (1 + tanh(40 * (v(band0) / v(vddl) - 0.5))) / 2
bspeed speed vss v = f_top / (1 + band_step * v(code)) * exp(-kvco * (v(ctl) - ctl_mid))
+ * 2 * 3.14159265 * tau / f_norm
benable on vss v = (1 + tanh(40 * (v(en) / v(vddl) - 0.5))) / 2

* stages with a start kick on the first
cx1 x1 vss 1p
cx2 x2 vss 1p
cx3 x3 vss 1p
cx4 x4 vss 1p
bx1 vss x1 i = 1p / tau * v(speed) * (tanh(-gain * v(on) * v(x4)) - v(x1)
+ + 0.5 * exp(-(time / 2e-11) ** 2))
bx2 vss x2 i = 1p / tau * v(speed) * (tanh(gain * v(on) * v(x1)) - v(x2))
bx3 vss x3 i = 1p / tau * v(speed) * (tanh(gain * v(on) * v(x2)) - v(x3))
bx4 vss x4 i = 1p / tau * v(speed) * (tanh(gain * v(on) * v(x3)) - v(x4))

* outputs swing from vdda down by swing
bp0 op0 vss v = v(vdda) - swing / 2 * (1 - v(x1) / peak)
bp1 op1 vss v = v(vdda) - swing / 2 * (1 - v(x2) / peak)
bp2 op2 vss v = v(vdda) - swing / 2 * (1 - v(x3) / peak)
bp3 op3 vss v = v(vdda) - swing / 2 * (1 - v(x4) / peak)
bn0 on0 vss v = v(vdda) - swing / 2 * (1 + v(x1) / peak)
bn1 on1 vss v = v(vdda) - swing / 2 * (1 + v(x2) / peak)
bn2 on2 vss v = v(vdda) - swing / 2 * (1 + v(x3) / peak)
bn3 on3 vss v = v(vdda) - swing / 2 * (1 + v(x4) / peak)
rp0 op0 ph_p0 {rout}
rp1 op1 ph_p1 {rout}
rp2 op2 ph_p2 {rout}
rp3 op3 ph_p3 {rout}
rn0 on0 ph_n0 {rout}
rn1 on1 ph_n1 {rout}
rn2 on2 ph_n2 {rout}
rn3 on3 ph_n3 {rout}

* bias pin as a diode-like load
rbias ibias vss 4k
.ends ring_vco
