* model pair deck
* ----------------------------------------------------------------------------
* pair.sp    replica copy current against output level and code
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc
.param sign=1

* ============================================================================
* Supply, common mode, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm 100
ccm cm 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Trial code, half-LSB leg off
* ============================================================================
vc5 c5s 0 {vdd*b5}
vc4 c4s 0 {vdd*b4}
vc3 c3s 0 {vdd*b3}
vc2 c2s 0 {vdd*b2}
vc1 c1s 0 {vdd*b1}
vc0 c0s 0 {vdd*b0}
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rhalf half 0 1k
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac

* ============================================================================
* Replica OTA
* ============================================================================
* the calibration input, straight (sign 1) or reversed (sign -1), through
* the bench's 100 ohm; the copy's output is held by the swept source
einp inps cm sign 0 {dv_cal/2}
einn inns cm sign 0 {-dv_cal/2}
vsign sign 0 {sign}
rinp inps inp 100
rinn inns inn 100
xrep vdd 0 inp inn vtail vfold vcp vcn out na ota_core
cw_na na 0 3f
vout out 0 {vmid}

.control
foreach code 0 16 32 48 63
  foreach sign 1 -1
    alterparam code = $code
    alterparam sign = $sign
    reset
    destroy all
    dc vout 0 1.7 0.025
    let lost = 1
    let lost = length(i(vout)) ne 69
    if lost
      echo "error: pair code $code sign $sign: no sweep"
      quit 1
    end
    if $sign = 1
      wrdata pair_{$code}_up.dat i(vout)
    else
      wrdata pair_{$code}_down.dat i(vout)
    end
  end
end
echo "pair_done = 1"
.endc
.end
