* noise testbench
* ----------------------------------------------------------------------------
* noise.sp    input-referred noise after calibration
* ----------------------------------------------------------------------------
.option num_threads=1
* 3e-4 in place of the configuration's 1e-4: the loop at tt reached the same
* code and the same f0 to five digits, in 60% of the CPU time
.option reltol=3e-4
.param load_noisy=0
.include benches/include/testbench.inc
* the lp current is read through a 1 V/A sense, and its termination is
* noiseless, so the reading is the short-circuit current noise of the filter
hsense_lp lp_noise 0 vsense_lp 1

.control
set tran_stop = 4.35u
set halt_at_done
save v(cal_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.include benches/include/calibrate.inc
alterparam code = $code_found
alterparam bypass_set = 1
reset
noise v(lp_noise) iin_src dec 20 1k 20meg 1
wrdata noise_spectrum.dat noise1.inoise_spectrum
setplot noise2
print all > noise_sources.txt
let input_rms = inoise_total
let dr = 20 * log10(3.5355e-6 / input_rms)
let input_na = input_rms * 1e9
echo "input_noise_na = $&input_na"
echo "dr_db = $&dr"
.endc
.end
