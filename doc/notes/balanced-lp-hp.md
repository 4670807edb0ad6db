# Balanced lp and hp outputs

OTA3's lp and hp currents came from class-A taps (ota_tap): each copied side a of OTA3 through its mirror line against a fixed current. Only one side of the pair reached the pin, so the tail, the side-a fold source and the DAC's bias lines reached lp at full weight, the second harmonic of side a was not cancelled, and the taps' feeder and PMOS stage put a pole near 25 MHz on lp. A review run of .noise at tt gave OTA3 with its taps about 40% of the input noise power.

The taps were replaced by two more instances of the matched cell on v2: lp takes gm·v2 (inputs v2 and vcm) and hp takes -gm·v2 (inputs swapped). Both sides of each pair now reach the pin at equal gain, as in the replica. At low frequency the loop forces OTA3's output current to follow the input, so OTA3's distortion is in v2, and its twin on lp undoes it to within their match. The change puts two matched cells in place of the taps' own stages and two more pair gates on v2.

## Results

The following table compares the CI run of commit bca80bd (taps) with runs of `signoff sim signoff/llanotune.toml BENCH --corner C --samples 0 -j 1` on 25 December on the twin cells, both on the extracted core with the same calibration input of 31.9 mV.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| f0 after calibration (MHz), taps | 9.95 | 9.71 | 9.62 | 10.31 | 9.97 |
| f0 after calibration (MHz), twins | 9.84 | 9.72 | 9.63 | 10.21 | 10.17 |
| code reached, twins | 26 | 39 | 39 | 18 | 18 |
| band-pass Q, taps | 1.043 | 0.997 | 1.016 | 1.087 | 1.161 |
| band-pass Q, twins | 0.982 | 0.951 | 0.965 | 1.010 | 1.073 |
| low-pass THD (%), taps | 0.93 | 0.98 | 0.82 | 1.95 | 0.62 |
| low-pass THD (%), twins | 0.24 | 0.22 | 0.13 | 0.65 | 0.27 |
| dynamic range (dB), taps | 31.1 | 31.1 | 29.1 | 33.5 | 31.4 |
| dynamic range (dB), twins | 34.3 | | 32.5 | | |

The supply power at tt rose from 0.72 to 0.75 mW (power bench). The ff_hot Q came inside 1.1 because lp no longer lags. The all-pass phase at f0 moved from -191.5 to -203.1 deg to -190.0 to -202.3 deg.

A trim of the calibration input to 31.65 mV, which would centre the five corners, moved ff_cold from code 18 to code 19 and its f0 from 10.21 to 10.53 MHz. At the ff corners a code step is about 3% of f0, so the input stays at 31.9 mV.
