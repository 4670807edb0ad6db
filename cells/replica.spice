* ----------------------------------------------------------------------------
* replica.spice    swapped replica integrator for gm/C calibration
* ----------------------------------------------------------------------------
* Both copies integrate at once: copy+ into cr and copy- into cr2 in the first
* half, the other way round after the swap. cr starts at vrst and rises, cr2
* starts at vthr and falls.

* transmission gate, minimum length for low charge injection
.subckt tgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tgate

.subckt replica vdd vss vcalp vcaln vrst vthr vcm vtail vcp vcn en en_b rst rst_b join join_b swap swap_b
+ sample sample_b cr_s cr2_s

* ============================================================================
* Tail enable
* ============================================================================
* the tail gate follows vtail while calibrating and is grounded after, so the
* replica draws nothing in operation
xten vtail vtr en en_b vdd vss tgate
xtoff vtr en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* ============================================================================
* Input swap
* ============================================================================
xsw_pp vcalp inp swap_b swap vdd vss tgate
xsw_nn vcaln inn swap_b swap vdd vss tgate
xsw_pn vcalp inn swap swap_b vdd vss tgate
xsw_np vcaln inp swap swap_b vdd vss tgate

* ============================================================================
* OTA and copies
* ============================================================================
xota vdd vss inp inn vtr vcp vcn pa pb na nb ota_core
xcopy_p vdd vss cp pa nb vcp vcn ota_leg
xcopy_n vdd vss cn pb na vcp vcn ota_leg

* ============================================================================
* Copy steering
* ============================================================================
* copies wait on the vcm dump until they join, then pass one series gate
* that picks the capacitor for the half
xdump_p cp vcm join_b join vdd vss tgate
xdump_n cn vcm join_b join vdd vss tgate
xjoin_p cp cpj join join_b vdd vss tgate
xjoin_n cn cnj join join_b vdd vss tgate
xst_p1 cpj cr swap_b swap vdd vss tgate
xst_p2 cpj cr2 swap swap_b vdd vss tgate
xst_n1 cnj cr2 swap_b swap vdd vss tgate
xst_n2 cnj cr swap swap_b vdd vss tgate

* ============================================================================
* Capacitors and reset
* ============================================================================
* 7% under C1 and C2: the switch junctions on these nodes, the reversal of the
* copies at the swap and the core's own excess over gm/C make up the rest, so
* that the search lands at f0 (tt)
xcr cr vss sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xcr2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45
xrst1 cr vrst rst rst_b vdd vss tgate
xrst2 cr2 vthr rst rst_b vdd vss tgate

* estimated wire loads until the replica is drawn
cw_cr cr vss 10f
cw_cr2 cr2 vss 10f
cw_crs cr_s vss 5f
cw_cr2s cr2_s vss 5f

* ============================================================================
* Comparator sampling
* ============================================================================
* The comparator gates would add a quarter of Cr and bend the ramp, so they
* join the capacitors only in the decide clock. Each input waits at the level
* it is judged against (vthr, vrst), so the charge sharing scales the ramp
* error without moving its sign.
xsmp1 cr cr_s sample sample_b vdd vss tgate
xpre1 vthr cr_s sample_b sample vdd vss tgate
xsmp2 cr2 cr2_s sample sample_b vdd vss tgate
xpre2 vrst cr2_s sample_b sample vdd vss tgate

.ends replica
