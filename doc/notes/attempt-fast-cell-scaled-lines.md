# Attempt on the fast cell with lines faster than their copies

This cell was built on 26 December in a separate checkout of this revision and measured at block level on the schematic, then wired into the drawn and extracted core. It was not taken into the design, for the reasons in section 5.

## 1 Design

The fast cell (ota_core_fast) drives OTA_in and OTA2. Each pair side folds into an nfet_01v8 diode line, and an nfet_01v8 feeder copies that line into a pfet_01v8 diode line, so no lvt device sets a current gain. Every line is three mirror fingers wide, while a leg copies it with two, so each line carries one and a half times the signal of its copies. The pair is built from three halves of the matched cell's pair, each one finger (nfet_01v8_lvt 3/1) with twice the matched cell's degeneration on one DAC tail unit, so OTA2's gm follows OTA1's over code and corner. The line's gm then grows by 1.5 against nearly the same copy load.

The mirror fingers are short (L = 0.5 um). The NMOS lines were the slowest nodes at L = 1 um, because every leg of OTA2 hangs four NMOS fingers on na or nb.

OTA2 sets k in its legs (ota_leg_q) on fixed lines. A finger that is not selected keeps its gate on the line and dumps its current into the far rail through its own cascode. The always-on finger is switched from vdd like the others, so that every finger's cascode gate sits behind the same pass gate. Without it the delay at the setting of 2 (finger a alone) fell by 0.065 ns at ss_cold and code 16.

## 2 Devices

The following table gives the devices of one cell at tt and code 32, with the current of one finger.

| Device | Model | W/L (um), fingers | Count | Current (uA) | gm/ID | Reason |
|---|---|---|---|---|---|---|
| pair half | nfet_01v8_lvt | 3/1, 1 | 3 a side | 4.93 | 15.0 | one finger of the matched cell's pair |
| degeneration | res_high_po | 1/1 | 2 in series a half side | 4.93 | | twice the matched cell's, for half its current |
| tail | nfet_01v8 | 12/4, 3 | 3 | 9.87 | 11.8 | one DAC tail unit a half |
| fold source | pfet_01v8 | 2/2, 1 | 12 a side | 2.18 | 7.4 | long, low gm, near twice the side current |
| fold cascode | pfet_01v8_lvt | 12/0.5, 3 | 1 a side | 11.4 | 12.3 | sets no gain, low Vsg |
| NMOS line main | nfet_01v8 | 1/0.5, 1 | 3 a side | 3.80 | 12.9 | short, light line |
| NMOS cascode | nfet_01v8 | 1/1, 1 | 1 a finger | 3.80 | 10.2 | output resistance |
| feeder main | nfet_01v8 | 1/0.5, 1 | 3 a side | 3.80 | 12.9 | copies the NMOS line at 1:1 |
| PMOS line main | pfet_01v8 | 2/0.5, 1 | 3 a side | 3.80 | 10.1 | gain-setting, not lvt |
| PMOS cascode | pfet_01v8_lvt | 4/1, 1 | 1 a finger | 3.80 | 9.7 | sets no gain |
| leg PMOS | pfet_01v8 | 2/0.5, 1 | 2 | 3.78 | 10.1 | two fingers of the PMOS line |
| leg NMOS | nfet_01v8 | 1/0.5, 1 | 2 | 3.82 | 12.9 | two fingers of the NMOS line |

The bias lines are made in the cell from vtail (vcf for the fold cascodes, vcs for the PMOS cascodes, vcn for the NMOS cascodes), each from a 3/4 nfet_01v8 sink at 2.2 uA, and each line is held by a 10 by 10 um MIM capacitor. The Q fingers of ota_leg_q take 0.5, 0.5, 0.414 and 0.586 of a two-finger copy.

At tt the fold sources carry 1.77 times the side current, not 2, because the 3 um sink and the 4 um tail fingers sit in different model bins. Each line then carries 0.77 of its side current.

## 3 Ports (as the cell was built)

The ports of the three cells are given in the following table.

| Cell | Ports |
|---|---|
| ota_core_fast | vdd vss inp inn vtail pa pb na nb vcs vcn |
| ota_leg | vdd vss out pg ng vcs vcn |
| ota_leg_q | vdd vss out pg ng vcs vcn sb sbb sc sd sdb |

The core's instance lines become the following. scb is no longer used by the cell, since ota_leg_q decodes q_sel 00 from sb and sc.

```
xota_in vdd vss vcm iin vtail pa_in pb_in na_in nb_in vcs_in vcn_in ota_core_fast
xota2 vdd vss v1 vcm vtail pa_2 pb_2 na_2 nb_2 vcs_2 vcn_2 ota_core_fast
xleg_in_fb vdd vss iin pa_in nb_in vcs_in vcn_in ota_leg
xleg_in_v1 vdd vss v1 pb_in na_in vcs_in vcn_in ota_leg
xleg_in_hp vdd vss hp pb_in na_in vcs_in vcn_in ota_leg
xleg_in_bs vdd vss bs pb_in na_in vcs_in vcn_in ota_leg
xleg_in_ap vdd vss ap pb_in na_in vcs_in vcn_in ota_leg
xleg_o2_v1 vdd vss v1 pb_2 na_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
xleg_o2_bp vdd vss bp pa_2 nb_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
xleg_o2_hp vdd vss hp pb_2 na_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
xleg_o2_bs vdd vss bs pb_2 na_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
xleg_o2_ap1 vdd vss ap pb_2 na_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
xleg_o2_ap2 vdd vss ap pb_2 na_2 vcs_2 vcn_2 sb sbb sc sd sdb ota_leg_q
```

## 4 Results

All figures are from the schematic. The following table gives tau2 at the setting of 1 and its spread over the four settings (ota bench).

| Corner | code 16, ns | code 32, ns | code 48, ns | largest spread, ns |
|---|---|---|---|---|
| tt | 2.122 | 1.472 | 1.204 | 0.003 |
| ss_cold | 2.630 | 1.727 | 1.372 | 0.009 |
| ss_hot | 2.274 | 1.592 | 1.335 | 0.004 |
| ff_cold | 2.001 | 1.360 | 1.099 | 0.006 |
| ff_hot | 1.882 | 1.336 | 1.111 | 0.003 |

OTA2's gm over OTA1's at the setting of 1 is 1.000 to 1.019 from code 16 to 63 at every corner, and 1.026 to 1.038 at code 0. The settings give k of 2.01 to 2.06, 1.42 to 1.45 and 0.50 to 0.51 over the same codes.

The following table gives the other block figures. Copy poles are at code 16 (copy bench), and the loops and the leg are at code 63.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lowest OTA2 copy pole, MHz | 120.5 | 96.6 | 114.2 | 124.5 | 137.2 |
| lowest OTA_in copy pole, MHz | 227.0 | 177.4 | 212.0 | 240.4 | 263.2 |
| follower phase margin, deg | 79.9 | 80.2 | 80.3 | 79.3 | 79.1 |
| damping phase margin, deg | 90.4 | 90.9 | 91.3 | 89.3 | 89.4 |
| fast leg output resistance, MOhm | 2.97 | 5.37 | 0.740 | 6.94 | 1.80 |

The following table gives the spread of each copy's gain over 30 mismatch samples at tt and codes 16 and 32 (copy bench). The ratio is taken against the reference copy, the feedback copy for OTA_in and the damping copy for OTA2. The own part is the ratio's variance less the variance that all copies of the group share with the reference, which is the reference's own.

| Copy | in_v1 | in_hp | in_bs | in_ap | o2_bp | o2_hp | o2_bs | o2_ap1 | o2_ap2 |
|---|---|---|---|---|---|---|---|---|---|
| ratio sigma, code 16, % | 4.76 | 4.45 | 4.80 | 4.69 | 4.44 | 3.75 | 2.72 | 3.47 | 3.02 |
| own sigma, code 16, % | 2.75 | 2.17 | 2.82 | 2.62 | 3.73 | 2.87 | 1.26 | 2.49 | 1.82 |
| ratio sigma, code 32, % | 3.62 | 3.38 | 3.64 | 3.61 | 3.46 | 2.93 | 2.10 | 2.72 | 2.40 |
| own sigma, code 32, % | 2.07 | 1.62 | 2.11 | 2.05 | 2.90 | 2.23 | 0.92 | 1.95 | 1.47 |

The reference copies' own parts are 3.89% (in_fb) and 2.41% (o2_v1) at code 16, and 2.96% and 1.89% at code 32. in_fb and o2_bp sit on the other pair of lines, so the mismatch between the two sides' lines and feeders falls into their share. k at the setting of 1 (o2_v1 over in_fb) has a sigma of 5.2% at code 16 and 4.0% at code 32. The copies' own poles hold at 110 MHz or above in every sample at code 16, and tau2 spreads over the settings by 0.023 ns on average and 0.067 ns at most.

At tt and code 32 OTA_in with its five legs draws 134.0 uA and OTA2 with its six legs 248.2 uA at the setting of 1, 0.688 mW together. The lvt cell drew 110.9 and 120.3 uA in the same conditions, so the fast cells add about 0.27 mW.

## 5 Open items

The copy ratios miss the 3% aim for matching by up to a factor of 1.6 at code 16 and 1.2 at code 32, and the sides' lines are the larger share for OTA_in. The short mains that make the lines fast carry 0.5 um² (NMOS) and 1 um² (PMOS) of gate a finger at gm/ID of 10 to 13, and longer ones would give back the delay. OTA2 spends two of every three leg currents in fingers that dump to the rails at the setting of 1. The lines carry 0.77 of the side current, which leaves less room for a large output than the matched cell has, and THD and noise were not measured on this cell.

## 6 In the loop

Wired into the core (tools/gen_core.py with the instance lines above, benches/ota.sp and the model's spread deck to match, `make extracted`, then `signoff sim signoff/llanotune.toml loop --corner C --samples 0 -j 1` on 26 December), the search ended at the usual codes, and the band-pass response at tt peaked at 10.0 MHz with |lp| of 0.997 at 10 MHz. The fit gave no figure at any corner: it found the pair at 11.4 to 11.7 MHz with a real root at 21.9 to 25.4 MHz, within three times the pair. With the present fast cell the same fit at tt has its pair at 9.85 MHz and its next root at 46.9 MHz. The follower's input copies (2 bs - ap) fell to 0.935 of the input at 10 MHz and 0.793 at 20 MHz, against 0.964 and 0.912 with the present cell, so the input now carries a pole near 20 MHz, which the ratio should cancel but the fit does not see cancelled. The root belongs to the drawing: with the core's schematic and its estimated wire loads in place of the extraction, the loop at tt fitted its pair at 9.20 MHz with Q of 1.005 (code 21), and ideal 1 nF capacitors on the cell's four bias lines changed that by under 0.1% (9.19 MHz, Q 1.006), so the bias lines are not the cause.

The loop ran 6.5 minutes of wall time at tt against 2.1 minutes for the present cells under the same load, since the core holds 714 devices after reduction against 330, and CI, which runs the loop about 45 times, would approach its time limit.

## 7 Next step

Find which drawn line puts the root near 22 MHz (the general placer draws the larger cell with longer lines), from the ratio of each output to the input copies at tt on the extraction, before the cell goes in again with the core drawn by a short placement script, and cut the device count of the OTA2 legs (four Q fingers, each with its own cascode and dump device, in each of six legs) to bring the loop's run time back near the present one.
