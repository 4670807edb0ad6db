* cosim_smoke bench
* ----------------------------------------------------------------------------
* cosim_smoke.sp    calibration search through d_cosim and dig_if
* ----------------------------------------------------------------------------
.option num_threads=1

.param target = 23.4

* ----------------------------------------------------------------------------
* Supply and logic inputs
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}

* 50 MHz clock, rst_n released at 0.5 us, cal_bypass low, each through an inverter
vclk_src  clk_src   0  dc 0 pulse({vdd} 0 10n 200p 200p 9.8n 20n)
vrst_src  rst_src   0  dc 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
vbyp_src  byp_src   0  {vdd}
xclk_drv  clk_src   0 0 vdd vdd  clk         sky130_fd_sc_hd__inv_1
xrst_drv  rst_src   0 0 vdd vdd  rst_n       sky130_fd_sc_hd__inv_1
xbyp_drv  byp_src   0 0 vdd vdd  cal_bypass  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Logic in d_cosim
* ----------------------------------------------------------------------------
ain       [clk rst_n cal_bypass cmp_v] [d_clk d_rst_n d_bypass d_cmp] to_logic
acal      [d_clk d_rst_n d_bypass d_cmp]
+         [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+          d_done d_en d_rst d_join d_swap d_strobe] cal_logic
aout      [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+          d_done d_en d_rst d_join d_swap d_strobe]
+         [sar5 sar4 sar3 sar2 sar1 sar0
+          done_in en_in rst_in join_in swap_in strobe_in] to_analog

* The d_cosim delay stands for the flop clock-to-q delay of 300 ps
.model to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_logic d_cosim     simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=300p
.model to_analog dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Interface
* ----------------------------------------------------------------------------
xif       vdd 0 cal_bypass
+         0 0 0 0 0 0
+         sar5 sar4 sar3 sar2 sar1 sar0
+         done_in en_in rst_in join_in swap_in strobe_in
+         code5 code4 code3 code2 code1 code0 half
+         en en_b rst rst_b join join_b swap swap_b strobe cal_done dig_if

* estimated switch and DAC gate loads
ccode5    code5     0  200f
ccode4    code4     0  100f
ccode3    code3     0  50f
ccode2    code2     0  25f
ccode1    code1     0  15f
ccode0    code0     0  10f
chalf     half      0  10f
cen       en        0  20f
cen_b     en_b      0  20f
crst      rst       0  20f
crst_b    rst_b     0  20f
cjoin     join      0  20f
cjoin_b   join_b    0  20f
cswap     swap      0  20f
cswap_b   swap_b    0  20f
cstrobe   strobe    0  30f
cdone     cal_done  0  10f

* ----------------------------------------------------------------------------
* Stand-in comparator
* ----------------------------------------------------------------------------
* Reads high when the running point, code plus the half-LSB leg, exceeds the
* target. The tanh keeps the source smooth across code edges.
bcmp      cmp_v     0  v = {vdd} * 0.5 * (1 + tanh(20 * ((32*v(code5) + 16*v(code4)
+         + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + 0.5*v(half)) / {vdd}
+         - {target})))
vexpect   expected  0  {floor(target)}

.control
save v(vdd) v(rst_n) v(cal_done) v(expected)
+    v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
tran 1n 4u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let threshold = v(vdd)[0] / 2
let t_release = -1
let t_done = -1
meas tran t_release when v(rst_n)=$&threshold rise=1
meas tran t_done when v(cal_done)=$&threshold rise=1

let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = v(code$bit)[length(v(vdd)) - 1]
  if level > threshold
    let code = code + weight
  end
  let weight = weight * 2
end
let code_expected = v(expected)[0]

if t_release > 0 & t_done > t_release
  let cal_time_us = (t_done - t_release) * 1e6
  echo "cal_time_us = $&cal_time_us"
  echo "code = $&code"
  echo "code_expected = $&code_expected"
else
  echo "cal_done never rose after the reset release"
end
.endc

.end
