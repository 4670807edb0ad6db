* ----------------------------------------------------------------------------
* ota_leg.spice    wide-swing cascoded push-pull output copy
* ----------------------------------------------------------------------------
* Polarity is set by the gate pair: pa with nb gives +gm, pb with na gives -gm.

.subckt ota_leg vdd vss out pg ng vcp vcn

* PMOS half, two W=2 fingers to match the switched diode units of OTA2
xp1a sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS half, equal to the core diode
xn2 out vcn sn vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 sn ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_leg
