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
* Capacitor of 21 MIM units, as Cr and Cr2
* ============================================================================
.subckt sampled_capacitor top
xunit_0 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_1 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_2 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_3 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_4 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_5 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_6 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_7 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_8 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_9 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_10 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_11 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_12 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_13 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_14 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_15 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_16 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_17 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_18 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_19 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xunit_20 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends sampled_capacitor

* ============================================================================
* Capacitors, sample switches, comparator
* ============================================================================
xhold1 cr rise_set hold hold_b vdd 0 tgate
xhold2 cr2 fall_set hold hold_b vdd 0 tgate
xsmp1 cr cr_s sample sample_b vdd 0 tgate
xpre1 vthr cr_s sample_b sample vdd 0 tgate
xsmp2 cr2 cr2_s sample sample_b vdd 0 tgate
xpre2 vrst cr2_s sample_b sample vdd 0 tgate
xcr cr sampled_capacitor
xcr2 cr2 sampled_capacitor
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
