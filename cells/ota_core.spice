* ----------------------------------------------------------------------------
* ota_core.spice    degenerated NMOS pair with cascoded mirror diodes
* ----------------------------------------------------------------------------
* Matched cell of OTA1, OTA3 and the replica. pa, pb, na and nb are the gate
* lines of the output legs; a positive leg takes pa and nb, a negative leg pb
* and na.

.subckt ota_core vdd vss inp inn vtail vcp vcn pa pb na nb

* ============================================================================
* Tail
* ============================================================================
* two units of the DAC output diode, 10 uA at code 32, so that a 5 uA peak
* signal steers half of each side's current
xtail1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Input pair
* ============================================================================
* lvt for headroom at ss_cold; gm/ID near 15 at 5 uA, where gm still follows
* the DAC current closely enough for the span
xin1 pa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xin2 pb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 700 ohm each, gm*Rs near 0.05, mild enough to keep the span
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1

* ============================================================================
* PMOS diodes, low-voltage cascode
* ============================================================================
* L=0.5 keeps the mirror pole above 150 MHz with three gates on pa, W=4 for
* headroom at code 63
xpa1 ia pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1b ia pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 pa vcp ia vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb1 ib pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1b ib pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 pb vcp ib vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* NMOS diode branches
* ============================================================================
* feeders equal to the leg PMOS, so na carries the pa current
xfa1 fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa1b fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa2 na vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb1 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1b fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2 nb vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diode equal to the leg NMOS; cascodes equal to the leg cascodes, so the
* mains see the same Vds on both sides of every mirror
xna2 na vcn ja vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 ja na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 nb vcn jb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 jb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_core
