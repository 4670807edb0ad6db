* ----------------------------------------------------------------------------
* ota_leg.spice    wide-swing cascoded push-pull output copy
* ----------------------------------------------------------------------------
* Polarity is set by the gate pair: pa with nb gives +gm, pb with na gives -gm.

.subckt ota_leg vdd vss out pg ng vcp vcn

* PMOS half, two unit fingers of the fast cell's diode; small short mains
* keep the gate lines light and in strong inversion, long cascodes keep the
* output resistance, at the current density of the diode units' cascodes
xp1a sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1b sp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2 out vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS half, equal to the fast cell's diode
xn2 out vcn sn vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 sn ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota_leg
