* loop testbench
* ----------------------------------------------------------------------------
* loop.sp    whole calibration, then f0 and Q
* ----------------------------------------------------------------------------
.option num_threads=1
* 3e-4 in place of the configuration's 1e-4: the loop at tt reached the same
* code and the same f0 to five digits, in 60% of the CPU time
.option reltol=3e-4
.param load_noisy=1
.include benches/include/testbench.inc

.control
* 4.05 us after release, past the specification's calibration time
set tran_stop = 4.35u
set halt_at_done
save v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)
.include benches/include/calibrate.inc

* filter at the reached code, held through cal_bypass and code_in
alterparam code = $code_found
alterparam bypass_set = 1
reset
ac dec 40 1meg 100meg
wrdata ac_cal.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

* uncalibrated filter at mid-scale
alterparam code = 32
reset
ac dec 40 1meg 100meg
wrdata ac_uncal.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)
.endc
.end
