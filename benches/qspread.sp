* qspread testbench
* ----------------------------------------------------------------------------
* qspread.sp    f0 at every Q setting, codes 16 and 48
* ----------------------------------------------------------------------------
.option num_threads=1
.param load_noisy=1
.include benches/include/testbench.inc

.control
save i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
alterparam bypass_set = 1

* ============================================================================
* Code 16
* ============================================================================
* .op never evaluates the d_cosim outputs, so the code at the pins is the one
* that cal_bypass and code_in set through the mux in dig_if
alterparam code = 16
alterparam q_set = 0
reset
op
let code = 32*(v(code5) gt 0.9) + 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
wrdata code_16.dat code
ac dec 40 1meg 100meg
wrdata ac_16_q0.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 1
reset
ac dec 40 1meg 100meg
wrdata ac_16_q1.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 2
reset
ac dec 40 1meg 100meg
wrdata ac_16_q2.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 3
reset
ac dec 40 1meg 100meg
wrdata ac_16_q3.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

* ============================================================================
* Code 48
* ============================================================================
alterparam code = 48
alterparam q_set = 0
reset
op
let code = 32*(v(code5) gt 0.9) + 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
wrdata code_48.dat code
ac dec 40 1meg 100meg
wrdata ac_48_q0.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 1
reset
ac dec 40 1meg 100meg
wrdata ac_48_q1.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 2
reset
ac dec 40 1meg 100meg
wrdata ac_48_q2.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

alterparam q_set = 3
reset
ac dec 40 1meg 100meg
wrdata ac_48_q3.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)
.endc
.end
