* ----------------------------------------------------------------------------
* ota_core.spice    folded NMOS pair with one NMOS-mirrored output
* ----------------------------------------------------------------------------
* Matched cell of OTA1, OTA3 and the two replica OTAs. Side b reaches out
* through its fold cascode alone and side a through one nfet_01v8 mirror, so
* no PMOS ratio sits in the gain: out = gm (inp - inn). na is the side-a
* diode line, which OTA3's output taps copy.

.subckt ota_core vdd vss inp inn vtail vfold vcp vcn out na

* ============================================================================
* Tail
* ============================================================================
* two units of the DAC tail diode; W*L = 64 for 0.4% current match between
* OTAs, since gm follows the tail
xtail1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ============================================================================
* Input pair
* ============================================================================
* lvt, gm/ID near 10 at 8.6 uA a side (code 32), so that a 5 uA peak
* output steers under 40% of a side at the lowest code reached
xin1 fa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 fb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 700 ohm each, gm*Rs near 0.06
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1

* ============================================================================
* Fold sources and cascodes
* ============================================================================
* Each source carries the whole tail current, so each fold branch keeps half
* of it. Their mismatch moves only the static output current.
xsa fa vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsa2 fa vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsb fb vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsb2 fb vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wide lvt cascodes, a low fold node pole and a low Vsg
xca na vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb out vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Output mirror
* ============================================================================
* nfet_01v8 at gm/ID near 6, W*L = 7 for 0.8% per device; two gates on the
* line keep its pole near 75 MHz
xna2 na vcn ja vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna1 ja na vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 out vcn jo vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno1 jo na vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota_core
