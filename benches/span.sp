* span testbench
* ----------------------------------------------------------------------------
* span.sp    OTA gm at DAC codes 0, 32 and 63
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc

* ============================================================================
* Supply, references, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm 100
ccm cm 0 10p
* PTAT master bias, 10 uA at 27 C, 10 Mohm source resistance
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
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac

* ============================================================================
* Device under test
* ============================================================================
vd dp 0 0
ep inp cm dp 0 0.5
en inn cm dp 0 -0.5
xota vdd 0 inp inn vtail vfold vcp vcn out na ota_core
* output held at the top of the replica range, where the fold cascode has
* least room
vout out 0 {vthr}

.control
foreach code 0 32 63
  alterparam code = $code
  reset
  op
  let margin = v(xota.tail) - @m.xota.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
  set margin_$code = $&margin
  echo "code $code tail_margin $&margin vtail $&v(vtail) vfold $&v(vfold) vcp $&v(vcp) vcn $&v(vcn) na $&v(na)"
  dc vd -0.01 0.01 0.001
  let gout = deriv(i(vout))
  meas dc gm find gout at=0
  set gm_$code = $&gm
  echo "code $code gm $&gm"
end
let low = $gm_0 / $gm_32
let high = $gm_63 / $gm_32
let gm32 = $gm_32 * 1e6
echo "gm_low_ratio = $&low"
echo "gm_high_ratio = $&high"
echo "gm_code32_us = $&gm32"
echo "tail_margin_code0_v = $margin_0"
echo "tail_margin_code32_v = $margin_32"
echo "tail_margin_code63_v = $margin_63"
.endc
.end
