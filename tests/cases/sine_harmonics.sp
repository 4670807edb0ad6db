* 1 MHz current with 1% second and 0.5% third harmonic, for the wrdata layout tests
* ----------------------------------------------------------------------------
* sine_harmonics.sp    sine with harmonics writing sine_harmonics_tran.txt
* ----------------------------------------------------------------------------
.option num_threads=1

* Fundamental and harmonics into one sensor
i1  0 out sin(0 5u   1meg)
i2  0 out sin(0 50n  2meg)
i3  0 out sin(0 25n  3meg)
vlp out 0 0

.control
tran 8n 5u 0 8n
wrdata sine_harmonics_tran.txt i(vlp)
.endc
.end
