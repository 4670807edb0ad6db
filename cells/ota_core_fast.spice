* ----------------------------------------------------------------------------
* ota_core_fast.spice    OTA core with Q-selected PMOS diode units
* ----------------------------------------------------------------------------
* Used by OTA_in and OTA2. The leg-to-diode width ratio k sets the damping of
* OTA2. Unit A is always on; the s* lines switch units at their gates.
*
*   q_sel  units on    diode W  k     Q
*   00     A           2.0      2.0   0.5
*   01     A C         2.84     1.41  0.71
*   10     A B         4.0      1.0   1.0
*   11     A B D E     8.0      0.5   2.0

.subckt ota_core_fast vdd vss inp inn vtail vcp vcn pa pb na nb sb sbb sc scb sd sdb

* ============================================================================
* Tail and pair
* ============================================================================
* two units of the DAC output diode, 10 uA at code 32
xtail1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L=0.5 pair, matching is not needed here
xin1 pa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xin2 pb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* same degeneration as the matched core
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1

* ============================================================================
* Side A diode units
* ============================================================================
* W=2 units match the two leg fingers; C is 0.84 for the 0.71 setting.
* Cascodes equal the leg cascodes at L=1. Shorter ones were faster but moved
* the mains' Vds by 40 to 60 mV and the copies by 13%.
xaa1 iaa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaa2 pa vcp iaa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xab1 iab gab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xab2 pa vcp iab vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xac1 iac gac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xac2 pa vcp iac vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xad1 iad gad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xad2 pa vcp iad vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xae1 iae gad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xae2 pa vcp iae vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Side B diode units
* ============================================================================
xba1 iba pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xba2 pb vcp iba vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb1 ibb gbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbb2 pb vcp ibb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc1 ibc gbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbc2 pb vcp ibc vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbd1 ibd gbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2 pb vcp ibd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbe1 ibe gbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbe2 pb vcp ibe vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Gate switches
* ============================================================================
* transmission gate to the diode line when selected, pull-up to vdd when not;
* minimum size, since they carry no current
xsab pa sb gab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsabp pa sbb gab vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xuab gab sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsac pa sc gac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsacp pa scb gac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xuac gac sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsad pa sd gad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsadp pa sdb gad vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xuad gad sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbb pb sb gbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbbp pb sbb gbb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xubb gbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbc pb sc gbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbcp pb scb gbc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xubc gbc sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbd pb sd gbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xsbdp pb sdb gbd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xubd gbd sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* ============================================================================
* NMOS diode branches
* ============================================================================
* feeders equal to one leg PMOS, so na carries k times the pa current
xfa1 fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa1b fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfa2 na vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb1 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb1b fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2 nb vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diodes equal to the leg NMOS
xna2 na vcn ja vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 ja na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 nb vcn jb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 jb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_core_fast
