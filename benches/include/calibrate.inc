* ----------------------------------------------------------------------------
* calibrate.inc    control steps of the calibration transient
* ----------------------------------------------------------------------------
* Used inside .control after `set tran_stop`: runs from the supply ramp
* through the whole search and reads the code from the pins.

tran 0.2n $tran_stop 0 1n
meas tran t_done when v(cal_done)=0.9 rise=1
let cal_time = (t_done - 1u) * 1e6
meas tran c5 find v(code5) at=4.45u
meas tran c4 find v(code4) at=4.45u
meas tran c3 find v(code3) at=4.45u
meas tran c2 find v(code2) at=4.45u
meas tran c1 find v(code1) at=4.45u
meas tran c0 find v(code0) at=4.45u
let code = 32*(c5 gt 0.9) + 16*(c4 gt 0.9) + 8*(c3 gt 0.9) + 4*(c2 gt 0.9) + 2*(c1 gt 0.9) + (c0 gt 0.9)
set code_found = $&code
echo "cal_time_us = $&cal_time"
echo "code = $&code"
