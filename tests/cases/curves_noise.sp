* Two 1 kohm resistors at the input of a current sense, for the noise spectrum reader
* ----------------------------------------------------------------------------
* curves_noise.sp    resistor noise writing curves_noise_spectrum.txt
* ----------------------------------------------------------------------------
.option num_threads=1

* Input current noise is sqrt(2 * 4kT / 1 kohm) = 5.758 pA/sqrt(Hz) at 27 C
iin 0 a dc 0 ac 1
r1  a 0 1k
vsense a b 0
r2  b 0 1k
hsense out 0 vsense 1

.control
noise v(out) iin dec 1 1k 100k 1
wrdata curves_noise_spectrum.txt noise1.inoise_spectrum
.endc
.end
