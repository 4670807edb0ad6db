* model ramps deck
* ----------------------------------------------------------------------------
* ramps.sp    replica's end levels at fifteen trial codes
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/replica_bench.inc

.control
save v(xcore.cr) v(xcore.cr2)

* join opens at the end of the window, as in the decide clock, and the
* capacitors hold their levels from then on
alterparam dump_at = 520n

foreach trial 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60
  alterparam code = $trial
  reset
  tran 0.2n 524n 0 1n
  meas tran rise find v(xcore.cr) at=524n
  meas tran fall find v(xcore.cr2) at=524n
  let rise_mv = (rise - level_thr) * 1000
  let fall_mv = (level_rst - fall) * 1000
  echo "rise_code{$trial}_mv = $&rise_mv"
  echo "fall_code{$trial}_mv = $&fall_mv"
end
echo "ramps_done = 1"
.endc
