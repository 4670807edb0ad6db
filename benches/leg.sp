* leg testbench
* ----------------------------------------------------------------------------
* leg.sp    output resistance of a cascoded copy
* ----------------------------------------------------------------------------
.option num_threads=1

* ============================================================================
* Supply, references, bias at code 63
* ============================================================================
vdd vdd 0 {vdd}
vcm cm 0 1.0
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg
vcode code 0 {vdd}
vhalf half 0 {vdd}
xdac vdd 0 ibias code code code code code code half vtail vcp vcn bias_dac

* ============================================================================
* Core with one copy of each polarity
* ============================================================================
xota vdd 0 cm cm vtail vcp vcn pa pb na nb ota_core
xlegp vdd 0 outp pa nb vcp vcn ota_leg
xlegn vdd 0 outn pb na vcp vcn ota_leg
vop outp 0 1.0
von outn 0 1.0

.control
dc vop 0.7 1.3 0.01
let gp = abs(deriv(i(vop)))
meas dc gmax_p max gp
set gmax_p = $&gmax_p
dc von 0.7 1.3 0.01
let gn = abs(deriv(i(von)))
meas dc gmax_n max gn
let gworst = $gmax_p * ($gmax_p gt gmax_n) + gmax_n * (gmax_n ge $gmax_p)
let rout = 1e-6 / gworst
echo "leg_rout_mohm = $&rout"
.endc
.end
