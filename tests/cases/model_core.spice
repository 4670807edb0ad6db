* model_core.spice    a cut of an extracted core for the model's reader
.subckt core vdd vss v1 v2 cr
Xm36 c1top vzg v1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 nf=8 w=26 ad=4.2 as=4.2 pd=31.9 ps=31.9
X26 c1top vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X27 cr vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X28 cr vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X29 cr vss sky130_fd_pr__cap_mim_m3_1
+ l=6.2 w=6.2
Cw1 v1 vss 53f
Cw2 c1top v1 3.5e-15
Cw3 c1top vss 1.2e-13
Cw4 cr vss 156f
.ends
