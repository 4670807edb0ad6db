* zin testbench
* ----------------------------------------------------------------------------
* zin.sp    input impedance at iin, code 26 held
* ----------------------------------------------------------------------------
.option num_threads=1
.param load_noisy=1
.include benches/include/testbench.inc

.control
save v(iin) v(vcm) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* ============================================================================
* Code 26, Q setting of 1
* ============================================================================
* .op never evaluates the d_cosim outputs, so the code comes through
* cal_bypass and code_in with the clock stopped
alterparam code = 26
alterparam q_set = 2
alterparam bypass_set = 1
alterparam clock_run = 0
reset
op
let code = 32*(v(code5) gt 0.9) + 16*(v(code4) gt 0.9) + 8*(v(code3) gt 0.9) + 4*(v(code2) gt 0.9) + 2*(v(code1) gt 0.9) + (v(code0) gt 0.9)
echo "code = $&code"
if code ne 26
  echo "error: code $&code at the pins, not 26"
  quit 1
end

* ============================================================================
* Impedance
* ============================================================================
* iin_src drives 1 A into iin. The bench's own 1 Mohm to vcm and 0.2 pF to
* ground are taken off, so the curve is the chip's pin alone.
ac dec 40 10k 100meg
let r_source = @rin[resistance]
let c_source = @cin[capacitance]
let i_chip = 1 - (v(iin) - v(vcm)) / r_source - j(2 * pi * frequency * c_source) * v(iin)
let zin = v(iin) / i_chip
let zin_mag = mag(zin)
wrdata zin.dat zin

let z1 = -1
let z10 = -1
meas ac z1 find zin_mag at=1e6
meas ac z10 find zin_mag at=10e6
let zin_1mhz = z1 / 1e3
let zin_10mhz = z10 / 1e3
echo "zin_1mhz_kohm = $&zin_1mhz"
echo "zin_10mhz_kohm = $&zin_10mhz"
.endc
.end
