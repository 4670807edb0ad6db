* power testbench
* ----------------------------------------------------------------------------
* power.sp    supply power after calibration
* ----------------------------------------------------------------------------
.option num_threads=1
* 3e-4 in place of the configuration's 1e-4: the loop at tt reached the same
* code and the same f0 to five digits, in 60% of the CPU time
.option reltol=3e-4
.param load_noisy=1
.include benches/include/testbench.inc

.control
set tran_stop = 4.0u
save v(vdd) v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)
.include benches/include/calibrate.inc
meas tran idd avg i(vdd) from=3.7u to=4.0u
meas tran supply find v(vdd) at=4.0u
let power = -idd * supply * 1e3
echo "power_mw = $&power"
.endc
.end
