* replica testbench
* ----------------------------------------------------------------------------
* replica.sp    replica reading against the core's f0, one run
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/replica_bench.inc

.control
save v(xcore.cr) v(xcore.cr2)
.include benches/include/replica_search.inc

set search_swing = $&swing

* core at the same code
ac dec 40 1meg 100meg
wrdata ac_replica.dat i(vsense_lp) i(vsense_bp) i(vsense_hp) i(vsense_bs) i(vsense_ap) i(vsense_in)

* The copies change capacitors at the swap while their outputs still lag. A
* one-clock dump to vcm at the swap, with the second half a clock later,
* gives the ramps without that lag.
alterparam dump_at = 360n
reset
tran 0.2n 540n 0 1n
meas tran dcr find v(xcore.cr) at=540n
meas tran dcr2 find v(xcore.cr2) at=540n
let lag_pct = (((dcr - level_rst) + (level_thr - dcr2)) / $search_swing - 1) * 100
echo "swap_lag_pct = $&lag_pct"
alterparam dump_at = 2u

* zero input: what is left is the copies' static imbalance and offsets
alterparam dv_cal = 0
reset
tran 0.2n 520n 0 1n
meas tran zcr find v(xcore.cr) at=520n
meas tran zcr2 find v(xcore.cr2) at=520n
let offset_mv = ((zcr - level_rst) + (level_thr - zcr2)) * 1000
echo "replica_offset_mv = $&offset_mv"
.endc
.end
