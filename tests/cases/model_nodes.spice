* model_nodes.spice    a cut of an extracted core for the model's node deck
.subckt core vdd vss iin lp bp hp bs ap vcm vtail vfold vcp vcn
Xm1 xota1_fa v1 xota1_s1 vss sky130_fd_pr__nfet_01v8_lvt l=1 nf=2 w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xm2 xota1_fb vcmi xota1_s2 vss sky130_fd_pr__nfet_01v8_lvt l=1 nf=2 w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xm3 v2 vcp xota1_fb vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 nf=2 w=8 ad=1.74 as=1.74 pd=12.87 ps=12.87
Xm4 xota3_fb v2 xota3_s2 vss sky130_fd_pr__nfet_01v8_lvt l=1 nf=2 w=6 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xm5 v1 vcn xota3_jo vss sky130_fd_pr__nfet_01v8 l=1 nf=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm6 c1top vzg v1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 nf=8 w=26 ad=4.2 as=4.2 pd=31.9 ps=31.9
X7 vcmi vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
Cw1 v1 vss 53f
Cw2 v1 vcmi 2.5f
.ends
