* stability testbench
* ----------------------------------------------------------------------------
* stability.sp    loop gain of the follower and damping loops
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc

* ============================================================================
* Supply, references, bias at code 63
* ============================================================================
* code 63 gives the most gm, so the highest crossover of both loops
vdd vdd 0 {vdd}
vcm_src cm_src 0 {vcm}
rcm cm_src cm 100
ccm cm 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg
vcode code 0 {vdd}
vhalf half 0 {vdd}
xdac vdd 0 ibias code code code code code code half vtail vfold vcp vcn bias_dac

* ============================================================================
* Follower loop, opened at the OTA_in gate
* ============================================================================
* the break passes dc through 1 kH and ac through 1 F; the node keeps the bench
* source, the follower's own feedback leg and its four copy legs
xin vdd 0 cm gate_in vtail vcp vcn pa_in pb_in na_in nb_in vdd 0 0 vdd 0 vdd ota_core_fast
xfb vdd 0 node_in pa_in nb_in vcp vcn ota_leg
xc1 vdd 0 cm pb_in na_in vcp vcn ota_leg
xc2 vdd 0 cm pb_in na_in vcp vcn ota_leg
xc3 vdd 0 cm pb_in na_in vcp vcn ota_leg
xc4 vdd 0 cm pb_in na_in vcp vcn ota_leg
rsrc node_in cm 1meg
csrc node_in 0 0.2p
xcin node_in 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
lbreak_in node_in gate_in 1k
cbreak_in gate_in test_in 1
vtest_in test_in 0 dc 0 ac 1

* ============================================================================
* Damping loop, opened at the OTA2 gate
* ============================================================================
* v1 keeps C1 with its Rz, the OTA_in and OTA2 legs that land on it, OTA3's
* folded output and OTA1's input; OTA2's other legs go to cm
xd2 vdd 0 gate_d cm vtail vcp vcn pa_2 pb_2 na_2 nb_2 vdd 0 0 vdd 0 vdd ota_core_fast
xdleg vdd 0 v1 pb_2 na_2 vcp vcn ota_leg
xdb1 vdd 0 cm pa_2 nb_2 vcp vcn ota_leg
xdb2 vdd 0 cm pb_2 na_2 vcp vcn ota_leg
xdb3 vdd 0 cm pb_2 na_2 vcp vcn ota_leg
xdb4 vdd 0 cm pb_2 na_2 vcp vcn ota_leg
xdb5 vdd 0 cm pb_2 na_2 vcp vcn ota_leg
xo1 vdd 0 v1 cm vtail vfold vcp vcn v2h na_1 ota_core
vv2h v2h 0 {vcm}
xo3 vdd 0 cm cm vtail vfold vcp vcn v1 na_3 ota_core
xi0 vdd 0 cm cm vtail vcp vcn pa_0 pb_0 na_0 nb_0 vdd 0 0 vdd 0 vdd ota_core_fast
xl0 vdd 0 v1 pb_0 na_0 vcp vcn ota_leg
xrz v1 ctop 0 sky130_fd_pr__res_high_po w=2 l=2.5
* C1 as one MIM of the same area as its 23 units
xcap ctop 0 sky130_fd_pr__cap_mim_m3_1 w=30.3 l=30.3
* dc level of v1 held by a weak path, open at the loop's frequencies
rhold v1 cm 100meg
lbreak_d v1 gate_d 1k
cbreak_d gate_d test_d 1
vtest_d test_d 0 dc 0 ac 1

.control
ac dec 50 10k 10g
let loop_in = -v(node_in) / v(gate_in)
let loop_d = -v(v1) / v(gate_d)
meas ac fc_in when vdb(loop_in)=0 fall=1
meas ac ph_in find vp(loop_in) at=fc_in
meas ac fc_d when vdb(loop_d)=0 fall=1
meas ac ph_d find vp(loop_d) at=fc_d
let pm_in = 180 + ph_in * 180 / pi
let pm_d = 180 + ph_d * 180 / pi
let pm_in = pm_in - 360 * (pm_in gt 180)
let pm_d = pm_d - 360 * (pm_d gt 180)
let pm = pm_in * (pm_in lt pm_d) + pm_d * (pm_d le pm_in)
let fcin = fc_in / 1e6
let fcd = fc_d / 1e6
echo "follower_fc_mhz = $&fcin"
echo "follower_pm_deg = $&pm_in"
echo "damping_fc_mhz = $&fcd"
echo "damping_pm_deg = $&pm_d"
echo "pm_deg = $&pm"
.endc
.end
