* leg testbench
* ----------------------------------------------------------------------------
* leg.sp    output resistance of the outputs on v1 and v2
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc

* ============================================================================
* Supply, references, bias at code 63
* ============================================================================
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg
vcode code 0 {vdd}
vhalf half 0 {vdd}
xdac vdd 0 ibias code code code code code code half vtail vfold vcp vcn bias_dac

* ============================================================================
* Outputs that land on the integrating nodes
* ============================================================================
* the matched cell's folded output and one fast-cell leg of each polarity
* the matched cell keeps its own mirror line, apart from the fast cell's na
xota vdd 0 cm cm vtail vfold vcp vcn outm na_matched ota_core
xfast vdd 0 cm cm vtail vcp vcn pa pb na nb vdd 0 0 vdd 0 vdd ota_core_fast
xlegp vdd 0 outp pa nb vcp vcn ota_leg
xlegn vdd 0 outn pb na vcp vcn ota_leg
vom outm 0 {vcm}
vop outp 0 {vcm}
von outn 0 {vcm}

.control
* worst incremental conductance over vcm +- 0.15 V
let cm_low = level_cm - 0.15
let cm_high = level_cm + 0.15
dc vom $&cm_low $&cm_high 0.01
let gm_out = abs(deriv(i(vom)))
meas dc g_m max gm_out
set g_m = $&g_m
dc vop $&cm_low $&cm_high 0.01
let gp_out = abs(deriv(i(vop)))
meas dc g_p max gp_out
set g_p = $&g_p
dc von $&cm_low $&cm_high 0.01
let gn_out = abs(deriv(i(von)))
meas dc g_n max gn_out
let worst = max($g_m, max($g_p, g_n))
let rout = 1e-6 / worst
let rfold = 1e-6 / $g_m
set rout_core = $&rout
set rfold_core = $&rfold

* and over the replica range, printed beside it
dc vom $&level_rst $&level_thr 0.01
let gm_out = abs(deriv(i(vom)))
meas dc g_m max gm_out
set g_m = $&g_m
dc vop $&level_rst $&level_thr 0.01
let gp_out = abs(deriv(i(vop)))
meas dc g_p max gp_out
set g_p = $&g_p
dc von $&level_rst $&level_thr 0.01
let gn_out = abs(deriv(i(von)))
meas dc g_n max gn_out
let worst = max($g_m, max($g_p, g_n))
let rout = 1e-6 / worst
let rfold = 1e-6 / $g_m
set rout_replica = $&rout
set rfold_replica = $&rfold

echo "leg_rout_mohm = $rout_core"
echo "fold_rout_mohm = $rfold_core"
echo "leg_rout_replica_mohm = $rout_replica"
echo "fold_rout_replica_mohm = $rfold_replica"
.endc
.end
