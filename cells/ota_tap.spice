* ----------------------------------------------------------------------------
* ota_tap.spice    class-A output copies from a folded side-a line
* ----------------------------------------------------------------------------
* OTA3's lp and hp currents. Each copy takes twice the side-a signal against
* a fixed current equal to its quiescent current, so its gain is gm. They set
* no pole or damping of the filter, but lp and hp must match in gain and
* delay, or lp + bp + hp no longer reproduces the input. One feeder is all
* that loads OTA3's mirror line, and the two small stages after it are fast.

.subckt ota_tap vdd vss na vtail vfold vcp vcn outp outn

* ============================================================================
* Feeder and PMOS diode
* ============================================================================
xf1 jf na vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2 pd vcn jf vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1 ipd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd1b ipd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd2 pd vcp ipd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ============================================================================
* Positive copy
* ============================================================================
* two copies of the PMOS diode source against two tail units
xpa1 ipa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa1b ipa pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa2 outp vcp ipa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb1 ipb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb1b ipb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 outp vcp ipb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xps1 jp1 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xps2 jp2 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xps3 outp vcn jp1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps4 outp vcn jp2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Negative copy
* ============================================================================
* a third PMOS copy feeds a small NMOS diode, whose two copies sink against
* two fold source units
xpc1 ipc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc1b ipc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc2 nd vcp ipc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnd2 nd vcn jd vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 jd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a jn1 nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b jn2 nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a outn vcn jn1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b outn vcn jn2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsa sn vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsb sn vfold vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnsc outn vcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ota_tap
