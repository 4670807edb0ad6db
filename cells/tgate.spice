* ----------------------------------------------------------------------------
* tgate.spice    CMOS transmission gate for the replica switches
* ----------------------------------------------------------------------------

* lvt on both sides, minimum length: the copy current crosses two of these
* in series, and standard-threshold devices at ss, -40 C and 1.7 V are both
* nearly off for levels near 0.9 V
.subckt tgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tgate
