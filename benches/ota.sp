* ota testbench
* ----------------------------------------------------------------------------
* ota.sp    OTA gm and effective delay against code and Q
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc
.param half_on=0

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
* half_on=1 adds the half-LSB leg, as after calibration and in bypass
vc5 c5s 0 {vdd*b5}
vc4 c4s 0 {vdd*b4}
vc3 c3s 0 {vdd*b3}
vc2 c2s 0 {vdd*b2}
vc1 c1s 0 {vdd*b1}
vc0 c0s 0 {vdd*b0}
vhalf halfs 0 {vdd*half_on}
rc5 c5s c5 1k
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rhalf halfs half 1k
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac

* ============================================================================
* Q select lines
* ============================================================================
vsb sbs 0 {vdd*lsb}
vsbb sbbs 0 {vdd*(1-lsb)}
vsc scs 0 {vdd*lsc}
vscb scbs 0 {vdd*(1-lsc)}
vsd sds 0 {vdd*lsd}
vsdb sdbs 0 {vdd*(1-lsd)}
rsb sbs sb 1k
rsbb sbbs sbb 1k
rsc scs sc 1k
rscb scbs scb 1k
rsd sds sd 1k
rsdb sdbs sdb 1k

* ============================================================================
* Differential drives
* ============================================================================
* sig is the integrating node that drives the OTA in the core (v1 or v2) and
* ref its vcm input. One source per OTA; the control section turns on one at
* a time, so the shared bias lines carry no signal from the other two.
vd1 d1 0 dc 0 ac 0
e1s sig1s cm d1 0 0.5
e1r ref1s cm d1 0 -0.5
r1s sig1s sig1 100
r1r ref1s ref1 100
vd2 d2 0 dc 0 ac 0
e2s sig2s cm d2 0 0.5
e2r ref2s cm d2 0 -0.5
r2s sig2s sig2 100
r2r ref2s ref2 100
vd3 d3 0 dc 0 ac 0
e3s sig3s cm d3 0 0.5
e3r ref3s cm d3 0 -0.5
r3s sig3s sig3 100
r3r ref3s ref3 100
vhold hold 0 {vcm}

* ============================================================================
* Devices under test
* ============================================================================
* OTA1, OTA2 and OTA3 wired as in the core, each with every output it drives
* there. Each output is held at vcm through its own sense source, and the
* control section reads vs1_v2, vs2_v1 and vs3_v1, the paths that set the
* filter. Gate lines carry the core's estimated wire loads.
xota1 vdd 0 sig1 ref1 vtail vfold vcp vcn o1_v2 na_1 ota_core
vs1_v2 o1_v2 hold 0

xota2 vdd 0 sig2 ref2 vtail vcp vcn pa_2 pb_2 na_2 nb_2 sb sbb sc scb sd sdb ota_core_fast
xleg_o2_v1 vdd 0 o2_v1 pb_2 na_2 vcp vcn ota_leg
xleg_o2_bp vdd 0 o2_bp pa_2 nb_2 vcp vcn ota_leg
xleg_o2_hp vdd 0 o2_hp pb_2 na_2 vcp vcn ota_leg
xleg_o2_bs vdd 0 o2_bs pb_2 na_2 vcp vcn ota_leg
xleg_o2_ap1 vdd 0 o2_ap1 pb_2 na_2 vcp vcn ota_leg
xleg_o2_ap2 vdd 0 o2_ap2 pb_2 na_2 vcp vcn ota_leg
vs2_v1 o2_v1 hold 0
vs2_bp o2_bp hold 0
vs2_hp o2_hp hold 0
vs2_bs o2_bs hold 0
vs2_ap1 o2_ap1 hold 0
vs2_ap2 o2_ap2 hold 0

* OTA3 takes v2 at its inverting input, as in the core
xota3 vdd 0 ref3 sig3 vtail vfold vcp vcn o3_v1 na_3 ota_core
xota_lp vdd 0 sig3 ref3 vtail vfold vcp vcn o3_lp na_lp ota_core
xota_hp vdd 0 ref3 sig3 vtail vfold vcp vcn o3_hp na_hp ota_core
vs3_v1 o3_v1 hold 0
vs3_lp o3_lp hold 0
vs3_hp o3_hp hold 0

cw_na_1 na_1 0 3f
cw_pa_2 pa_2 0 3f
cw_pb_2 pb_2 0 3f
cw_na_2 na_2 0 3f
cw_nb_2 nb_2 0 3f
cw_na_3 na_3 0 3f
cw_na_lp na_lp 0 3f
cw_na_hp na_hp 0 3f

.control

* ============================================================================
* Sweep
* ============================================================================
* OTA1 and OTA3 do not see q_sel, so they run at the setting of 1 alone.
* Three points: 10 kHz for gm, 10 MHz for the phase.
foreach code 0 16 32 48 63
  foreach q 2 0 1 3
    alterparam code = $code
    alterparam q_set = $q
    reset
    if $q = 2
      set otas = ( 1 2 3 )
    else
      set otas = ( 2 )
    end
    foreach n $otas

      * sign of each filter path in the core: +gm v1 into v2, -k gm v1 and
      * -gm v2 into v1
      if $n = 1
        set sense = vs1_v2
        set polarity = 1
      end
      if $n = 2
        set sense = vs2_v1
        set polarity = -1
      end
      if $n = 3
        set sense = vs3_v1
        set polarity = -1
      end
      alter vd1 ac = 0
      alter vd2 ac = 0
      alter vd3 ac = 0
      alter vd$n ac = 1

      * a failed analysis leaves no plot, so no stale vector is read below
      destroy all
      ac lin 3 10k 10meg
      let lost = 1
      let lost = (length(frequency) ne 3) or (abs(frequency[2] - 10e6) gt 1)
      if lost
        echo "error: ota$n code $code q $q: no sweep ending at 10 MHz"
        quit 1
      end

      let h = $polarity * i($sense) / (v(sig$n) - v(ref$n))
      let gm = real(h[0]) * 1e6
      let tau = -ph(h[2]) / (2 * pi * frequency[2]) * 1e9

      * each flag stays set if its expression cannot be evaluated
      let dead = 1
      let dead = gm le 0
      let skewed = 1
      let skewed = abs(imag(h[0])) gt 0.01 * real(h[0])
      if dead
        echo "error: ota$n code $code q $q: no positive gm"
        quit 1
      end
      if skewed
        echo "error: ota$n code $code q $q: phase at 10 kHz is not near zero"
        quit 1
      end

      if $n = 2
        set name = "2_q{$q}_code$code"
      else
        set name = "{$n}_code$code"
      end
      echo "gm{$name}_us = $&gm"
      if $code > 0 and $code < 63
        echo "tau{$name}_ns = $&tau"
      end
    end
  end
end
.endc
.end
