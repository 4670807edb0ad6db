# Layout of the core

## 1 Design

Cell core (the biquad and the replica integrator) is drawn by `python3 layout/core.py` from cells/core.spice and the cells it instantiates. Nothing about sizes or device counts is typed into the scripts. The netlist is read, flattened and placed again on every run, so a redesigned OTA only needs a rerun. The run takes under two seconds and writes build/layout/core.gds and build/layout/core.spice, which is the schematic without its estimated wire loads and serves as the LVS reference.

### 1.1 Bays

The devices are grouped in bays. Every instance of ten MOS devices or more is a bay, and the output legs join the OTA whose mirror lines drive their gates. The phase-lead devices Rz1 and Rz2 with their gate diode form the bridge bay, since they sit on the integrating nodes. The MIM array, with the replica's switches that reach Cr and Cr2 (steering, reset and sample gates) and the 48 units on the OTAs' reference vcmi, forms the passive bay, and the remaining replica switches form one small bay with the triode PMOS that feeds vcmi from vcm. A capacitor on a net of one OTA alone, such as the 0.35 pF on iin, is drawn in that OTA's bay. The four matched OTAs (OTA1, OTA3 and the two replica OTAs) share one drawing of ota_core, whose signal ports gather at its left edge.

The bays stand in two tiers on either side of one global met2 channel, where every port is labelled. The floorplan is a table in layout/core.py, given below, and a bay that the table does not name joins the shorter tier.

| Tier | Bays, left to right |
|---|---|
| upper | OTA_in with its legs, OTA2 with its legs, replica OTA (mirrored), replica OTA, small switches |
| lower | OTA3 output taps, OTA3 (mirrored), bridge, OTA1, passive bay |

The bridge is centred under the boundary of the two fast OTAs, and OTA3 and OTA1 face it with their signal edges, so that the five bays on v1 meet at one point and the three on v2 at another. The replica OTAs are the mirror image of OTA3 and OTA1, with the same drawing of their wiring.

### 1.2 Rows and routing

Within a bay the devices fill rows by class (switches, PMOS on vdd, other PMOS, other NMOS, NMOS on vss, resistors), and a row order search shortens the weighted height of every net, counting the distance of each leaving net to the bay's exit edge. Each row has its own well and tap, so PMOS and NMOS rows may alternate. Along each row the devices are moved toward the pins they connect to, and in a second pass toward where the rest of each leaving net stands.

Every pin reaches met3 on one stacked via1 and via2 and runs on a met3 stub to a met2 track in the channel above or below its row, whichever costs less, provided that no stub of the other side comes within 0.7 um. Nets in several channels join on met4 trunks, and every leaving net lands in the bay's bottom channel, from where a met4 exit on a 1.4 um grid runs to the global channel. Upper and lower bays keep their exits half a grid apart, so the two tiers never meet on met4. The integrating nodes and the mirror lines keep a free track on either side of theirs. Routing weights follow the order in which the nets matter:

| Nets | Weight |
|---|---|
| v1, v2, c1top, c2top, cr, cr2 | 10 |
| mirror lines (gates of supply devices that a device drains) | 8 |
| iin | 6 |
| other nets | 3 |
| bias lines and ports that reach gates alone | 1 |

Sources on the row's supply are strapped to the tap rail on met1, and the rails meet a vdd and a vss met3 spine at the bay's left edge. The spines run out to a vdd and a vss met2 bus beyond each tier, and two met3 straps left of the bays join the buses of both tiers. No supply track runs beside a signal track.

### 1.3 Matching

Matching is placed as follows:

| Structure | Drawing |
|---|---|
| Input pair | each device split in two halves, ABBA, a dummy at each end |
| Mirror array | devices of one model and length on a supply source whose gates share a mirror line (switch channels included), interleaved by drain, a one-finger dummy at each end; an array wider than its bay is cut into pieces, every other one reversed, each with its dummies |
| Mirror gates | one li strip along the gate connections of an array on one net, with one via stack at its middle member |
| Integrating capacitors | columns of up to seven equal units of one net in one array, C1 and C2 on the core side and Cr2 and Cr as their mirror image on the replica side |
| Matched OTAs | one drawing for OTA1, OTA3 and the two replica OTAs, mirrored where the floorplan asks |

Dummies have gate, drain and source strapped to their row's supply, so LVS drops them.

### 1.4 Replica balance

The replica's reading is compared with the core's f0, so the wiring on v1 and c1top together must equal that on cr, and v2 and c2top that on cr2. Both sides are estimated from the drawn area and fringe of every shape, with the first extraction style of the kit's Magic technology file, and the difference is added to cr and cr2 as ballast. The ballast is met2 under the bottom plates of the replica's own columns, joined through a via2 under each column's top-plate island, so nearly all of it is capacitance to vss. The estimate leaves out coupling, which Magic finds on the routed core side but hardly under the plates, so the ballast is made 1.25 times the estimated difference (BALLAST_FACTOR in layout/core.py). The factor was set against Magic's extraction of this revision and must be checked again when the floorplan changes.

## 2 Primitives

The devices are drawn by layout/devices.py from the kit's rules, which are met with margin in every part:

| Device | Drawing |
|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt | fingers of at most 4 um, source bus below, drain bus above, poly gate bar with its contacts 0.25 um off the diffusion, lvtn 0.18 um round the diffusion of lvt devices; a source on the supply is strapped down to the tap rail |
| dummy | one finger of the array's finger width and length, every terminal strapped to the tap rail |
| res_high_po | straight bar, 2 um contact slots at each head, 66/13 marker exactly the schematic length, rpm, psdm and npc |
| cap_mim_m3_1 | capm units stacked on one met3 plate, met4 top sheet on via3, the top pin on a met3 island 1.4 um clear of capm; a met3 bar over the plates' top edges joins them to the vss spine |
| taps | contacted p+ strip on vss along NMOS and resistor rows, n+ strip on vdd in the n-well of PMOS rows |

## 3 Use

The following commands build and check the layout from the project root:

| Command | Result |
|---|---|
| `python3 layout/core.py` | build/layout/core.gds and build/layout/core.spice, with the drawn estimate and the ballast of each balanced pair |
| `python3 layout/cells.py` | proof cells ota_leg, ota_core, tgate and passives in build/layout |
| `make picture` | the layout and its picture in doc/layout-core.png |
| `signoff run signoff/core.toml -j 2` | DRC, LVS, extraction and the core bench |
| `signoff extract signoff/core.toml core` | build/extracted/core.spice alone |
| `python3 layout/netcap.py build/extracted/core.spice [NET ...] --mim-unit 4.4` | wiring per net, also less what the MIM units carry |
| `python3 -m pytest -q tests/test_layout.py` | tests of the reader, the drawn geometry and the net capacitance report |

gdstk comes from PyPI (`python3 -m pip install gdstk`).

## 4 Results

The figures below come from the run of 25 December 2026 with signoff 1.6c on the netlists of this revision: `python3 layout/core.py`, then `signoff run signoff/core.toml -j 2` and `signoff extract signoff/core.toml core`. The core passed KLayout's and Magic's DRC with no error and matched its schematic in LVS. Its bounding box is 76,644 um2 (356.8 by 214.8 um, 465 devices), and Magic's capacitance-only extraction gives 4,150 fF of wiring in all.

A seven-unit column of 6.2 um units, drawn by layout/devices.py and extracted alone, carries 31.0 fF to vss by itself, which is 4.4 fF a unit. The capacitor nets below are given less that share, 92.4 fF for 21 units. The nets that matter carry the following wiring:

| Net | Wiring (fF) |
|---|---|
| v1, v2 | 52.8, 20.1 |
| c1top, c2top (less MIM) | 14.8, 15.9 |
| cr, cr2 (less MIM, ballast included) | 62.7, 36.2 |
| iin | 36.2 |
| na of OTA1, OTA3, replica OTAs | 12.6, 19.3, 12.6, 12.6 |
| pa, pb, na, nb of OTA_in | 25.2, 28.8, 17.4, 12.8 |
| pa, pb, na, nb of OTA2 | 23.4, 35.3, 17.5, 9.6 |
| vtail, vfold, vcp, vcn, vcm | 180, 179, 353, 135, 86 |

The replica balance holds within 5 fF:

| Pair | Core side (fF) | Replica side (fF) | Difference (fF) |
|---|---|---|---|
| v1 + c1top against cr | 160.0 | 155.1 | 4.9 |
| v2 + c2top against cr2 | 128.4 | 128.6 | -0.1 |

The band-pass response of the extracted core at code 32 and Q setting 1, from the core bench of the same run with the bias DAC as its schematic, is as follows:

| Corner | f0 (MHz) | Q |
|---|---|---|
| tt | 10.13 | 0.99 |
| ss_cold | 7.49 | 0.91 |
| ss_hot | 8.15 | 0.96 |
| ff_cold | 12.73 | 1.03 |
| ff_hot | 13.08 | 1.13 |

## 5 Limits

v1 carries 53 fF against the 40 fF aimed at. About 15 fF of it is in the device terminals, and most of the rest in the trunks that leave the middle rows of the two fast OTA bays and in the global channel. Since cr is balanced against v1 and c1top, it carries 63 fF of wiring (less MIM). The fast OTAs' mirror lines carry 10 to 35 fF against the 15 fF aimed at; pb of each has some 24 terminals, whose device parts alone take about 13 fF. na of OTA3 carries the output taps' feeder gate besides its own. The extracted Q is 1.13 at ff_hot and 0.91 at ss_cold. The ballast factor is set against one extraction and is not checked by the scripts. Antenna rules and density are not checked.
