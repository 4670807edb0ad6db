#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_spread.py    types out the model's mismatch spread deck
# ----------------------------------------------------------------------------
import sys

MATCHED = 16
FAST    = 8
COMPARATORS = 12

TITLE = """* model {part} spread deck
* ----------------------------------------------------------------------------
* spread_{part}.sp    {what} under mismatch
* ----------------------------------------------------------------------------
* Typed out by model/gen_spread.py; edit the generator, not this file.
.option num_threads=1
"""

WHAT = {"gm": "gm spread of the matched and fast cells",
        "comparator": "offset spread of the comparator"}

GM_HEAD = """.include benches/include/conditions.inc

* ============================================================================
* Supply, common mode, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
rcm cmsrc cm 100
ccm cm 0 10p
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Code 32, Q setting 1
* ============================================================================
vhi hisrc 0 {vdd}
rhi hisrc hi 1k
rlo lo 0 1k
xdac vdd 0 ibias hi lo lo lo lo lo lo vtail vfold vcp vcn bias_dac

* ============================================================================
* Matched and fast cells, one mismatch draw each
* ============================================================================
* the calibration input straight (sign 1) or reversed (sign -1); matched
* copies held at mid-ramp, fast legs at vcm
vsign sign 0 1
einp inps cm sign 0 {dv_cal/2}
einn inns cm sign 0 {-dv_cal/2}
rinp inps inp 100
rinn inns inn 100
vhold hold 0 {vmid}
vhold_fast hold_fast 0 {vcm}
"""

COMPARATOR_HEAD = """.include benches/include/conditions.inc
.param period=20n lead=5n span=6m nramp=120
.param vstep={2*span/nramp} tramp={lead + 5*period} tend={tramp + nramp*period}
.csparam period={period}
.csparam span={span}
.csparam vstep={vstep}
.csparam tramp={tramp}
.csparam tend={tend}
.csparam vhalf={vdd/2}

* ============================================================================
* Comparators on one slow ramp
* ============================================================================
vdd vdd 0 {vdd}
bcbias 0 vbn i = 5u*(temper + 273.15)/300.15
rcbias vbn 0 10meg
xcbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vclock clkin 0 pulse({vdd} 0 {lead} 200p 200p {period/2 - 200p} {period})
xclock clkin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
* breakpoints a quarter period ahead of the strobes, as in the comparator bench
vramp rampsrc 0 pwl(0 {vthr - span - vstep/4} {tramp - period/4} {vthr - span - vstep/4}
+ {tend - period/4} {vthr + span - vstep/4})
rramp rampsrc ramp 100
cramp ramp 0 1p
vthrsrc thrsrc 0 {vthr}
rthr thrsrc thr 100
cthr thr 0 1p
vrstsrc rstsrc 0 {vrst}
rrst rstsrc rst 100
crst rst 0 1p
"""


def deck(part):
    lines = [TITLE.format(part=part, what=WHAT[part])]
    if part == "comparator":
        return comparator_deck(lines)
    lines.append(GM_HEAD)
    for index in range(MATCHED):
        lines.append(f"xcore{index} vdd 0 inp inn vtail vfold vcp vcn out{index} na{index} ota_core\n"
                     f"vout{index} out{index} hold 0\n")
    for index in range(FAST):
        lines.append(f"xfast{index} vdd 0 inp inn vtail vcp vcn pa{index} pb{index} fa{index} nb{index} "
                     f"hi lo lo hi lo hi ota_core_fast\n"
                     f"xleg{index} vdd 0 fout{index} pb{index} fa{index} vcp vcn ota_leg\n"
                     f"vfout{index} fout{index} hold_fast 0\n")
    lines.append("\n.control\n\n* current swing of every cell for +-dv\ndc vsign -1 1 2\n")
    for index in range(MATCHED):
        lines.append(f"let swing{index} = (i(vout{index})[1] - i(vout{index})[0])*1e6\n"
                     f"echo \"matched_swing{index}_ua = $&swing{index}\"\n")
    for index in range(FAST):
        lines.append(f"let fswing{index} = (i(vfout{index})[1] - i(vfout{index})[0])*1e6\n"
                     f"echo \"fast_swing{index}_ua = $&fswing{index}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def comparator_deck(lines):
    lines.append(COMPARATOR_HEAD)
    for index in range(COMPARATORS):
        lines.append(f"xcmp{index} vdd 0 clk ramp thr rst rst vbn vdd 0 cout{index} coutb{index} comparator\n")
    lines.append("\n.control\n\n* comparator trips on the ramp\ntran 100p $&tend\n")
    for index in range(COMPARATORS):
        lines.append(f"let flip{index} = 1\n"
                     f"meas tran flip{index} when v(cout{index})=$&vhalf rise=1 td=$&tramp\n"
                     f"if flip{index} > tend - period/2\n"
                     f"  echo \"error: comparator {index} did not trip\"\n"
                     f"  quit 1\n"
                     f"end\n"
                     f"let trip{index} = (-span + floor((flip{index} - tramp)/period)*vstep)*1e3\n"
                     f"echo \"comparator_offset{index}_mv = $&trip{index}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


if __name__ == "__main__":
    for part, path in (("gm", sys.argv[1]), ("comparator", sys.argv[2])):
        with open(path, "w") as handle:
            handle.write(deck(part))
