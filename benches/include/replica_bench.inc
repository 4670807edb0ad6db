* ----------------------------------------------------------------------------
* replica_bench.inc    DAC, core and trial sources of the replica benches
* ----------------------------------------------------------------------------
.include benches/include/conditions.inc

* ============================================================================
* Supply, references, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm {rs_vcm}
ccm cm 0 10p
vrst rstsrc 0 {vrst}
rrst rstsrc vrst 100
crst vrst 0 10p
vthr thrsrc 0 {vthr}
rthr thrsrc vthr 100
cthr vthr 0 10p
vcalp calpsrc 0 {vcm+dv_cal/2}
rcalp calpsrc vcalp 100
ccalp vcalp 0 10p
vcaln calnsrc 0 {vcm-dv_cal/2}
rcaln calnsrc vcaln 100
ccaln vcaln 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Code and bias
* ============================================================================
* the half-LSB leg stays off, as in a trial, so that both circuits see the
* same tail current
vc5 c5 0 {vdd*b5}
vc4 c4 0 {vdd*b4}
vc3 c3 0 {vdd*b3}
vc2 c2 0 {vdd*b2}
vc1 c1 0 {vdd*b1}
vc0 c0 0 {vdd*b0}
vhalf half 0 0
xdac vdd 0 ibias c5 c4 c3 c2 c1 c0 half vtail vfold vcp vcn bias_dac

* ============================================================================
* Trial sequence, 20 ns clock
* ============================================================================
* dc values hold the replica in reset for the AC analysis of the core
ven en 0 {vdd}
venb en_b 0 0
vrs rst_in 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 200.2n 0)
* dump_at opens a one-clock dump of the copies to vcm; the default lies past
* every run
.param dump_at = 2u
vjn join_in 0 dc 0 pwl(0 0 180n 0 180.2n {vdd} {dump_at} {vdd} {dump_at+0.2n} 0 {dump_at+20n} 0 {dump_at+20.2n} {vdd})
vsw swap_in 0 dc 0 pwl(0 0 360n 0 360.2n {vdd})
* kit drivers as in the logic interface, so the switches see its edges
xbuf_rst  rst_in  0 0 vdd vdd rst    sky130_fd_sc_hd__buf_2
xinv_rst  rst_in  0 0 vdd vdd rst_b  sky130_fd_sc_hd__inv_2
xbuf_join join_in 0 0 vdd vdd join   sky130_fd_sc_hd__buf_2
xinv_join join_in 0 0 vdd vdd join_b sky130_fd_sc_hd__inv_2
xbuf_swap swap_in 0 0 vdd vdd swap   sky130_fd_sc_hd__buf_2
xinv_swap swap_in 0 0 vdd vdd swap_b sky130_fd_sc_hd__inv_2
vsmp sample 0 0
vsmpb sample_b 0 {vdd}

* ============================================================================
* Q select lines, signal source and loads
* ============================================================================
vsb sb 0 {vdd*lsb}
vsbb sbb 0 {vdd*(1-lsb)}
vsc sc 0 {vdd*lsc}
vscb scb 0 {vdd*(1-lsc)}
vsd sd 0 {vdd*lsd}
vsdb sdb 0 {vdd*(1-lsd)}
iin_src cm iin dc 0 ac 1
rin iin cm 1meg
cin iin 0 0.2p
vsense_in iin iin_pin 0
vsense_lp lp lp_t 0
rload_lp lp_t cm 10k
cload_lp lp_t cm 0.2p
vsense_bp bp bp_t 0
rload_bp bp_t cm 10k
cload_bp bp_t cm 0.2p
vsense_hp hp hp_t 0
rload_hp hp_t cm 10k
cload_hp hp_t cm 0.2p
vsense_bs bs bs_t 0
rload_bs bs_t cm 10k
cload_bs bs_t cm 0.2p
vsense_ap ap ap_t 0
rload_ap ap_t cm 10k
cload_ap ap_t cm 0.2p

* ============================================================================
* Core
* ============================================================================
xcore vdd 0 iin_pin lp bp hp bs ap cm vtail vfold vcp vcn sb sbb sc scb sd sdb
+ vcalp vcaln vrst vthr en en_b rst rst_b join join_b swap swap_b
+ sample sample_b cr_s cr2_s core
* comparator gate load on the sampled nodes
ccmp1 cr_s 0 50f
ccmp2 cr2_s 0 50f
