* ----------------------------------------------------------------------------
* testbench.inc    sources, loads and calibration run around llanotune
* ----------------------------------------------------------------------------
* Every source that moves in the transient has a dc value at its settled
* level, so that .op, .ac and .noise after the transient see the working
* circuit. The static logic inputs reach the pins through kit inverters with
* their own supply. The supplies start settled and rst_n is held low until
* release, which is the calibration at a reset. A supply ramp cost a fifth of
* the loop's CPU time and tests nothing that a row reads.

* code and q_set come from the conditions; code is the one held at code_in
.include benches/include/conditions.inc
.param bypass_set=0 release=0.3u clock_run=1
.csparam release_time={release}

* ============================================================================
* Supply
* ============================================================================
vdd vdd 0 dc {vdd}
vlogic vlogic 0 dc {vdd}

* ============================================================================
* References, 100 ohm and 10 pF each, vcm through rs_vcm
* ============================================================================
vcm_src cm_src 0 {vcm}
rcm cm_src vcm {rs_vcm}
ccm vcm 0 10p
vrst_src rst_src 0 {vrst}
rrst rst_src vrst 100
crst vrst 0 10p
vthr_src thr_src 0 {vthr}
rthr thr_src vthr 100
cthr vthr 0 10p
vcalp_src calp_src 0 {vcm+dv_cal/2}
rcalp calp_src vcalp 100
ccalp vcalp 0 10p
vcaln_src caln_src 0 {vcm-dv_cal/2}
rcaln caln_src vcaln 100
ccaln vcaln 0 10p

* PTAT master bias, 10 uA at 27 C, 10 Mohm in parallel
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Clock and logic inputs
* ============================================================================
* The clock comes from off chip with 1.2 ns edges through 50 ohm, and has
* no breakpoints: a pulse source through a kit inverter set most of the
* transient's time points and took 43% more CPU time for the same code and
* f0. clock_run = 0 holds clk low, once the code is held through cal_bypass.
bclk_src clk_src 0 v={vdd}*{clock_run}*0.5*(1+tanh(6*sin(2*3.14159265*50e6*(time-5n))))
rclk clk_src clk 50

* inverted drives, since each passes one kit inverter
vrst_n_src rst_n_n 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+0.2n} 0)
xrst_n rst_n_n 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__inv_2
vbyp_src byp_n 0 dc {vdd*(1-bypass_set)}
xbyp byp_n 0 0 vlogic vlogic cal_bypass sky130_fd_sc_hd__inv_2
vq1_src q1_n 0 dc {vdd*(1-q1)}
xq1 q1_n 0 0 vlogic vlogic q_sel1 sky130_fd_sc_hd__inv_2
vq0_src q0_n 0 dc {vdd*(1-q0)}
xq0 q0_n 0 0 vlogic vlogic q_sel0 sky130_fd_sc_hd__inv_2
vci5 ci5_n 0 dc {vdd*(1-b5)}
xci5 ci5_n 0 0 vlogic vlogic code_in5 sky130_fd_sc_hd__inv_2
vci4 ci4_n 0 dc {vdd*(1-b4)}
xci4 ci4_n 0 0 vlogic vlogic code_in4 sky130_fd_sc_hd__inv_2
vci3 ci3_n 0 dc {vdd*(1-b3)}
xci3 ci3_n 0 0 vlogic vlogic code_in3 sky130_fd_sc_hd__inv_2
vci2 ci2_n 0 dc {vdd*(1-b2)}
xci2 ci2_n 0 0 vlogic vlogic code_in2 sky130_fd_sc_hd__inv_2
vci1 ci1_n 0 dc {vdd*(1-b1)}
xci1 ci1_n 0 0 vlogic vlogic code_in1 sky130_fd_sc_hd__inv_2
vci0 ci0_n 0 dc {vdd*(1-b0)}
xci0 ci0_n 0 0 vlogic vlogic code_in0 sky130_fd_sc_hd__inv_2

* ============================================================================
* Signal source and loads
* ============================================================================
* input current source with 1 Mohm and 0.2 pF; each output terminated in
* 10 kohm and 0.2 pF, both to vcm, through a zero-volt sense source, and
* the current into the iin pin sensed as well
iin_src vcm iin dc 0 ac 1
rin iin vcm 1meg
cin iin 0 0.2p
vsense_in iin iin_pin 0
vsense_lp lp lp_t 0
rload_lp lp_t vcm 10k noisy={load_noisy}
cload_lp lp_t vcm 0.2p
vsense_bp bp bp_t 0
rload_bp bp_t vcm 10k
cload_bp bp_t vcm 0.2p
vsense_hp hp hp_t 0
rload_hp hp_t vcm 10k
cload_hp hp_t vcm 0.2p
vsense_bs bs bs_t 0
rload_bs bs_t vcm 10k
cload_bs bs_t vcm 0.2p
vsense_ap ap ap_t 0
rload_ap ap_t vcm 10k
cload_ap ap_t vcm 0.2p
* code and cal_done pins each drive one kit inverter
xlc5 code5 0 0 vlogic vlogic code5_b sky130_fd_sc_hd__inv_1
xlc4 code4 0 0 vlogic vlogic code4_b sky130_fd_sc_hd__inv_1
xlc3 code3 0 0 vlogic vlogic code3_b sky130_fd_sc_hd__inv_1
xlc2 code2 0 0 vlogic vlogic code2_b sky130_fd_sc_hd__inv_1
xlc1 code1 0 0 vlogic vlogic code1_b sky130_fd_sc_hd__inv_1
xlc0 code0 0 0 vlogic vlogic code0_b sky130_fd_sc_hd__inv_1
xldone cal_done 0 0 vlogic vlogic cal_done_b sky130_fd_sc_hd__inv_1

* ============================================================================
* Device under test
* ============================================================================
.include cells/llanotune.spice
xdut vdd 0 iin_pin lp bp hp bs ap vcm vrst vthr vcalp vcaln ibias clk rst_n q_sel1
+ q_sel0 cal_bypass code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ cal_done code5 code4 code3 code2 code1 code0 llanotune

* search logic, built by make cosim; signoff puts the project root in $ROOT.
* An .op or .ac alone still needs it, because the top level holds the instance.
.model cal_ctrl_model d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p

* logic bridges, threshold at mid-supply; XSPICE delays default to 1 ns, so
* every one is set
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
