* thd testbench
* ----------------------------------------------------------------------------
* thd.sp    low-pass THD after calibration
* ----------------------------------------------------------------------------
.option num_threads=1
* 3e-4 in place of the configuration's 1e-4: the loop at tt reached the same
* code and the same f0 to five digits, in 60% of the CPU time
.option reltol=3e-4
.param load_noisy=1 tone_start=1 tone_peak=5u
.include benches/include/testbench.inc
* zero dc value; silent during the calibration
iin_tone vcm iin dc 0 sin(0 {tone_peak} 1meg {tone_start} 0 0)

.control
set tran_stop = 4.35u
set halt_at_done
save v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.include benches/include/calibrate.inc

* The tone runs at the reached code, held through cal_bypass and code_in with
* the clock stopped, as the loop bench holds it for its AC. A clocked run
* through the tone cost three times the CPU time.
alterparam code = $code_found
alterparam bypass_set = 1
alterparam clock_run = 0
alterparam tone_start = 0.2u
reset
save i(vsense_lp)
* 1.2 us of settling, then the four periods that meas.thd reads
tran 0.2n 5.4u 0 1n
linearize i(vsense_lp)
wrdata thd.dat i(vsense_lp)
.endc
.end
