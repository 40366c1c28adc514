* charge pump on ctl for the noise run of benches/jitter_ctl.sp

* The pump's steering inputs sit at the pfd's idle levels, driven by kit buffers on vddl. The
* pfd itself is left out because its dynamic flops have no unique dc state, and with it the
* deck finds no operating point.
vs_up up_s 0 0
rs_up up_s up_in 1k
xlup up up_in vddl 0 sg13g2_buf_1
vs_up_b up_b_s 0 {vddl}
rs_up_b up_b_s up_b_in 1k
xlup_b up_b up_b_in vddl 0 sg13g2_buf_1
vs_dn dn_s 0 0
rs_dn dn_s dn_in 1k
xldn dn dn_in vddl 0 sg13g2_buf_1
vs_dn_b dn_b_s 0 {vddl}
rs_dn_b dn_b_s dn_b_in 1k
xldn_b dn_b dn_b_in vddl 0 sg13g2_buf_1
* enable
vs_cp_en cp_en_s 0 {vddl}
rs_cp_en cp_en_s cp_en 1k
xlcp_en cp_en_i cp_en vddd 0 sg13g2_buf_1
xcp dn dn_b up up_b cp_en_i ib_cp ctl vdda 0 charge_pump

* starting guess of the pump's bias and follower, without which the second run finds no
* operating point at the fast corner
.nodeset v(xcp.ibias)=0.35 v(xcp.pb)=1.13 v(xcp.pc)=0.74 v(xcp.nc)=0.51 v(xcp.xp)=0.66
+ v(xcp.xn)=0.45 v(xcp.dump)=0.53 v(xcp.fm)=1.15 v(xcp.fp)=1.25
