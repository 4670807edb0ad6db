comparator offset and pair weights
* ----------------------------------------------------------------------------
* comp.sp    comparator offset and pair weight testbench
* ----------------------------------------------------------------------------

.option num_threads=1
.include benches/include/conditions.inc

* ============================================================================
* Ramp plan
* ============================================================================
* pair 1 ramps across +-span in nramp strobes, first with pair 2 balanced and
* then with pair 2 at +vweight
.param period  = 20n
.param lead    = 5n
.param span    = 8m
.param nramp   = 320
.param vstep   = {2*span/nramp}
.param vweight = 5m
.param nsettle = 5
.param ngap    = 10
.param tramp_a = {lead + nsettle*period}
.param tend_a  = {tramp_a + nramp*period}
.param tramp_b = {tend_a + ngap*period}
.param tend_b  = {tramp_b + nramp*period}
.param tstop   = {tend_b + period}
.param tlag    = {period/4}
.param vlag    = {vstep/4}

.csparam vhalf   = {vdd/2}
.csparam period  = {period}
.csparam span    = {span}
.csparam vstep   = {vstep}
.csparam vweight = {vweight}
.csparam tramp_a = {tramp_a}
.csparam tend_a  = {tend_a}
.csparam tramp_b = {tramp_b}
.csparam tend_b  = {tend_b}
.csparam tstop   = {tstop}

* ============================================================================
* Supplies and bias
* ============================================================================
vsup  vdd  0 {vdd}
vcomp vddc 0 {vdd}

* PTAT master bias, 5 uA at 27 C
bbias 0 vbn i = 5u*(temper + 273.15)/300.15
rbias vbn 0 10meg
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Strobe
* ============================================================================
* The kit inverter turns the falling source edge at lead + k*period into
* the rising strobe edge. signoff supplies the kit cell.
vclock clkin 0 pulse({vdd} 0 {lead} 200p 200p {period/2 - 200p} {period})
xclock clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* ============================================================================
* Inputs
* ============================================================================
* Breakpoints sit a quarter period ahead of the strobe edges, because a
* breakpoint on a clock edge stops the transient with a timestep too small.
* The ramp then reaches -span + k*vstep exactly at strobe k.
vinp1 inp1s 0 pwl(0 {vthr - span - vlag}
+ {tramp_a - tlag} {vthr - span - vlag}
+ {tend_a - tlag}  {vthr + span - vlag}
+ {tend_a + 3*tlag} {vthr - span - vweight - vlag}
+ {tramp_b - tlag} {vthr - span - vweight - vlag}
+ {tend_b - tlag}  {vthr + span - vweight - vlag})
vinn1 inn1s 0 {vthr}
vinp2 inp2s 0 pwl(0 {vrst} {tend_a + 3*tlag} {vrst}
+ {tend_a + 3*tlag + 1n} {vrst + vweight/2})
vinn2 inn2s 0 pwl(0 {vrst} {tend_a + 3*tlag} {vrst}
+ {tend_a + 3*tlag + 1n} {vrst - vweight/2})

rinp1 inp1s inp1 100
rinn1 inn1s inn1 100
rinp2 inp2s inp2 100
rinn2 inn2s inn2 100
cinp1 inp1  0    1p
cinn1 inn1  0    1p
cinp2 inp2  0    1p
cinn2 inn2  0    1p

* ============================================================================
* Comparator
* ============================================================================
xdut vddc 0 clk inp1 inn1 inp2 inn2 vbn vddc 0 out outb comparator

.control
save v(clk) v(out) i(vcomp) v(inp1) v(inn1) v(inp1s) v(inn1s) v(xdut.sb)
tran 100p $&tstop

* failing defaults, kept by any measure that finds nothing
let fail     = 0
let low_a    = 2*vhalf
let low_b    = 2*vhalf
let flip_a   = 1
let flip_b   = 1
let edge_a   = 1

* ramp A
let tlook = tramp_a + period/2
meas tran low_a find v(out) at=$&tlook
meas tran flip_a when v(out)=$&vhalf rise=1 td=$&tramp_a
if low_a > vhalf
  let fail = 1
end
if flip_a > tend_a + period/2
  let fail = 1
end
let trip_a = -span + floor((flip_a - tramp_a)/period)*vstep

* ramp B
let tlook = tramp_b + period/2
meas tran low_b find v(out) at=$&tlook
meas tran flip_b when v(out)=$&vhalf rise=1 td=$&tramp_b
if low_b > vhalf
  let fail = 1
end
if flip_b > tend_b + period/2
  let fail = 1
end
let trip_b = -span - vweight + floor((flip_b - tramp_b)/period)*vstep

if fail > 0
  echo "offset_mv = no_flip"
  echo "weight_ratio = no_flip"
  quit 1
end

* deciding strobe of ramp A
let tfrom = flip_a - period/2
meas tran edge_a when v(clk)=$&vhalf rise=1 td=$&tfrom
if edge_a > flip_a
  echo "delay_ns = no_edge"
  quit 1
end
meas tran vds_tail find v(xdut.sb) at=$&flip_a

let tidle0 = edge_a - 3n
let tidle1 = edge_a - 0.5n
let tcycle = tidle1 + period
meas tran idle_i avg i(vcomp) from=$&tidle0 to=$&tidle1
meas tran cycle_i avg i(vcomp) from=$&tidle1 to=$&tcycle

let kick = abs(v(inp1) - v(inp1s))
let kick_diff = abs(v(inp1) - v(inn1) - v(inp1s) + v(inn1s))
meas tran kick_peak max kick from=$&tidle1 to=$&tcycle
meas tran kick_diff_peak max kick_diff from=$&tidle1 to=$&tcycle

* figures
let offset_mv    = trip_a*1e3
let weight_ratio = (trip_a - trip_b)/vweight
let delay_ns     = (flip_a - edge_a)*1e9
let tail_vds_mv  = vds_tail*1e3
let idle_ua      = -idle_i*1e6
let strobe_ua    = -cycle_i*1e6
let kick_mv      = kick_peak*1e3
let kick_diff_mv = kick_diff_peak*1e3
echo "offset_mv = $&offset_mv"
echo "weight_ratio = $&weight_ratio"
echo "delay_ns = $&delay_ns"
echo "tail_vds_mv = $&tail_vds_mv"
echo "idle_ua = $&idle_ua"
echo "strobe_ua = $&strobe_ua"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc

.end
