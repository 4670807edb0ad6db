* three fingers of one device, a dummy, a lone device, a MIM and wiring
.subckt cell vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.2k ps=4.58 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
Cw0 a b 1.5e-15
.ends cell
