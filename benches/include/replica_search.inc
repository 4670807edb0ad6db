* ----------------------------------------------------------------------------
* replica_search.inc    trial search of the replica, and its reading
* ----------------------------------------------------------------------------
* Used inside .control after the vectors are saved.

* search as cal_ctrl does it: a bit is kept while the replica reads low
let trial = 0
let weight = 32
repeat 6
  let code_try = trial + weight
  alterparam code = $&code_try
  reset
  tran 0.2n 520n 0 1n
  meas tran vcr find v(xcore.cr) at=520n
  meas tran vcr2 find v(xcore.cr2) at=520n
  let decision = (vcr - level_thr) + (level_rst - vcr2)
  if decision < 0
    let trial = code_try
  end
  let weight = weight / 2
end

* reading at the code reached
alterparam code = $&trial
reset
tran 0.2n 520n 0 1n
meas tran vcr find v(xcore.cr) at=520n
meas tran vcr2 find v(xcore.cr2) at=520n
* each ramp should cover vthr - vrst at 10 MHz
let swing = (vcr - level_rst) + (level_thr - vcr2)
let replica_f0 = 10 * swing / (2 * (level_thr - level_rst))
echo "code = $&trial"
echo "replica_swing_v = $&swing"
echo "replica_f0_mhz = $&replica_f0"
print replica_f0 > replica_reading.txt
