* replica testbench
* ----------------------------------------------------------------------------
* replica.sp    replica swing at one code and at zero input
* ----------------------------------------------------------------------------
.option num_threads=1
.param code=36 dv=29.8m
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* ============================================================================
* Supply, references, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm cmsrc 0 1.0
rcm cmsrc cm 100
ccm cm 0 10p
vrst rstsrc 0 0.7
rrst rstsrc vrst 100
crst vrst 0 10p
vthr thrsrc 0 1.3
rthr thrsrc vthr 100
cthr vthr 0 10p
vcalp calpsrc 0 {1.0+dv/2}
rcalp calpsrc vcalp 100
ccalp vcalp 0 10p
vcaln calnsrc 0 {1.0-dv/2}
rcaln calnsrc vcaln 100
ccaln vcaln 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Code and bias
* ============================================================================
vc5 c5 0 {vdd*b5}
vc4 c4 0 {vdd*b4}
vc3 c3 0 {vdd*b3}
vc2 c2 0 {vdd*b2}
vc1 c1 0 {vdd*b1}
vc0 c0 0 {vdd*b0}
vhalf half 0 0
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vcp vcn bias_dac

* ============================================================================
* Trial sequence, 20 ns clock
* ============================================================================
ven en 0 {vdd}
venb en_b 0 0
vrs rst 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vrsb rst_b 0 pwl(0 0 200n 0 200.2n {vdd})
vjn join 0 pwl(0 0 180n 0 180.2n {vdd})
vjnb join_b 0 pwl(0 {vdd} 180n {vdd} 180.2n 0)
vsw swap 0 pwl(0 0 360n 0 360.2n {vdd})
vswb swap_b 0 pwl(0 {vdd} 360n {vdd} 360.2n 0)

vsmp sample 0 0
vsmpb sample_b 0 {vdd}
xrep vdd 0 vcalp vcaln vrst vthr cm vtail vcp vcn en en_b rst rst_b join join_b swap swap_b
+ sample sample_b cr_s cr2_s replica

.control
tran 0.1n 520n
meas tran vcr find v(xrep.cr) at=520n
meas tran vcr2 find v(xrep.cr2) at=520n
let swing = (vcr - 0.7) + (1.3 - vcr2)
let decision_mv = ((vcr - 1.3) + (0.7 - vcr2)) * 1000
let f_replica = 10 * swing / 1.2
echo "replica_swing_v = $&swing"
echo "replica_decision_mv = $&decision_mv"
echo "replica_f0_mhz = $&f_replica"

* zero input: what is left is the copies' static imbalance and offsets
alterparam dv = 0
reset
tran 0.1n 520n
meas tran zcr find v(xrep.cr) at=520n
meas tran zcr2 find v(xrep.cr2) at=520n
let offset_mv = ((zcr - 0.7) + (1.3 - zcr2)) * 1000
echo "replica_offset_mv = $&offset_mv"
.endc
.end
