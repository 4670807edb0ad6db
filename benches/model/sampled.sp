* model sampled comparator deck
* ----------------------------------------------------------------------------
* sampled.sp    comparator threshold behind the replica's sample switches
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc
.param period  = 20n
.param trial   = {4*period}
.param ntrial  = 64
.param estart  = -4m
.param estep   = 0.2m
.param split   = 6m
.param tstop   = {(ntrial + 1)*trial}
.csparam trial  = {trial}
.csparam tstop  = {tstop}
.csparam ntrial = {ntrial}
.csparam estart = {estart}
.csparam estep  = {estep}
.csparam vhalf  = {vdd/2}

* ============================================================================
* Supply, references, master bias
* ============================================================================
vdd vdd 0 {vdd}
vrst rstsrc 0 {vrst}
rrst rstsrc vrst 100
crst vrst 0 10p
vthr thrsrc 0 {vthr}
rthr thrsrc vthr 100
cthr vthr 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vhalf half 0 0
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac

* ============================================================================
* Capacitor levels
* ============================================================================
* The sum (Cr - vthr) + (vrst - Cr2) steps by estep each trial, split about
* -split and +split as the ramps end near a threshold. The steps fall in the middle of
* the clock where the capacitors are held.
bset_rise rise_set 0 v = {vthr} - {split} + ({estart} + {estep}*floor((time - {period/2})/{trial}))/2
bset_fall fall_set 0 v = {vrst} - {split} - ({estart} + {estep}*floor((time - {period/2})/{trial}))/2

* ============================================================================
* Trial sequence, 20 ns clock
* ============================================================================
* Each trial holds the capacitors at their levels for three clocks and then
* samples them for one decide clock, as cal_ctrl does. Three clocks let them
* recover from the previous comparator kick.
vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
vhold hold_in 0 pulse({vdd} 0 {3*period + 0.3n} 100p 100p {period - 100p} {trial})
vstrobe strobe_in 0 pulse(0 {vdd} {3*period + 0.3n} 100p 100p {period - 100p} {trial})
xbuf_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xinv_hold hold_in 0 0 vdd vdd hold_b sky130_fd_sc_hd__inv_2
xbuf_smp strobe_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xinv_smp strobe_in 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2
xinv_clk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
xand_cmp strobe_in clk_b 0 0 vdd vdd fire sky130_fd_sc_hd__and2_1
xclk_cmp fire 0 0 vdd vdd strobe sky130_fd_sc_hd__clkbuf_4

* ============================================================================
* Capacitors, sample switches, comparator
* ============================================================================
xhold1 cr rise_set hold hold_b vdd 0 tgate
xhold2 cr2 fall_set hold hold_b vdd 0 tgate
xsmp1 cr cr_s sample sample_b vdd 0 tgate
xpre1 vthr cr_s sample_b sample vdd 0 tgate
xsmp2 cr2 cr2_s sample sample_b vdd 0 tgate
xpre2 vrst cr2_s sample_b sample vdd 0 tgate
xcr_0 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_1 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_2 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_3 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_4 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_5 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_6 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_7 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_8 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_9 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_10 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_11 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_12 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_13 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_14 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_15 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_16 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_17 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_18 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_19 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_20 cr 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_0 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_1 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_2 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_3 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_4 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_5 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_6 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_7 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_8 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_9 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_10 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_11 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_12 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_13 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_14 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_15 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_16 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_17 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_18 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_19 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_20 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* the rest of Cr's 1.96 pF at tt besides its MIM array: devices and drawn
* wiring (the model bench's c_rise_ff)
cw_cr cr 0 260f
cw_cr2 cr2 0 260f
ven en 0 {vdd}
venb en_b 0 0
xcmp vdd 0 strobe cr_s vthr vrst cr2_s ibias en en_b cmp cmp_b comparator

.control
save v(cmp) v(cr) v(cr2) v(vthr) v(vrst)
tran 0.1n $&tstop 0 0.5n

* first trial that reads high; the decision is latched before the hold clock
let k = 0
let found = -1
while k < ntrial
  let tread = (k + 1)*trial - 1n
  meas tran level find v(cmp) at=$&tread
  if level > vhalf
    if found < 0
      let found = k
    end
  end
  let k = k + 1
end
if found < 1
  echo "error: no threshold inside the steps"
  quit 1
end
let threshold_mv = (estart + estep*(found - 0.5))*1e3
echo "threshold_mv = $&threshold_mv"
.endc
