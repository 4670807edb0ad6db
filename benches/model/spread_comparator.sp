* model comparator spread deck
* ----------------------------------------------------------------------------
* spread_comparator.sp    offset spread of the comparator under mismatch
* ----------------------------------------------------------------------------
* Typed out by model/gen_spread.py; edit the generator, not this file.
.option num_threads=1
.include benches/include/conditions.inc
.param period=20n lead=5n span=6m nramp=120
.param vstep={2*span/nramp} tramp={lead + 5*period} tend={tramp + nramp*period}
.csparam period={period}
.csparam span={span}
.csparam vstep={vstep}
.csparam tramp={tramp}
.csparam tend={tend}
.csparam vhalf={vdd/2}

* ============================================================================
* Comparators on one slow ramp
* ============================================================================
vdd vdd 0 {vdd}
bcbias 0 vbn i = 5u*(temper + 273.15)/300.15
rcbias vbn 0 10meg
xcbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclock clkin 0 pulse({vdd} 0 {lead} 200p 200p {period/2 - 200p} {period})
xclock clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* breakpoints a quarter period ahead of the strobes, as in the comparator bench
vramp rampsrc 0 pwl(0 {vthr - span - vstep/4} {tramp - period/4} {vthr - span - vstep/4}
+ {tend - period/4} {vthr + span - vstep/4})
rramp rampsrc ramp 100
cramp ramp 0 1p
vthrsrc thrsrc 0 {vthr}
rthr thrsrc thr 100
cthr thr 0 1p
vrstsrc rstsrc 0 {vrst}
rrst rstsrc rst 100
crst rst 0 1p
xcmp0 vdd 0 clk ramp thr rst rst vbn vdd 0 cout0 coutb0 comparator
xcmp1 vdd 0 clk ramp thr rst rst vbn vdd 0 cout1 coutb1 comparator
xcmp2 vdd 0 clk ramp thr rst rst vbn vdd 0 cout2 coutb2 comparator
xcmp3 vdd 0 clk ramp thr rst rst vbn vdd 0 cout3 coutb3 comparator
xcmp4 vdd 0 clk ramp thr rst rst vbn vdd 0 cout4 coutb4 comparator
xcmp5 vdd 0 clk ramp thr rst rst vbn vdd 0 cout5 coutb5 comparator
xcmp6 vdd 0 clk ramp thr rst rst vbn vdd 0 cout6 coutb6 comparator
xcmp7 vdd 0 clk ramp thr rst rst vbn vdd 0 cout7 coutb7 comparator
xcmp8 vdd 0 clk ramp thr rst rst vbn vdd 0 cout8 coutb8 comparator
xcmp9 vdd 0 clk ramp thr rst rst vbn vdd 0 cout9 coutb9 comparator
xcmp10 vdd 0 clk ramp thr rst rst vbn vdd 0 cout10 coutb10 comparator
xcmp11 vdd 0 clk ramp thr rst rst vbn vdd 0 cout11 coutb11 comparator

.control

* comparator trips on the ramp
tran 100p $&tend
let flip0 = 1
meas tran flip0 when v(cout0)=$&vhalf rise=1 td=$&tramp
if flip0 > tend - period/2
  echo "error: comparator 0 did not trip"
  quit 1
end
let trip0 = (-span + floor((flip0 - tramp)/period)*vstep)*1e3
echo "comparator_offset0_mv = $&trip0"
let flip1 = 1
meas tran flip1 when v(cout1)=$&vhalf rise=1 td=$&tramp
if flip1 > tend - period/2
  echo "error: comparator 1 did not trip"
  quit 1
end
let trip1 = (-span + floor((flip1 - tramp)/period)*vstep)*1e3
echo "comparator_offset1_mv = $&trip1"
let flip2 = 1
meas tran flip2 when v(cout2)=$&vhalf rise=1 td=$&tramp
if flip2 > tend - period/2
  echo "error: comparator 2 did not trip"
  quit 1
end
let trip2 = (-span + floor((flip2 - tramp)/period)*vstep)*1e3
echo "comparator_offset2_mv = $&trip2"
let flip3 = 1
meas tran flip3 when v(cout3)=$&vhalf rise=1 td=$&tramp
if flip3 > tend - period/2
  echo "error: comparator 3 did not trip"
  quit 1
end
let trip3 = (-span + floor((flip3 - tramp)/period)*vstep)*1e3
echo "comparator_offset3_mv = $&trip3"
let flip4 = 1
meas tran flip4 when v(cout4)=$&vhalf rise=1 td=$&tramp
if flip4 > tend - period/2
  echo "error: comparator 4 did not trip"
  quit 1
end
let trip4 = (-span + floor((flip4 - tramp)/period)*vstep)*1e3
echo "comparator_offset4_mv = $&trip4"
let flip5 = 1
meas tran flip5 when v(cout5)=$&vhalf rise=1 td=$&tramp
if flip5 > tend - period/2
  echo "error: comparator 5 did not trip"
  quit 1
end
let trip5 = (-span + floor((flip5 - tramp)/period)*vstep)*1e3
echo "comparator_offset5_mv = $&trip5"
let flip6 = 1
meas tran flip6 when v(cout6)=$&vhalf rise=1 td=$&tramp
if flip6 > tend - period/2
  echo "error: comparator 6 did not trip"
  quit 1
end
let trip6 = (-span + floor((flip6 - tramp)/period)*vstep)*1e3
echo "comparator_offset6_mv = $&trip6"
let flip7 = 1
meas tran flip7 when v(cout7)=$&vhalf rise=1 td=$&tramp
if flip7 > tend - period/2
  echo "error: comparator 7 did not trip"
  quit 1
end
let trip7 = (-span + floor((flip7 - tramp)/period)*vstep)*1e3
echo "comparator_offset7_mv = $&trip7"
let flip8 = 1
meas tran flip8 when v(cout8)=$&vhalf rise=1 td=$&tramp
if flip8 > tend - period/2
  echo "error: comparator 8 did not trip"
  quit 1
end
let trip8 = (-span + floor((flip8 - tramp)/period)*vstep)*1e3
echo "comparator_offset8_mv = $&trip8"
let flip9 = 1
meas tran flip9 when v(cout9)=$&vhalf rise=1 td=$&tramp
if flip9 > tend - period/2
  echo "error: comparator 9 did not trip"
  quit 1
end
let trip9 = (-span + floor((flip9 - tramp)/period)*vstep)*1e3
echo "comparator_offset9_mv = $&trip9"
let flip10 = 1
meas tran flip10 when v(cout10)=$&vhalf rise=1 td=$&tramp
if flip10 > tend - period/2
  echo "error: comparator 10 did not trip"
  quit 1
end
let trip10 = (-span + floor((flip10 - tramp)/period)*vstep)*1e3
echo "comparator_offset10_mv = $&trip10"
let flip11 = 1
meas tran flip11 when v(cout11)=$&vhalf rise=1 td=$&tramp
if flip11 > tend - period/2
  echo "error: comparator 11 did not trip"
  quit 1
end
let trip11 = (-span + floor((flip11 - tramp)/period)*vstep)*1e3
echo "comparator_offset11_mv = $&trip11"
.endc
.end
