* ----------------------------------------------------------------------------
* dig_if.spice    kit-cell code mux and switch drivers
* ----------------------------------------------------------------------------
* The kit cells are simulated from the kit's own sky130_fd_sc_hd netlist as it
* is, which gives their devices no junction areas.

.subckt dig_if vdd vss cal_bypass
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ sar5 sar4 sar3 sar2 sar1 sar0
+ done_in en_in rst_in join_in swap_in strobe_in
+ code5 code4 code3 code2 code1 code0 half
+ en en_b rst rst_b join join_b swap swap_b strobe cal_done
+ q_sel1 q_sel0 sb sbb sc scb sd sdb clk sample sample_b

* ----------------------------------------------------------------------------
* Code select
* ----------------------------------------------------------------------------
* The code is selected at transistor level because .op, .ac and .noise never
* evaluate the d_cosim outputs. There only cal_bypass and code_in set it.

* mux2_1 takes code_in while cal_bypass is high
xmux5     sar5      code_in5    cal_bypass  vss vss vdd vdd  sel5  sky130_fd_sc_hd__mux2_1
xmux4     sar4      code_in4    cal_bypass  vss vss vdd vdd  sel4  sky130_fd_sc_hd__mux2_1
xmux3     sar3      code_in3    cal_bypass  vss vss vdd vdd  sel3  sky130_fd_sc_hd__mux2_1
xmux2     sar2      code_in2    cal_bypass  vss vss vdd vdd  sel2  sky130_fd_sc_hd__mux2_1
xmux1     sar1      code_in1    cal_bypass  vss vss vdd vdd  sel1  sky130_fd_sc_hd__mux2_1
xmux0     sar0      code_in0    cal_bypass  vss vss vdd vdd  sel0  sky130_fd_sc_hd__mux2_1

* buf_2 drives the DAC leg gate lines
xbuf5     sel5                              vss vss vdd vdd  code5 sky130_fd_sc_hd__buf_2
xbuf4     sel4                              vss vss vdd vdd  code4 sky130_fd_sc_hd__buf_2
xbuf3     sel3                              vss vss vdd vdd  code3 sky130_fd_sc_hd__buf_2
xbuf2     sel2                              vss vss vdd vdd  code2 sky130_fd_sc_hd__buf_2
xbuf1     sel1                              vss vss vdd vdd  code1 sky130_fd_sc_hd__buf_2
xbuf0     sel0                              vss vss vdd vdd  code0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Half-LSB leg
* ----------------------------------------------------------------------------
* or2_1 keeps the leg off during trials, so the search rounds once it is on
xor_half  done_in   cal_bypass              vss vss vdd vdd  half_sel sky130_fd_sc_hd__or2_1
* buf_2 drives the half-LSB leg gate line
xbuf_half half_sel                          vss vss vdd vdd  half     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Replica switch drivers
* ----------------------------------------------------------------------------
* buf_2 and inv_2 from one input give both gates of each transmission gate
xbuf_en   en_in                             vss vss vdd vdd  en       sky130_fd_sc_hd__buf_2
xinv_en   en_in                             vss vss vdd vdd  en_b     sky130_fd_sc_hd__inv_2
xbuf_rst  rst_in                            vss vss vdd vdd  rst      sky130_fd_sc_hd__buf_2
xinv_rst  rst_in                            vss vss vdd vdd  rst_b    sky130_fd_sc_hd__inv_2
xbuf_join join_in                           vss vss vdd vdd  join     sky130_fd_sc_hd__buf_2
xinv_join join_in                           vss vss vdd vdd  join_b   sky130_fd_sc_hd__inv_2
xbuf_swap swap_in                           vss vss vdd vdd  swap     sky130_fd_sc_hd__buf_2
xinv_swap swap_in                           vss vss vdd vdd  swap_b   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Strobe and status
* ----------------------------------------------------------------------------
* The ramps are sampled onto the comparator inputs for the whole decide
* clock, and the comparator fires in its second half, once the charge has
* shared. and2_1 of strobe and the low clock phase gives that window.
xbuf_smp  strobe_in                         vss vss vdd vdd  sample   sky130_fd_sc_hd__buf_2
xinv_smp  strobe_in                         vss vss vdd vdd  sample_b sky130_fd_sc_hd__inv_2
xinv_clk  clk                               vss vss vdd vdd  clk_b    sky130_fd_sc_hd__inv_1
xand_cmp  strobe_in clk_b                   vss vss vdd vdd  fire     sky130_fd_sc_hd__and2_1
* clkbuf_4 gives the comparator clock matched rise and fall edges
xclk_cmp  fire                              vss vss vdd vdd  strobe   sky130_fd_sc_hd__clkbuf_4
* buf_2 drives the cal_done pin
xbuf_done done_in                           vss vss vdd vdd  cal_done sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Q select
* ----------------------------------------------------------------------------
* OTA2 diode units: B for Q >= 1, C for Q = 0.71 alone, D and E for Q = 2;
* each line with its complement for the gate switches
xbuf_sb   q_sel1                            vss vss vdd vdd  sb       sky130_fd_sc_hd__buf_1
xinv_sb   q_sel1                            vss vss vdd vdd  sbb      sky130_fd_sc_hd__inv_1
xinv_q0   q_sel0                            vss vss vdd vdd  q_sel0_b sky130_fd_sc_hd__inv_1
xnor_sc   q_sel1    q_sel0_b                vss vss vdd vdd  sc       sky130_fd_sc_hd__nor2_1
xinv_sc   sc                                vss vss vdd vdd  scb      sky130_fd_sc_hd__inv_1
xand_sd   q_sel1    q_sel0                  vss vss vdd vdd  sd       sky130_fd_sc_hd__and2_1
xnand_sd  q_sel1    q_sel0                  vss vss vdd vdd  sdb      sky130_fd_sc_hd__nand2_1

.ends dig_if
