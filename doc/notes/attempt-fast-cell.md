# Attempts on the fast cell: leg output resistance and the Q setting of 0.5

The first attempt on both rows is the drawn core of the third attempt: leg output resistance 0.37 (ss_hot) to 1.51 MOhm against 5 MOhm, and no f0_q_spread figure at any corner, because OTA2's delay at the Q setting of 0.5 was 5 to 7 ns at code 32. At q_sel 00 one diode unit carries the whole side current, and its L = 0.35 um main sits in triode (0.085 V across it against a Vdsat of 0.36 V at tt), so the line loses most of its gm.

Two redesigns of the fast cell and its legs were tried on 25 December in a separate checkout of commit d479979, on the schematic with the core from its schematic, with `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` and a copy of the configuration without the core's layout. Neither was taken into the design, because neither meets a row and each costs a row that holds now.

## Attempt 2: longer mains and wider cascodes

The PMOS mains of the diode units, feeders and legs went from L = 0.35 to 0.5 um, their cascodes from twice to six times the main width, and the matched cell's fold cascodes from 8/0.5 to 24/0.5 um.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| leg output resistance, MOhm, before and after | 1.12, 2.08 | 1.37, 2.44 | 0.37, 0.58 | 1.51, 2.63 | 0.65, 0.85 |
| stability, deg, before and after | 74.6, 69.9 | 77.6, 73.3 | 77.3, 72.0 | 70.5, 67.4 | 68.9, 62.7 |

OTA2's delay at q_sel 00 fell from 5.75 to 3.66 ns at code 32, tt, but the qspread fit still found a real root at 4.93 MHz. Mains of 4/0.5 um with 3/1 NMOS reached 3.18 MOhm at tt and cut the phase margin at ff_hot to 51.4 deg.

## Attempt 3: k steered by the input pair

The pair was cut in four segments (2.14, 1.52, 0.94 and 1.40 um) whose drains the q_sel lines cross to the other side's diode line through lvt switches, so every diode carries the whole side current at every setting. OTA2's delay then spread by at most 0.10 ns over the four settings at every corner (4.76 ns before at tt), and k held at 0.97 to 1.05 over codes 16 to 48. f0_q_spread still had no value at q_sel 00. With the C1 lead at W = 10 um in place of 26 um, code 16 at tt held within 0.35% at every setting, and ss_hot read -2.75%, so the lead does not follow the delay over the corners. The legs, now carrying twice the side current, fell to 0.14 (ss_hot) to 0.50 MOhm, and power rose from 0.585 to 0.726 mW at tt. A PMOS cascode gate loop gave legs of 5.8 to 13 MOhm at four corners and 2.8 MOhm at ss_hot, but cut k to 0.76 to 0.87 at ff_hot, where the lvt diode leaves its cascode no room.

## Bound

At 1.7 V with an output at 1.15 V each PMOS half of a leg has 0.55 V, of which the main takes about 0.35 V at the DAC's vcp, which leaves the cascode about 0.19 V against a Vdsat of 0.16 V. The matched cell's NMOS output mirror alone gives 0.22 uS at ss_hot and 0.85 V. Five MOhm at ss_hot needs a PMOS cascode bias that follows the mains' overdrive and a wider-swing NMOS output mirror. The Q settings need a lead that follows OTA2's delay over the corners, which the present PMOS lead, gated from the mirrors' gm, does not do.

The leg bench shorted the matched cell's mirror line to the fast cell's side-a line (both named na); it was mended afterwards, and on the cells with drawn fingers it reads 0.85 MOhm at tt and 0.26 MOhm at ss_hot.
