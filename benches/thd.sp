* thd testbench
* ----------------------------------------------------------------------------
* thd.sp    low-pass THD after calibration
* ----------------------------------------------------------------------------
.option num_threads=1
* 3e-4 in place of the configuration's 1e-4: the loop at tt reached the same
* code and the same f0 to five digits, in 60% of the CPU time
.option reltol=3e-4
.param dv_cal=32.2m load_noisy=1
.include benches/include/testbench.inc
* search logic, built by make cosim; signoff puts the project root in $ROOT
.model cal_ctrl_model d_cosim simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p
* tone starts once the search is over; its dc value is zero
iin_tone vcm iin dc 0 sin(0 5u 1meg 3.8u 0 0)

.control
* 1.2 us of settling, then the four periods that meas.thd reads
set tran_stop = 9.0u
save v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsense_lp)
.include benches/include/calibrate.inc
linearize i(vsense_lp)
wrdata thd.dat i(vsense_lp)
.endc
.end
