* ----------------------------------------------------------------------------
* ota_core_fast.spice    OTA core with steered Q-select diode units
* ----------------------------------------------------------------------------
* Typed out by tools/gen_ota_fast.py; edit the generator, not this file.
* Used by OTA_in and OTA2. The leg-to-diode width ratio k sets the damping of
* OTA2. A unit that is not selected keeps its gate on the line and steers its
* current to vss, so the line's capacitance and the pair's load do not change
* with q_sel and neither does the delay.
*
*   q_sel  units in the diode  diode W  k     Q
*   00     A                   2.5      2.0   0.5
*   01     A C                 3.55     1.41  0.71
*   10     A B                 5        1.0   1.0
*   11     A B D E             10       0.5   2.0

.subckt ota_core_fast vdd vss inp inn vtail vcp vcn pa pb na nb sb sbb sc scb sd sdb

* ============================================================================
* Tail and pair
* ============================================================================
* two units of the DAC tail diode, 17 uA at code 32
xtail1 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail2 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the matched cell's pair, so that gm2/gm1, and with it Q, holds over code
* and corner
xin1 pa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 pb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrs1 s1 tail vss sky130_fd_pr__res_high_po w=1 l=1
xrs2 s2 tail vss sky130_fd_pr__res_high_po w=1 l=1

* ============================================================================
* Side a diode units
* ============================================================================
xaa1 iaa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xaa2 pa vcp iaa vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xab1 iab pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xab2 pa gabon iab vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xab3 vss gaboff iab vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xac1 iac pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xac2 pa gacon iac vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xac3 vss gacoff iac vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xad1 iad pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xad2 pa gadon iad vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xad3 vss gadoff iad vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xae1 iae pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xae2 pa gaeon iae vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xae3 vss gaeoff iae vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ============================================================================
* Side b diode units
* ============================================================================
xba1 iba pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xba2 pb vcp iba vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbb1 ibb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbb2 pb gbbon ibb vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbb3 vss gbboff ibb vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbc1 ibc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbc2 pb gbcon ibc vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbc3 vss gbcoff ibc vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbd1 ibd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbd2 pb gbdon ibd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbd3 vss gbdoff ibd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbe1 ibe pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbe2 pb gbeon ibe vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbe3 vss gbeoff ibe vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ============================================================================
* Steering switches
* ============================================================================
* minimum size, since they carry no current
xgabonn vcp sb gabon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgabonp vcp sbb gabon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgabonu gabon sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaboffn vcp sbb gaboff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaboffp vcp sb gaboff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaboffu gaboff sbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaconn vcp sc gacon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaconp vcp scb gacon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaconu gacon sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgacoffn vcp scb gacoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgacoffp vcp sc gacoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgacoffu gacoff scb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadonn vcp sd gadon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadonp vcp sdb gadon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadonu gadon sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadoffn vcp sdb gadoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadoffp vcp sd gadoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgadoffu gadoff sdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeonn vcp sd gaeon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeonp vcp sdb gaeon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeonu gaeon sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeoffn vcp sdb gaeoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeoffp vcp sd gaeoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgaeoffu gaeoff sdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbbonn vcp sb gbbon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbbonp vcp sbb gbbon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbbonu gbbon sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbboffn vcp sbb gbboff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbboffp vcp sb gbboff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbboffu gbboff sbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbconn vcp sc gbcon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbconp vcp scb gbcon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbconu gbcon sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbcoffn vcp scb gbcoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbcoffp vcp sc gbcoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbcoffu gbcoff scb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdonn vcp sd gbdon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdonp vcp sdb gbdon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdonu gbdon sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdoffn vcp sdb gbdoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdoffp vcp sd gbdoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbdoffu gbdoff sdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeonn vcp sd gbeon vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeonp vcp sdb gbeon vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeonu gbeon sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeoffn vcp sdb gbeoff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeoffp vcp sd gbeoff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xgbeoffu gbeoff sdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* ============================================================================
* NMOS diode branches
* ============================================================================
* feeders equal to one leg PMOS, so na carries k times the pa current
xfa1 fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfa1b fa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfa2 na vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfb1 fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfb1b fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfb2 nb vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS diodes equal to the leg NMOS
xna2 na vcn ja vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 ja na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 nb vcn jb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 jb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota_core_fast
