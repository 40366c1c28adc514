* charge pump, pfd and bang-bang sampler under lock-like and skewed clocks

* corner header, cells, kit standard cells, clock sources, ctl level and run length, written beside the deck
.include model_pump.inc

* supplies, one source a block
vdda_pump vdda_pump 0 {vdd}
vdda_bias vdda_bias 0 {vdd}
vddl_pfd vddl_pfd 0 {vddl}
vddl_drive vddl_drive 0 {vddl}

* one reference net for the pfd and the sampler, and the div_clk buffer on the divided clock, as
* in pll_top
xref ref ref_in vddl_drive 0 sg13g2_buf_2
xdiv div div_in vddl_drive 0 sg13g2_buf_2
xldiv div_clk div vddl_drive 0 sg13g2_buf_1

* pump senses swapped as in pll_top
xpfd ref div up up_b dn dn_b vddl_pfd 0 pfd
xcp dn dn_b up up_b cp_en ib_cp ctl vdda_pump 0 charge_pump
xsampler ref dn bb_raw vddl_pfd 0 bb_sampler
xlbb bb bb_raw vddl_drive 0 sg13g2_buf_1

* the enabled pump finds no operating point at -40 C, so en rises 1.5 ns before the first clock edge
vcp_en cp_en_in 0 pwl(0 0 0.5n 0 0.55n {vddl})
xcpen cp_en cp_en_in vddl_drive 0 sg13g2_buf_1

* ctl held, so the source current is the pump output
vctl ctl 0 {ctl_level}

* bias, its other outputs into diode loads
ven en_in 0 {vddl}
xen en en_in vddl_drive 0 sg13g2_buf_1
xbias en ib_ring ib_ring ib_ring ib_ring ib_buf3 ib_buf2 ib_buf1 ib_buf0 ib_pre ib_pdum ib_c2c ib_cp
+ ib_dac vdda_bias 0 bias
xmib_ring ib_ring ib_ring 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf0 ib_buf0 ib_buf0 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf1 ib_buf1 ib_buf1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf2 ib_buf2 ib_buf2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_buf3 ib_buf3 ib_buf3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_pdum ib_pdum ib_pdum 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a starting guess on the bias pins, the idle pfd outputs and the disabled pump lets the
* operating point converge at -40 C
.nodeset v(ib_ring)=0.65 v(ib_buf0)=0.65 v(ib_buf1)=0.65 v(ib_buf2)=0.65 v(ib_buf3)=0.65
+ v(ib_pre)=0.65 v(ib_pdum)=0.65 v(ib_c2c)=0.65 v(ib_dac)=0.65 v(ib_cp)=0.35 v(en)={vddl}
+ v(up)=0 v(up_b)={vddl} v(dn)=0 v(dn_b)={vddl} v(cp_en)=0
+ v(xcp.ps)={vdd-0.35} v(xcp.sd)=0.12 v(xcp.pu)={vdd-0.55} v(xcp.nu)=0.15

* a 10 gohm shunt on every node lets newton through the bandgap npn at -40 c
.options method=trap rshunt=1e10
.control
set strict_errorhandling
* at -40 C newton, gmin and source stepping fail at some ctl levels and not at others: the
* disabled pump leaves nodes that only the node shunts hold, the sampler's output latch converges
* to its balanced point (both sides 0.60 V), and the deck without the sampler converged. The last
* resort, a transient from the sources' dc levels, then needs a 1 ns step, not 100 ns. At fast its
* charge per cycle agreed with a converged op's within 0.002 fC from the second cycle on, and the
* first cycle read is the third
optran 1 1 1 1n 10u 0
tran 1p $&stop 0 $&max_step
write model_pump.raw i(vctl) v(ref) v(div) v(up) v(dn) v(bb)
.endc

.end
