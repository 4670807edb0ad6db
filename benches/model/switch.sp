* model switch deck
* ----------------------------------------------------------------------------
* switch.sp    on-resistance of the replica's switches against level
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc
.param test_current=4u
.csparam test_current={test_current}

* ============================================================================
* Supply and start levels
* ============================================================================
vdd vdd 0 {vdd}
vrst rstsrc 0 {vrst}
rrst rstsrc vrst 100
crst vrst 0 10p
vthr thrsrc 0 {vthr}
rthr thrsrc vthr 100
cthr vthr 0 10p

* ============================================================================
* Reset switches at the start levels
* ============================================================================
* each carries a copy's current into its reference pin, as in the clock
* where reset and join overlap
von on 0 {vdd}
vonb onb 0 0
xrst1 rise vrst on onb vdd 0 tgate
xrst2 fall vthr on onb vdd 0 tgate
irise 0 rise {test_current}
ifall fall 0 {test_current}

* ============================================================================
* Copy path, join and steering switches in series
* ============================================================================
vlevel level 0 {vmid}
xjoin copy steer on onb vdd 0 tgate
xsteer steer level on onb vdd 0 tgate
icopy 0 copy {test_current}

.control
op
let rise = (v(rise) - v(rstsrc)) / test_current
let fall = (v(thrsrc) - v(fall)) / test_current
echo "reset_rise_ohm = $&rise"
echo "reset_fall_ohm = $&fall"
dc vlevel 0.3 1.5 0.025
let lost = 1
let lost = length(v(copy)) ne 49
if lost
  echo "error: switch deck: no sweep"
  quit 1
end
let path = (v(copy) - v(level)) / test_current
wrdata switch_path.dat path
echo "switch_done = 1"
.endc
