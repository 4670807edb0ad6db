* model noise deck
* ----------------------------------------------------------------------------
* noise.sp    input-referred noise at the model's calibrated code
* ----------------------------------------------------------------------------
.option num_threads=1
.param load_noisy=0
.include benches/include/testbench.inc
* short-circuit lp current through a 1 V/A sense, noiseless termination
hsense_lp lp_noise 0 vsense_lp 1

.control
* The code is held through cal_bypass and code_in with the clock stopped,
* so the operating point needs no transient.
alterparam code = @CODE@
alterparam bypass_set = 1
alterparam clock_run = 0
reset
noise v(lp_noise) iin_src dec 20 1k 20meg 1
setplot noise2
let input_na = inoise_total * 1e9
echo "input_noise_na = $&input_na"
.endc
.end
