* model gm spread deck
* ----------------------------------------------------------------------------
* spread_gm.sp    gm spread of the matched and fast cells under mismatch
* ----------------------------------------------------------------------------
* Typed out by model/gen_spread.py; edit the generator, not this file.
.option num_threads=1
.include benches/include/conditions.inc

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
* Code 32, Q setting 1
* ============================================================================
vhi hisrc 0 {vdd}
rhi hisrc hi 1k
rlo lo 0 1k
xdac vdd 0 ibias hi lo lo lo lo lo lo vtail vfold vcp vcn bias_dac

* ============================================================================
* Matched and fast cells, one mismatch draw each
* ============================================================================
* the calibration input straight (sign 1) or reversed (sign -1); matched
* copies held at mid-ramp, fast legs at vcm
vsign sign 0 1
einp inps cm sign 0 {dv_cal/2}
einn inns cm sign 0 {-dv_cal/2}
rinp inps inp 100
rinn inns inn 100
vhold hold 0 {vmid}
vhold_fast hold_fast 0 {vcm}
xcore0 vdd 0 inp inn vtail vfold vcp vcn out0 na0 ota_core
vout0 out0 hold 0
xcore1 vdd 0 inp inn vtail vfold vcp vcn out1 na1 ota_core
vout1 out1 hold 0
xcore2 vdd 0 inp inn vtail vfold vcp vcn out2 na2 ota_core
vout2 out2 hold 0
xcore3 vdd 0 inp inn vtail vfold vcp vcn out3 na3 ota_core
vout3 out3 hold 0
xcore4 vdd 0 inp inn vtail vfold vcp vcn out4 na4 ota_core
vout4 out4 hold 0
xcore5 vdd 0 inp inn vtail vfold vcp vcn out5 na5 ota_core
vout5 out5 hold 0
xcore6 vdd 0 inp inn vtail vfold vcp vcn out6 na6 ota_core
vout6 out6 hold 0
xcore7 vdd 0 inp inn vtail vfold vcp vcn out7 na7 ota_core
vout7 out7 hold 0
xcore8 vdd 0 inp inn vtail vfold vcp vcn out8 na8 ota_core
vout8 out8 hold 0
xcore9 vdd 0 inp inn vtail vfold vcp vcn out9 na9 ota_core
vout9 out9 hold 0
xcore10 vdd 0 inp inn vtail vfold vcp vcn out10 na10 ota_core
vout10 out10 hold 0
xcore11 vdd 0 inp inn vtail vfold vcp vcn out11 na11 ota_core
vout11 out11 hold 0
xcore12 vdd 0 inp inn vtail vfold vcp vcn out12 na12 ota_core
vout12 out12 hold 0
xcore13 vdd 0 inp inn vtail vfold vcp vcn out13 na13 ota_core
vout13 out13 hold 0
xcore14 vdd 0 inp inn vtail vfold vcp vcn out14 na14 ota_core
vout14 out14 hold 0
xcore15 vdd 0 inp inn vtail vfold vcp vcn out15 na15 ota_core
vout15 out15 hold 0
xfast0 vdd 0 inp inn vtail vcp vcn pa0 pb0 fa0 nb0 hi lo lo hi lo hi ota_core_fast
xleg0 vdd 0 fout0 pb0 fa0 vcp vcn ota_leg
vfout0 fout0 hold_fast 0
xfast1 vdd 0 inp inn vtail vcp vcn pa1 pb1 fa1 nb1 hi lo lo hi lo hi ota_core_fast
xleg1 vdd 0 fout1 pb1 fa1 vcp vcn ota_leg
vfout1 fout1 hold_fast 0
xfast2 vdd 0 inp inn vtail vcp vcn pa2 pb2 fa2 nb2 hi lo lo hi lo hi ota_core_fast
xleg2 vdd 0 fout2 pb2 fa2 vcp vcn ota_leg
vfout2 fout2 hold_fast 0
xfast3 vdd 0 inp inn vtail vcp vcn pa3 pb3 fa3 nb3 hi lo lo hi lo hi ota_core_fast
xleg3 vdd 0 fout3 pb3 fa3 vcp vcn ota_leg
vfout3 fout3 hold_fast 0
xfast4 vdd 0 inp inn vtail vcp vcn pa4 pb4 fa4 nb4 hi lo lo hi lo hi ota_core_fast
xleg4 vdd 0 fout4 pb4 fa4 vcp vcn ota_leg
vfout4 fout4 hold_fast 0
xfast5 vdd 0 inp inn vtail vcp vcn pa5 pb5 fa5 nb5 hi lo lo hi lo hi ota_core_fast
xleg5 vdd 0 fout5 pb5 fa5 vcp vcn ota_leg
vfout5 fout5 hold_fast 0
xfast6 vdd 0 inp inn vtail vcp vcn pa6 pb6 fa6 nb6 hi lo lo hi lo hi ota_core_fast
xleg6 vdd 0 fout6 pb6 fa6 vcp vcn ota_leg
vfout6 fout6 hold_fast 0
xfast7 vdd 0 inp inn vtail vcp vcn pa7 pb7 fa7 nb7 hi lo lo hi lo hi ota_core_fast
xleg7 vdd 0 fout7 pb7 fa7 vcp vcn ota_leg
vfout7 fout7 hold_fast 0

.control

* current swing of every cell for +-dv
dc vsign -1 1 2
let swing0 = (i(vout0)[1] - i(vout0)[0])*1e6
echo "matched_swing0_ua = $&swing0"
let swing1 = (i(vout1)[1] - i(vout1)[0])*1e6
echo "matched_swing1_ua = $&swing1"
let swing2 = (i(vout2)[1] - i(vout2)[0])*1e6
echo "matched_swing2_ua = $&swing2"
let swing3 = (i(vout3)[1] - i(vout3)[0])*1e6
echo "matched_swing3_ua = $&swing3"
let swing4 = (i(vout4)[1] - i(vout4)[0])*1e6
echo "matched_swing4_ua = $&swing4"
let swing5 = (i(vout5)[1] - i(vout5)[0])*1e6
echo "matched_swing5_ua = $&swing5"
let swing6 = (i(vout6)[1] - i(vout6)[0])*1e6
echo "matched_swing6_ua = $&swing6"
let swing7 = (i(vout7)[1] - i(vout7)[0])*1e6
echo "matched_swing7_ua = $&swing7"
let swing8 = (i(vout8)[1] - i(vout8)[0])*1e6
echo "matched_swing8_ua = $&swing8"
let swing9 = (i(vout9)[1] - i(vout9)[0])*1e6
echo "matched_swing9_ua = $&swing9"
let swing10 = (i(vout10)[1] - i(vout10)[0])*1e6
echo "matched_swing10_ua = $&swing10"
let swing11 = (i(vout11)[1] - i(vout11)[0])*1e6
echo "matched_swing11_ua = $&swing11"
let swing12 = (i(vout12)[1] - i(vout12)[0])*1e6
echo "matched_swing12_ua = $&swing12"
let swing13 = (i(vout13)[1] - i(vout13)[0])*1e6
echo "matched_swing13_ua = $&swing13"
let swing14 = (i(vout14)[1] - i(vout14)[0])*1e6
echo "matched_swing14_ua = $&swing14"
let swing15 = (i(vout15)[1] - i(vout15)[0])*1e6
echo "matched_swing15_ua = $&swing15"
let fswing0 = (i(vfout0)[1] - i(vfout0)[0])*1e6
echo "fast_swing0_ua = $&fswing0"
let fswing1 = (i(vfout1)[1] - i(vfout1)[0])*1e6
echo "fast_swing1_ua = $&fswing1"
let fswing2 = (i(vfout2)[1] - i(vfout2)[0])*1e6
echo "fast_swing2_ua = $&fswing2"
let fswing3 = (i(vfout3)[1] - i(vfout3)[0])*1e6
echo "fast_swing3_ua = $&fswing3"
let fswing4 = (i(vfout4)[1] - i(vfout4)[0])*1e6
echo "fast_swing4_ua = $&fswing4"
let fswing5 = (i(vfout5)[1] - i(vfout5)[0])*1e6
echo "fast_swing5_ua = $&fswing5"
let fswing6 = (i(vfout6)[1] - i(vfout6)[0])*1e6
echo "fast_swing6_ua = $&fswing6"
let fswing7 = (i(vfout7)[1] - i(vfout7)[0])*1e6
echo "fast_swing7_ua = $&fswing7"
.endc
.end
