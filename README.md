# llanotune

Llanotune is a self-calibrating current-mode universal biquad for the analog baseband of a low-IF receiver, on SKY130 (sky130_fd_pr devices). One input current gives low-pass, band-pass, high-pass, notch and all-pass output currents. The pole frequency is 10 MHz and is set at every reset release by an on-chip calibration: two replica OTAs, twins of the two integrating OTAs, measure gm/C against the clock and two reference levels, a StrongARM comparator judges them, and a successive-approximation search sets a 6-bit code that scales the bias of every OTA together. The logic raises the code it found by one for every six codes above 18, because OTA2's delay lifts the pole above the replica's reading most at low codes.

OTA1, OTA3, the lp and hp outputs and the replica OTAs are one matched cell: a degenerated lvt NMOS pair folded into two PMOS sources, with side b reaching the output through its fold cascode and side a through one nfet_01v8 mirror, so no PMOS ratio sits in the gain. lp and hp are twins of OTA3 on v2 (hp with its inputs swapped), so both sides of a pair reach every output. OTA_in and OTA2 are a small fast cell with push-pull legs; OTA2's Q-select diode units steer their current to vss when not selected. The phase leads in series with C1 and C2 are PMOS devices in triode, gated from a diode at vcm that follows the calibrated current. Every OTA takes vcmi as its reference, which reaches vcm through a triode PMOS of about 1 Mohm onto 3.8 pF, so the load current that returns into the vcm pin stays outside the filter's loop.

```
 iin ─► OTA_in ──(+Iin copies)──► v1 ──► OTA1 ──► v2        C1 + lead1 on v1, C2 + lead2 on v2
          │  (follower)            ▲ ▲              │
          │                        │ └── OTA3 ◄─────┘  (−gm·v2 into v1; twins give lp, −lp into hp)
          │                        └──── OTA2 ◄── v1   (damping k·gm = gm/Q, bp copy)
          └─► copies summed at pins: lp bp hp bs ap

 vcm ─► triode PMOS ─► vcmi (48 MIM units, 3.8 pF) ─► reference input of every OTA

 ibias (PTAT) ─► bias_dac (6 bit + half-LSB leg) ─► tails and fold sources of every OTA

 vcalp/vcaln ─► swap ─► OTA_rp ─► copy+ ─┐ swap ┌─► Cr  (from vrst, rises 0.6 V) ─┐ sample
                    └─► OTA_rn ─► copy− ─┘      └─► Cr2 (from vthr, falls 0.6 V) ─┴► StrongARM ─► cal_ctrl ─► code
```

The biquad and the replica are one drawn cell, core (layout/, doc/layout-core.png), whose capacitance-only extraction replaces its schematic in every whole-circuit bench.

## 1 Results

The datasheet, doc/datasheet.rst, gives every row at every corner with its limit, margin and source, the calibration, the filter responses, noise, linearity, the model, the logic's flow and the layout. The following table sums up the figures of the CI run of commit 986fcbd (`bash .ci/run` on a clean clone with an empty HOME, 26 December 2026, exit 0, SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/llanotune.toml with every planted fault caught, 55.9 minutes of wall time and 406 minutes of CPU time on 8 cores). f0 and Q are the pole pair that lp, bp and hp share against the current into iin (datasheet, section 4). The core is drawn and extracted with capacitance only, its parallel fingers merged with their count kept (tools/reduce_extracted.py); the DAC, comparator, logic interface and kit cells are their schematics, and every schematic device states the finger count that the layout draws. Every row still missed is listed in signoff/pending, which CI prints, and the attempts are in the notes under doc/notes.

| Figure | Limit | Value | Source and bench |
|---|---|---|---|
| f0 after calibration, tt | 9.6 to 10.4 MHz | 9.85 MHz (code 28) | extracted core, loop |
| f0 after calibration, five corners | 9.6 to 10.4 MHz | 9.85 (tt) to 10.12 MHz (ff_hot) | extracted core, loop |
| f0 after calibration, slow transistors at -40 °C and 1.9 V, 85 °C and 1.9 V, 27 °C and 1.7 V | 9.6 to 10.4 MHz | 9.88, 9.85 and 9.93 MHz | extracted core, loop |
| f0 after calibration, 27 crossings of 1.7 to 1.9 V and -40 to 85 °C with tt, ss and ff | 9.6 to 10.4 MHz | 9.79 to 10.19 MHz (`make loop-crossings` on commit 7aec497, outside CI) | extracted core, loop |
| the same with vcm from 1 mohm in place of 100 ohm | 9.6 to 10.4 MHz | 9.85 (tt) to 10.12 MHz (ff_hot), same codes | extracted core, loop |
| f0 after calibration, 30 mismatch samples | 9.6 to 10.4 MHz | 9.66 to 10.17 MHz | extracted core, loop |
| f0 at code 32 before calibration | reported | 8.38 (ss_cold) to 13.42 MHz (ff_cold) | extracted core, loop |
| band-pass Q at the setting of 1 | 0.9 to 1.1 | 0.940 (ss_cold) to 1.053 (ff_hot), the same with vcm from 1 mohm | extracted core, loop |
| calibration time | at most 4 us | 3.29 us | extracted core, loop |
| low-pass THD, 1 MHz, 5 uA peak | at most 1% | 0.17 (ss_hot) to 0.58% (ff_cold) | extracted core, thd |
| dynamic range, 1 kHz to 20 MHz | at least 44 dB | 32.4 (ss_hot) to 36.4 dB (missed) | extracted core, noise |
| supply power after calibration, tt | at most 1.6 mW | 0.80 mW | extracted core, power |
| model's calibrated f0 against the loop | at most 2% | 0.11 (ss_hot) to 0.30% (ff_cold), the loop's code at every corner | model and extracted core, model |
| model's calibrated f0 | 9.6 to 10.4 MHz | 9.82 (tt) to 10.09 MHz (ff_hot) | model, model |
| smallest local-loop phase margin | at least 60 deg | 68.6 deg (ff_hot) | schematic, stability |
| gm(0)/gm(32), gm(63)/gm(32) | at most 0.65, at least 1.35 | 0.207 to 0.234, 1.3503 (ss_hot) to 1.454 | schematic, span |
| comparator offset, 30 samples, sigma | at most 2 mV | 1.83 mV | schematic, comp |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL, logic (Icarus) |
| flow violations, setup slack (slow), hold slack (fast) | 0, at least 0, at least 0 | 0, 7.01 ns, 0.12 ns | stock OpenROAD flow, flow |
| all-pass phase at f0 (stretch) | -190 to -170 deg | -181.8 to -194.9 deg (missed) | extracted core, loop |
| core's f0 against the replica's reading | -0.4 to 0.4% | -4.40 (ss_hot) to +1.66% (ff_cold) (missed) | extracted core, replica |
| output resistance on v1 and v2, code 63 | at least 5 Mohm | 0.26 (ss_hot) to 1.55 Mohm (missed) | schematic, leg |
| code of the replica's trial search | 1 to 62 | 19 (ff) to 42 (ss_hot), the code that the loop's search finds before the raise | extracted core, search |
| band-pass Q of the core alone, code 32 | 0.9 to 1.1 | 0.963 to 1.065 | extracted core, core |
| core DRC, LVS | zero errors, match | zero errors, match; 89,808 um2 | layout, signoff/core.toml |

The three planted faults of signoff/llanotune.toml (copies_unswapped, lead_sink_minimum, trial_polarity) and the layout fault of signoff/core.toml (cr_unit_short) are run by CI. The budgets that the next cells must meet are in doc/budget.rst.

## 2 Ports

The top level (cells/llanotune.spice) has the following ports. References, the clock and the master bias come from the testbench, each through a source impedance.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | single supply for analog and logic |
| iin | input | current at vcm | signal input, follower node (0.35 pF on chip) |
| lp, bp, hp, bs, ap | output | current into vcm | filter outputs, each loaded by the next stage |
| vcm | input | 1.0 V | signal common mode, return of the loads, source of the phase-lead bias, and the OTAs' reference through vcmi |
| vrst, vthr | input | 0.6 V, 1.2 V | replica start levels, 0.6 V apart |
| vcalp, vcaln | input | vcm ± 15.8 mV | calibration input, dV = 31.6 mV |
| ibias | input | 10 uA at 27 °C | master bias current, proportional to absolute temperature (PTAT) |
| clk | input | 50 MHz | calibration clock |
| rst_n | input | logic | active low; the search starts at its release |
| q_sel1, q_sel0 | input | logic | Q of 1 at 10, raised at 11 (2.08 at tt); 00 and 01 do not give the Q of 0.5 and 0.71 for which OTA2's diode units were sized (datasheet, section 6) |
| cal_bypass, code_in5..0 | input | logic | hold code_in in place of the search result |
| cal_done, code5..0 | output | logic | calibration finished, code in use |

The master bias must be PTAT, because the pairs run in moderate to weak inversion, where gm is close to I/(n·UT). A constant ibias would spread gm over temperature beyond the range of the DAC. vrst and vthr sit 0.4 V below and 0.2 V above vcm rather than symmetric about it, because the folded outputs of the replica have less room at the top at 1.7 V than the NMOS half has at the bottom. dV includes the trim of the replica's fixed error against the core. The loads and the input source return their current into vcm, and the OTAs' reference vcmi follows vcm only below 39 to 91 kHz, so the figures hold for a vcm source from a stiff one up to 300 Ω with 10 pF (datasheet, section 3).

## 3 Use

The following commands do all the set-up and running on a machine with the tools below:

| Command | Result |
|---|---|
| `make sim` | builds the search logic and the layout of the core, and runs the whole circuit once at the typical corner with no mismatch samples, printing f0, Q, the code and the calibration time |
| `make test` | the test command that CI runs: builds from source, runs the project's pytest tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the core into build/layout/core.gds with its LVS schematic, in under a second |
| `make extracted` | extracts the drawn core through signoff/core.toml and merges its parallel fingers into build/extracted/core_reduced.spice, the netlist that the whole-circuit benches simulate |
| `make picture` | remakes doc/layout-core.png from that GDS |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI; results are in doc/crossings.rst |
| `make loop-crossings` | runs the whole loop with typical, slow and fast transistors at every crossing of 1.7, 1.8 and 1.9 V with −40, 27 and 85 °C (27 runs on 6 processes), outside CI; results are in doc/crossings.rst |
| `make netlists` | types out the generated netlists (bias_dac, ota_core_fast, core) |
| `make flow` | takes cal_ctrl through the kit's stock OpenROAD flow on sky130hd into build/flow, at the slow and fast Liberty corners with a 5% derate at 50 MHz, and prints the violation count and the worst setup and hold slack; the flow's own LVS step is left out, because its deck cannot read a resistor of the standard cells' CDL |
| `make curves` | runs the loop bench at tt for the four Q settings and the noise bench at tt and ss_hot, and draws doc/plots/responses.png and doc/plots/noise.png with their captions (needs matplotlib, outside CI) |
| `make linearity` | runs the thd bench at tt and ff_cold for tone peaks of 1, 2.5, 5 and 7.5 uA, and writes doc/linearity.csv and doc/plots/linearity.png (needs matplotlib, outside CI) |

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification over corners and mismatch, and DRC, LVS and extraction of the drawn core. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Magic, Netgen and KLayout for the layout checks, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys for the logic's flow, Python 3 with numpy, pytest and gdstk (and matplotlib for the curves outside CI), and the sky130A kit under PDK_ROOT. .ci/run installs the Debian and PyPI packages.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; bias_dac.spice, ota_core_fast.spice and core.spice are typed out by tools/gen_bias_dac.py, tools/gen_ota_fast.py and tools/gen_core.py, the others are hand-written |
| layout/ | gdstk scripts that draw cell core from its netlist, and the picture script |
| rtl/ | cal_ctrl (search sequencer and SAR register) and its co-simulation wrapper |
| benches/ | plain ngspice decks, one per row group, and the logic bench |
| meas/ | measurement code: pole-pair f0 and Q, replica tracking, Q spread, FFT THD, noise table |
| model/ | the Python model of errors and noise: biquad equations, replica ramps, the search, its block decks' runner and the model bench |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for cal_ctrl, and the reading of its reports |
| tools/ | gm/ID sweep, netlist generators, the reduction of the extracted core, the datasheet's curves and results table |
| signoff/ | configurations of the whole circuit and of the drawn core, the copy of the locked limits, pending list |
| crossings/ | configuration of the crossings runs, outside CI |
| doc/ | the datasheet (doc/datasheet.rst) with its plots and results table, design review table, OTA table, crossings results, linearity record, design notes and the layout picture |
| tests/ | pytest tests, logic testbenches, planted faults |
