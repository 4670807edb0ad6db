# Crossings

This folder holds a sign-off configuration that runs the shortest bench of each block (span, leg, stability, comp without mismatch samples, replica and ota) once at four corners that cross the ends of the specification's ranges. The locked corners keep these ends apart: slow devices go with high passives and fast devices with low passives, and fast devices see 1.9 V only.

| Corner | Devices | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.7 V | -40 C | typical |
| ff_hot_1v7 | ff | 1.7 V | 85 C | low |
| ss_hot_rc_low | ss | 1.7 V | 85 C | low |
| ff_cold_rc_high | ff | 1.9 V | -40 C | high |

`make crossings` runs it on 2 processes, outside CI. One run took 153 s. The configuration includes no locked limits. It restates the specification's limits that these benches carry and the project's own rows, so a miss shows as SIGNOFF FAIL and is recorded in the document "Block benches at the crossings of the ranges" with the run that gave it.

The cell list must follow the main sign-off configuration, and a block that gains a shorter bench there should get it here too.
