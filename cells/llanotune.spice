* ----------------------------------------------------------------------------
* llanotune.spice    calibrated current-mode biquad, top level
* ----------------------------------------------------------------------------
* The search logic runs in the d_cosim instance below. The deck that includes
* this file defines the models cal_ctrl_model, to_logic and to_analog,
* because only the deck knows the path of the Verilator library.

.subckt llanotune vdd vss iin lp bp hp bs ap vcm vrst vthr vcalp vcaln ibias
+ clk rst_n q_sel1 q_sel0 cal_bypass code_in5 code_in4 code_in3 code_in2 code_in1
+ code_in0 cal_done code5 code4 code3 code2 code1 code0

* ============================================================================
* Analog blocks
* ============================================================================
xdac vdd vss ibias code5 code4 code3 code2 code1 code0 half vtail vfold vcp vcn bias_dac
xcore vdd vss iin lp bp hp bs ap vcm vtail vfold vcp vcn sb sbb sc scb sd sdb
+ vcalp vcaln vrst vthr en en_b rst rst_b join join_b swap swap_b
+ sample sample_b cr_s cr2_s core
xcmp vdd vss strobe cr_s vthr vrst cr2_s ibias en en_b cmp cmp_b comparator

* estimated wire loads of the long bias lines until the core is drawn
cw_vtail vtail vss 20f
cw_vfold vfold vss 10f
cw_vcp vcp vss 10f
cw_vcn vcn vss 10f

* ============================================================================
* Logic interface
* ============================================================================
xdig vdd vss cal_bypass code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ sar5 sar4 sar3 sar2 sar1 sar0 done_in en_in rst_in join_in swap_in strobe_in
+ code5 code4 code3 code2 code1 code0 half en en_b rst rst_b join join_b swap
+ swap_b strobe cal_done q_sel1 q_sel0 sb sbb sc scb sd sdb clk sample sample_b
+ dig_if

* ============================================================================
* Search logic
* ============================================================================
ain [clk rst_n cal_bypass cmp] [d_clk d_rst_n d_bypass d_cmp] to_logic
acal [d_clk d_rst_n d_bypass d_cmp] [d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_done d_en d_rst d_join d_swap d_strobe] cal_ctrl_model
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_en d_rst d_join
+ d_swap d_strobe] [sar5 sar4 sar3 sar2 sar1 sar0 done_in en_in rst_in join_in
+ swap_in strobe_in] to_analog

.ends llanotune
