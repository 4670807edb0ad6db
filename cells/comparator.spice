* ----------------------------------------------------------------------------
* comparator.spice    latched comparator with two equal input pairs
* ----------------------------------------------------------------------------
* The tails stay on while clk is low, and the precharge devices carry their
* current. With switched tails each pair source floats up during reset and
* slews back at the strobe, and the 0.7 V pair lags the 1.3 V pair, which cut
* its weight to 0.7 in simulation.

.subckt comparator vdd vss clk inp1 inn1 inp2 inn2 vbn en en_b out outb

* ============================================================================
* Tail currents
* ============================================================================
* tail gate follows vbn while calibrating and is grounded after, so the
* comparator draws nothing in operation
xten vbn en vbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtenp vbn en_b vbg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtoff vbg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
* four units of the W=4 L=2 bias diode per pair, 20 uA each at 27 C
xtaila1 taila vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaila2 taila vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaila3 taila vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaila4 taila vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailb1 sb vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailb2 sb vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailb3 sb vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailb4 sb vbg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail 1 cascode, gated by the vrst reference and sized like the pair 2
* devices, so taila sits at the pair 2 source level. Both tails then see the
* same Vds near the knee and carry equal currents at every corner. Neither
* half is gated by inn2, so the two sampled inputs carry equal gate loads.
xcasa sa inp2 taila vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcasb sa inp2 taila vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ============================================================================
* Input pairs
* ============================================================================
* lvt, W*L=80 for about 0.9 mV sigma each, 0.25 uA/um keeps sb near 0.15 V
* at ss_cold
xina1 dn inp1 sa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinb1 dp inn1 sa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xina2 dn inp2 sb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinb2 dp inn2 sb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* precharge, 30 mV drop with both tails flowing
xpren dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprep dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Latch
* ============================================================================
* strobe inverter, minimum size
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inputs, lvt so that the latch fires while dn and dp are still above the
* pair 1 source. W*L=4.5 trades matching against the load on dn and dp.
xlinp tp dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlinm tm dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pair, L=0.5 for matching, lvt PMOS for headroom at 1.7 V
xlpp lp lm tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpm lm lp tm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnp lp lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnm lm lp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset, minimum size
xlrp lp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrm lm clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* SR latch
* ============================================================================
* NOR2 pair holding the decision while lp and lm are reset low, minimum
* size with the series PMOS doubled
xsrp1 nora lm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp2 out outb nora vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn1 out lm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp3 norb lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp4 outb out norb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn3 outb lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn4 outb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
