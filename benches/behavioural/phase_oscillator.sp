* ring and divider as one phase-domain block: divided clock from ctl, no ghz waveform
.subckt phase_oscillator ctl run div vddd vss params: f_ref=100e6 n=32 log_f0=21.886 slope=-0.5
+ curve=0 ctl0=0.55 phase0=0 edge_gain=90

* ring frequency over n times the reference, from the fit at the chosen band
* ctl is clamped to the fitted span, so newton's trial values can't overflow the law
bshift shift vss v = min(max(v(ctl) - ctl0, -0.3), 0.3)
bratio ratio vss v = exp(log_f0 + slope * v(shift) + curve * v(shift) ** 2) / (n * f_ref)

* phase lead of the divided clock over the reference grid, in cycles
* it stays on the grid until run rises, so the start error is exactly as set
bgate gate vss v = min(max(2 * v(run) / v(vddd) - 0.5, 0), 1)
cphase lead vss {1 / f_ref}
* 1 megohm fixes the phase at the operating point and leaks 1e-4 of it a microsecond
rphase lead vss 1meg
bphase vss lead i = v(gate) * (v(ratio) - 1)

* divided clock, rising where the phase passes a whole cycle
bdiv clean vss v = v(vddd) * (0.5 + 0.5 * tanh(edge_gain * sin(6.283185307179586
+ * (f_ref * time + v(lead) + phase0))))
xout div clean vddd vss sg13g2_buf_2
.ends phase_oscillator
