* ----------------------------------------------------------------------------
* core.spice    biquad core and replica integrator
* ----------------------------------------------------------------------------
* Typed out by tools/gen_core.py; edit the generator, not this file.
* sC v1 = Iin - k gm v1 - gm v2 and sC v2 = gm v1, with every output a sum of
* unit legs: lp = gm v2, bp = k gm v1, hp = Iin - bp - lp, bs = Iin - bp,
* ap = Iin - 2 bp. The replica copies integrate into cr and cr2 and swap
* capacitors with the input at the half.

.subckt core vdd vss iin lp bp hp bs ap vcm vtail vfold vcp vcn sb sbb sc scb sd sdb
+ vcalp vcaln vrst vthr en en_b rst rst_b join join_b swap swap_b
+ sample sample_b cr_s cr2_s

* ============================================================================
* Biquad OTAs
* ============================================================================
* follower: Gm (vcmi - iin) fed back to iin, so the negative legs copy Iin;
* its diode units are held at k = 1
xota_in vdd vss vcmi iin vtail vcp vcn pa_in pb_in na_in nb_in vdd vss vss vdd vss vdd ota_core_fast
xota2 vdd vss v1 vcmi vtail vcp vcn pa_2 pb_2 na_2 nb_2 sb sbb sc scb sd sdb ota_core_fast
* OTA1 and OTA3 drive the integrating nodes from their folded outputs, and
* OTA3 has its inputs swapped for -gm v2
xota1 vdd vss v1 vcmi vtail vfold vcp vcn v2 na_1 ota_core
xota3 vdd vss vcmi v2 vtail vfold vcp vcn v1 na_3 ota_core
* lp and the lp part of hp are twins of OTA3 on v2, so both sides of a pair
* reach each pin and OTA3's distortion is undone at lp
xota_lp vdd vss v2 vcmi vtail vfold vcp vcn lp na_lp ota_core
xota_hp vdd vss vcmi v2 vtail vfold vcp vcn hp na_hp ota_core

* 0.35 pF on the follower node keeps its loop above 60 degrees of phase margin
* with any source; it puts the common input pole near 30 MHz
xcin iin vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* ============================================================================
* OTA reference
* ============================================================================
* vcm through a triode PMOS onto 48 MIM units, gates alone on vcmi
xrref vcmi vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcref_0 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_9 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_10 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_11 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_12 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_13 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_14 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_15 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_16 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_17 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_18 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_19 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_20 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_21 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_22 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_23 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_24 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_25 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_26 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_27 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_28 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_29 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_30 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_31 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_32 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_33 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_34 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_35 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_36 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_37 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_38 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_39 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_40 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_41 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_42 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_43 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_44 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_45 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_46 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref_47 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* ============================================================================
* Integrating capacitors
* ============================================================================
* 21 units of 6.2 um square each, 1.69 pF, so that gm/C sits at 10 MHz
* near code 32
* lead gate: vcm less the Vsg of a diode at a quarter of a side current,
* held by four MIM units against the signal that the leads couple in
xzd vzg vzg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzs vzg vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xzc_0 vzg vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xzc_1 vzg vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xzc_2 vzg vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xzc_3 vzg vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xrz1 c1top vzg v1 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
xrz2 c2top vzg v2 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xc1_0 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_2 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_3 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_4 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_5 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_6 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_7 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_8 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_9 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_10 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_11 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_12 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_13 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_14 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_15 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_16 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_17 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_18 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_19 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc1_20 c1top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_0 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_1 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_2 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_3 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_4 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_5 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_6 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_7 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_8 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_9 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_10 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_11 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_12 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_13 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_14 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_15 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_16 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_17 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_18 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_19 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xc2_20 c2top vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

* ============================================================================
* Output legs
* ============================================================================
xleg_in_fb vdd vss iin pa_in nb_in vcp vcn ota_leg
xleg_in_v1 vdd vss v1 pb_in na_in vcp vcn ota_leg
xleg_in_hp vdd vss hp pb_in na_in vcp vcn ota_leg
xleg_in_bs vdd vss bs pb_in na_in vcp vcn ota_leg
xleg_in_ap vdd vss ap pb_in na_in vcp vcn ota_leg
xleg_o2_v1 vdd vss v1 pb_2 na_2 vcp vcn ota_leg
xleg_o2_bp vdd vss bp pa_2 nb_2 vcp vcn ota_leg
xleg_o2_hp vdd vss hp pb_2 na_2 vcp vcn ota_leg
xleg_o2_bs vdd vss bs pb_2 na_2 vcp vcn ota_leg
xleg_o2_ap1 vdd vss ap pb_2 na_2 vcp vcn ota_leg
xleg_o2_ap2 vdd vss ap pb_2 na_2 vcp vcn ota_leg

* ============================================================================
* Replica integrator
* ============================================================================
* tail gate follows vtail while calibrating and is grounded after, so the
* replica draws nothing in operation
xten vtail vtr en en_b vdd vss tgate
xtoff vtr en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
* the fold sources are lifted to vdd with it
xfen vfold vfr en en_b vdd vss tgate
xfoff vfr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

* input swap
xsw_pp vcalp rinp swap_b swap vdd vss tgate
xsw_nn vcaln rinn swap_b swap vdd vss tgate
xsw_pn vcalp rinn swap swap_b vdd vss tgate
xsw_np vcaln rinp swap swap_b vdd vss tgate

* Two matched OTAs, the second with its inputs swapped, give the copies of
* opposite polarity. Each is the twin of OTA1 or OTA3, and the input swap
* cancels both offsets in the decision.
xota_rp vdd vss rinp rinn vtr vfr vcp vcn cp na_rp ota_core
xota_rn vdd vss rinn rinp vtr vfr vcp vcn cn na_rn ota_core

* Copies wait on the vcm dump until they join, then pass one series gate
* that picks the capacitor for the half.
xdump_p cp vcm join_b join vdd vss tgate
xdump_n cn vcm join_b join vdd vss tgate
xjoin_p cp cpj join join_b vdd vss tgate
xjoin_n cn cnj join join_b vdd vss tgate
xst_p1 cpj cr swap_b swap vdd vss tgate
xst_p2 cpj cr2 swap swap_b vdd vss tgate
xst_n1 cnj cr2 swap_b swap vdd vss tgate
xst_n2 cnj cr swap swap_b vdd vss tgate

* reset to the start levels
xrst1 cr vrst rst rst_b vdd vss tgate
xrst2 cr2 vthr rst rst_b vdd vss tgate

* The comparator gates would add a quarter of Cr and bend the ramp, so they
* join the capacitors only in the decide clock. Each input waits at the level
* it is judged against (vthr, vrst), so the charge sharing scales the ramp
* error without moving its sign.
xsmp1 cr cr_s sample sample_b vdd vss tgate
xpre1 vthr cr_s sample_b sample vdd vss tgate
xsmp2 cr2 cr2_s sample sample_b vdd vss tgate
xpre2 vrst cr2_s sample_b sample vdd vss tgate

* Cr and Cr2 equal C1 in units; the calibration input level takes up the
* fixed part of the replica's error against the core
xcr_0 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_1 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_2 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_3 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_4 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_5 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_6 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_7 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_8 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_9 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_10 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_11 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_12 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_13 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_14 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_15 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_16 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_17 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_18 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_19 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr_20 cr vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_0 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_1 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_3 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_4 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_5 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_6 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_7 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_8 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_9 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_10 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_11 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_12 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_13 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_14 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_15 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_16 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_17 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_18 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_19 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcr2_20 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

.ends core
