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
* enabled
vs_cp_en cp_en_s 0 {vddl}
rs_cp_en cp_en_s cp_en 1k
xlcp_en cp_en_i cp_en vddd 0 sg13g2_buf_1
xcp dn dn_b up up_b cp_en_i ib_cp ctl vdda 0 charge_pump
