* Whole circuit shared by the ref, short, testmode and absent decks.
* A deck gives the resonator, START, TEST and the pin settings as parameters
* (tmode qen nsel div exc_len settle_len cint), before it includes this file.

* supplies; VDDA alone feeds the analog blocks, from the board through 1 Ohm with its decoupling
VDDA vdda_src 0 {vdd}
Rvdda vdda_src vdda 1
Cvdda vdda 0 100n
VSSA vssa 0 0

* bench bias, 10 uA sunk from the on-chip PMOS diode by an NMOS mirror with its own reference,
* so the sink stays connected and draws nothing from VDDA while the bias tree is off
Iref 0 nref 10u
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 50 MHz clock, made in the digital domain because only the sequencer reads it. An analog
* clock source would cut the analog step at each of its corners. The NAND oscillates with twice
* its 10 ns delay once its enable rises at 5.5 ns, after its output has settled at 1, so its
* edges fall at 15.5 ns and rise at 25.5 ns, every 20 ns, the mid-points of a board clock's 1 ns
* edges (PULSE 5n 1n 1n 9n 20n).
Vclk_en clk_en_src 0 PWL(0 0 5.4n 0 5.401n {vdd})
Aclk_en [clk_en_src] [d_clk_en] clk_en_adc
.model clk_en_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.099n fall_delay=0.099n
Aclk [d_clk_en d_clk] d_clk clk_nand
.model clk_nand d_nand rise_delay=10n fall_delay=10n input_load=0

* largest analog step, which each deck sets from its convergence run
.csparam max_step_run={max_step}

* reset and chip enable, EN also into the sequencer
Vrst rst_src 0 PWL(0 0 100n 0 102n {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 PWL(0 0 50n 0 52n {vdd})
Ren en_src en 1k

* static pins, each from the board through 1 kOhm
.func pinbit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}
Vtmode tmode_src 0 {vdd * tmode}
Rtmode tmode_src tmode 1k
Vqen qen_src 0 {vdd * qen}
Rqen qen_src qen 1k
Vnsel nsel_src 0 {vdd * nsel}
Rnsel nsel_src nsel 1k
Rsck sck 0 1k
Vdiv8 div8_src 0 {vdd * pinbit(div, 8)}
Rdiv8 div8_src div8 1k
Vdiv7 div7_src 0 {vdd * pinbit(div, 7)}
Rdiv7 div7_src div7 1k
Vdiv6 div6_src 0 {vdd * pinbit(div, 6)}
Rdiv6 div6_src div6 1k
Vdiv5 div5_src 0 {vdd * pinbit(div, 5)}
Rdiv5 div5_src div5 1k
Vdiv4 div4_src 0 {vdd * pinbit(div, 4)}
Rdiv4 div4_src div4 1k
Vdiv3 div3_src 0 {vdd * pinbit(div, 3)}
Rdiv3 div3_src div3 1k
Vdiv2 div2_src 0 {vdd * pinbit(div, 2)}
Rdiv2 div2_src div2 1k
Vdiv1 div1_src 0 {vdd * pinbit(div, 1)}
Rdiv1 div1_src div1 1k
Vdiv0 div0_src 0 {vdd * pinbit(div, 0)}
Rdiv0 div0_src div0 1k
Vexc2 exc2_src 0 {vdd * pinbit(exc_len, 2)}
Rexc2 exc2_src exc2 1k
Vexc1 exc1_src 0 {vdd * pinbit(exc_len, 1)}
Rexc1 exc1_src exc1 1k
Vexc0 exc0_src 0 {vdd * pinbit(exc_len, 0)}
Rexc0 exc0_src exc0 1k
Vset2 settle2_src 0 {vdd * pinbit(settle_len, 2)}
Rset2 settle2_src settle2 1k
Vset1 settle1_src 0 {vdd * pinbit(settle_len, 1)}
Rset1 settle1_src settle1 1k
Vset0 settle0_src 0 {vdd * pinbit(settle_len, 0)}
Rset0 settle0_src settle0 1k
Vcint2 cint2_src 0 {vdd * pinbit(cint, 2)}
Rcint2 cint2_src cint2 1k
Vcint1 cint1_src 0 {vdd * pinbit(cint, 1)}
Rcint1 cint1_src cint1 1k
Vcint0 cint0_src 0 {vdd * pinbit(cint, 0)}
Rcint0 cint0_src cint0 1k

* sequencer inputs
Aseq_in [rst_n en start tmode qen nsel
+ div8 div7 div6 div5 div4 div3 div2 div1 div0
+ exc2 exc1 exc0 settle2 settle1 settle0
+ sck comp]
+ [d_rst_n d_en d_start d_tmode d_qen d_nsel
+ d_div8 d_div7 d_div6 d_div5 d_div4 d_div3 d_div2 d_div1 d_div0
+ d_exc2 d_exc1 d_exc0 d_settle2 d_settle1 d_settle0
+ d_sck d_comp] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* One input vector and one output vector, in the port order of the module.
Aseq [d_clk d_rst_n d_en d_start d_tmode d_qen d_nsel
+ d_div8 d_div7 d_div6 d_div5 d_div4 d_div3 d_div2 d_div1 d_div0
+ d_exc2 d_exc1 d_exc0 d_settle2 d_settle1 d_settle0
+ d_sck d_comp]
+ [d_phi1 d_phi1d d_phi2 d_phiaz d_phiaz2 d_tap1 d_tap0 d_drv d_aon d_hold
+ d_busy d_ready d_done d_err d_qv
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_mf15 d_mf14 d_mf13 d_mf12 d_mf11 d_mf10 d_mf9 d_mf8 d_mf7 d_mf6 d_mf5 d_mf4 d_mf3 d_mf2 d_mf1 d_mf0
+ d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+ d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0
+ d_sdo] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/daerc_sequencer.vvp"]

* outputs back to analog
Aseq_out [d_phi1 d_phi1d d_phi2 d_phiaz d_phiaz2 d_tap1 d_tap0 d_drv d_aon d_hold
+ d_busy d_ready d_done d_err d_qv
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_mf15 d_mf14 d_mf13 d_mf12 d_mf11 d_mf10 d_mf9 d_mf8 d_mf7 d_mf6 d_mf5 d_mf4 d_mf3 d_mf2 d_mf1 d_mf0
+ d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+ d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0
+ d_sdo]
+ [phi1_drv phi1d_drv phi2_drv phiaz_drv phiaz2_drv tap1_drv tap0_drv drv aon_drv hold_drv
+ busy ready done err qv
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
+ sdo] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.5n t_fall=0.5n

* sequencer output drivers into the switch gates, 200 Ohm each
Rphi1 phi1_drv phi1 200
Rphi1d phi1d_drv phi1d 200
Rphi2 phi2_drv phi2 200
Rphiaz phiaz_drv phiaz 200
Rphiaz2 phiaz2_drv phiaz2 200
Rtap0 tap0_drv tap0 200
Rtap1 tap1_drv tap1 200
Raon aon_drv aon 200
Rhold hold_drv hold 200
Cw_phi1 phi1 0 10f
Cw_phi1d phi1d 0 10f
Cw_phi2 phi2 0 10f
Cw_phiaz phiaz 0 10f
Cw_phiaz2 phiaz2 0 10f
Cw_tap0 tap0 0 10f
Cw_tap1 tap1 0 10f
Cw_aon aon 0 10f
Cw_hold hold 0 10f

* board drive, 0 to 100 mV at DRV through 1 kOhm
Aexc_src [d_drv] [exc_src] exc_dac
.model exc_dac dac_bridge out_low=0 out_high=0.1 out_undef=0.05 input_load=1f
+ t_rise=2n t_fall=2n
Rexc exc_src exc 1k

* analog core
.include cells/daerc_integrator.spice
.include cells/daerc_core.spice
XCORE vdda vssa ibias aon hold exc res_p res_n test phi1 phi1d phi2 phiaz phiaz2
+ tap0 tap1 tmode cint0 cint1 cint2 comp vout vmid daerc_core

* sequencer COMP pin and its wire
Ccomp comp vssa 5f
