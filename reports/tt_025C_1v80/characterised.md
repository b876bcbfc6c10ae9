# Characterised cells at tt_025C_1v80

Written by `reflop report` from the results of `reflop characterise --cells dfxtp_1,inv_2 --corner tt_025C_1v80` at commit b7bfb04, and from `signoff run` (PASS, read from build/signoff/characterised/report.json).

## dfxtp_1

Gate area (sum of W times L): 1.8675 um^2. Wall time of the run: 19 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to Q rising_edge | 8 x 11 | 434 | 21 | 429 |

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.905, 2.372, 6.218, 16.297 | 17 | cell_fall at 1075.4 ps, 6.218 fF: 493.1 against 501.1 ps, 6.3 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 2.0342 | 2.0348 | 2 |
| D | 1.8274 | 1.8270 | 4 |

| Leakage when | pW |
|---|---|
| !CLK&!D&!Q | 16.510 |
| !CLK&D&!Q | 18.188 |
| CLK&!D&!Q | 12.367 |
| CLK&D&!Q | 20.489 |
| !CLK&!D&Q | 12.484 |
| !CLK&D&Q | 13.945 |
| CLK&!D&Q | 10.121 |
| CLK&D&Q | 18.088 |
| mean (cell_leakage_power) | 15.274 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 18.397 | 23.558 |
| D (outputs held) | 53.1 | none | 6.372 | 11.266 |
| CLK to Q | 53.1 | 0.500 | 37.242 | 40.921 |

signoff: 21 of 21 items of this cell passed.
The largest delay or slew error is 0.82% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 867.2 ps, ngspice 860.1 ps).

- pass leakage/mean: the cell's figure is 15.27 pW, and its states' are 10.12 to 20.49 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 42.59 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 43.27 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&Q: Liberty gives 10.12 pW; all sources in ngspice give 10.13 pW at the configured gmin and 10.13 pW at 1e-15
- pass leakage/CLK&D&!Q: Liberty gives 20.49 pW; all sources in ngspice give 20.48 pW at the configured gmin and 20.48 pW at 1e-15
- pass leakage/!CLK&!D&Q: Liberty gives 12.48 pW; all sources in ngspice give 12.44 pW at the configured gmin and 12.44 pW at 1e-15
- pass energy/D: rise_power plus fall_power from D, when 1, is 18.06 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 5.187 to 30.89 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 78.67 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 78.34 fJ beyond leakage and the load's CV2

## inv_2

Gate area (sum of W times L): 0.4950 um^2. Wall time of the run: 43 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| A to Y combinational | 24 x 25 | 3245 | 139 | 1663 |

Points added to the grid of A to Y, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.988, 2.918, 8.616, 25.442, 75.127, 221.836 | 199 | cell_fall at 1075.4 ps, 2.918 fF: 17.4 against 22.3 ps, 0.5 ps allowed |
| 2 | 70.5, 105.1, 162.4, 242.4, 374.4, 558.6, 863.1, 1287.7 | 0.744, 1.232, 2.197, 3.639, 6.488, 10.745, 19.158, 31.727, 56.569, 93.684, 167.039 | 117 | cell_fall at 1287.7 ps, 6.488 fF: 58.2 against 60.8 ps, 0.8 ps allowed |
| 3 | 756.9, 969.2, 1181.5, 1393.8 | 5.424 | 5 | cell_fall at 1393.8 ps, 5.424 fF: 41.9 against 42.6 ps, 0.5 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| A | 4.6972 | 4.6950 | 1 |

| Leakage when | pW |
|---|---|
| !A | 0.415 |
| A | 5.420 |
| mean (cell_leakage_power) | 2.917 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| A to Y | 53.1 | 0.500 | 11.273 | -3.542 |

signoff: 17 of 17 items of this cell passed.
The largest delay or slew error is 0.57% (sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between, table 30.9 ps, ngspice 31.1 ps).

- pass leakage/mean: the cell's figure is 2.917 pW, and its states' are 0.4147 to 5.42 pW
- pass leakage/!A: Liberty gives 0.4147 pW; all sources in ngspice give 0.4149 pW at the configured gmin and 0.4149 pW at 1e-15
- pass leakage/A: Liberty gives 5.42 pW; all sources in ngspice give 5.42 pW at the configured gmin and 5.42 pW at 1e-15
- pass energy/Y: rise_power plus fall_power from A, when 1, is 9.128 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 9.102 fJ beyond leakage and the load's CV2

signoff reference, tt_025C_1v80/extracted: pass, 6.6458 % (at most 10), the median of 2752 entries; sky130_fd_sc_hd__inv_2 is furthest, at 6.91%.
