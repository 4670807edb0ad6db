* ----------------------------------------------------------------------------
* calibrate.inc    control steps of the calibration transient
* ----------------------------------------------------------------------------
* Used inside .control after `set tran_stop`. With `set halt_at_done` the
* transient halts 40 ns after cal_done rises, which saves the idle clocks up
* to tran_stop; without it the run goes on to tran_stop. Either way the code
* is read from the pins 40 ns after cal_done.

if $?halt_at_done
  stop when v(cal_done) > 0.9
end
tran 0.2n $tran_stop 0 1n
meas tran t_done when v(cal_done)=0.9 rise=1
let t_read = t_done + 40n
if $?halt_at_done
  delete all
  stop when time > $&t_read
  resume
end

let cal_time = (t_done - release_time) * 1e6
meas tran c5 find v(code5) at=$&t_read
meas tran c4 find v(code4) at=$&t_read
meas tran c3 find v(code3) at=$&t_read
meas tran c2 find v(code2) at=$&t_read
meas tran c1 find v(code1) at=$&t_read
meas tran c0 find v(code0) at=$&t_read
let code = 32*(c5 gt 0.9) + 16*(c4 gt 0.9) + 8*(c3 gt 0.9) + 4*(c2 gt 0.9) + 2*(c1 gt 0.9) + (c0 gt 0.9)
set code_found = $&code
echo "cal_time_us = $&cal_time"
echo "code = $&code"
