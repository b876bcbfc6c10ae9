# Characterised cells at tt_025C_1v80

Written by `reflop report` from the results of `reflop characterise --cells dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2,inv_2 --corner tt_025C_1v80` at commit e63d145, and from `signoff run` (PASS, read from build/signoff/characterised/report.json).

## dfxtp_1

Gate area (sum of W times L): 1.8675 um^2. Wall time of the run: 123 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to Q rising_edge | 8 x 11 | 316 | 16 | 237 |

Arcs in all: 316 transients, 237 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 421 transients in 32 jobs, 315 s of ngspice CPU, and 0 jobs read from the cache.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.905, 2.372, 6.218, 16.297 | 17 | cell_fall at 1075.4 ps, 6.218 fF: 493.1 against 501.1 ps, 6.3 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 2.0368 | 2.0348 | 2 |
| D | 1.8273 | 1.8270 | 4 |

| Leakage when | pW |
|---|---|
| !CLK&!D&!Q | 16.510 |
| !CLK&D&!Q | 18.188 |
| CLK&!D&!Q | 12.368 |
| CLK&D&!Q | 20.490 |
| !CLK&!D&Q | 12.484 |
| !CLK&D&Q | 13.944 |
| CLK&!D&Q | 10.121 |
| CLK&D&Q | 18.088 |
| mean (cell_leakage_power) | 15.274 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 18.365 | 23.548 |
| D (outputs held) | 53.1 | none | 6.292 | 11.261 |
| CLK to Q | 53.1 | 0.500 | 37.242 | 40.928 |

signoff: 21 of 21 items of this cell passed.
Against the kit's tables, the median delay and slew error is 4.92% over 352 entries (from signoff's reference comparison).
The largest delay or slew error is 0.82% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 867.2 ps, ngspice 860.1 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.82% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 867.2 ps, ngspice 860.1 ps).

- pass leakage/mean: the cell's figure is 15.27 pW, and its states' are 10.12 to 20.49 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 42.55 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 43.27 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&Q: Liberty gives 10.12 pW; all sources in ngspice give 10.13 pW at the configured gmin and 10.13 pW at 1e-15
- pass leakage/CLK&D&!Q: Liberty gives 20.49 pW; all sources in ngspice give 20.48 pW at the configured gmin and 20.48 pW at 1e-15
- pass leakage/!CLK&!D&Q: Liberty gives 12.48 pW; all sources in ngspice give 12.44 pW at the configured gmin and 12.44 pW at 1e-15
- pass energy/D: rise_power plus fall_power from D, when 1, is 18 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 5.187 to 30.89 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 78.68 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 78.34 fJ beyond leakage and the load's CV2

## dfrtp_4

Gate area (sum of W times L): 2.7540 um^2. Wall time of the run: 442 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to Q rising_edge | 13 x 12 | 576 | 26 | 451 |
| RESET_B to Q clear | 25 x 16 | 1554 | 75 | 1076 |

Arcs in all: 2130 transients, 1527 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 2324 transients in 132 jobs, 1693 s of ngspice CPU, and 0 jobs read from the cache.

Side states of RESET_B to Q, screened at two grid points and at the four corners (delays in ps, rise/fall):

| Side state | Delays |
|---|---|
| fall !CLK&!D | 294.7, 380.3, 276.2, 820.4, 913.6, 1482.8 |
| fall !CLK&D | 294.7, 380.3, 276.2, 820.4, 913.6, 1482.8 |
| fall CLK&!D | 295.2, 380.9, 276.6, 824.4, 923.5, 1435.8 |
| fall CLK&D | 295.2, 380.9, 276.6, 824.4, 923.5, 1435.8 |

Run on the grid: fall !CLK&!D.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 1.054, 3.386, 10.883, 34.978, 112.419 | 24 | cell_fall at 1075.4 ps, 112.419 fF: 824.2 against 837.4 ps, 10.5 ps allowed |

Points added to the grid of RESET_B to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 1.054, 3.386, 10.883, 34.978, 112.419, 361.320 | 56 | fall_transition at 1075.4 ps, 112.419 fF: 178.0 against 171.7 ps, 2.1 ps allowed |
| 2 | 13.3, 19.8, 30.6, 45.6, 70.5, 105.1, 162.4, 242.4, 374.4, 558.6, 863.1, 1287.7 | 13.742, 25.789, 44.166 | 30 | fall_transition at 863.1 ps, 16.601 fF: 93.9 against 92.1 ps, 1.2 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 2.0707 | 2.0686 | 4 |
| D | 2.1496 | 2.1493 | 6 |
| RESET_B | 3.7995 | 3.7602 | 4 |

| Leakage when | pW |
|---|---|
| !CLK&!D&!RESET_B&!Q | 24.510 |
| !CLK&!D&RESET_B&!Q | 24.524 |
| !CLK&D&!RESET_B&!Q | 26.151 |
| !CLK&D&RESET_B&!Q | 26.185 |
| CLK&!D&!RESET_B&!Q | 20.383 |
| CLK&!D&RESET_B&!Q | 20.389 |
| CLK&D&!RESET_B&!Q | 28.505 |
| CLK&D&RESET_B&!Q | 28.510 |
| !CLK&!D&RESET_B&Q | 18.544 |
| !CLK&D&RESET_B&Q | 19.961 |
| CLK&!D&RESET_B&Q | 16.255 |
| CLK&D&RESET_B&Q | 24.222 |
| mean (cell_leakage_power) | 23.178 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 17.011 | 25.992 |
| D (outputs held) | 53.1 | none | 5.971 | 12.578 |
| CLK to Q | 53.1 | 0.500 | 52.898 | 56.681 |
| RESET_B to Q | 53.1 | 0.500 | none | 45.917 |
| RESET_B (outputs held) | 53.1 | none | -5.234 | 5.469 |

signoff: 27 of 27 items of this cell passed.
Against the kit's tables, the median delay and slew error is 2.55% over 1424 entries (from signoff's reference comparison).
The largest delay or slew error is 10.47% (sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/slew/RESET_B-Q/fall/between, table 96.0 ps, ngspice 86.9 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 1.01% (sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/slew/CLK-Q/fall/between, table 93.1 ps, ngspice 94.1 ps).

- pass leakage/mean: the cell's figure is 23.18 pW, and its states' are 16.25 to 28.51 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 43.65 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 44.77 fJ beyond leakage and the load's CV2
- pass energy/RESET_B: rise_power plus fall_power from RESET_B, when 1, is 0.2555 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give -0.003566 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&RESET_B&Q: Liberty gives 16.25 pW; all sources in ngspice give 16.25 pW at the configured gmin and 16.25 pW at 1e-15
- pass leakage/CLK&D&RESET_B&!Q: Liberty gives 28.51 pW; all sources in ngspice give 28.49 pW at the configured gmin and 28.49 pW at 1e-15
- pass leakage/CLK&D&RESET_B&Q: Liberty gives 24.22 pW; all sources in ngspice give 24.22 pW at the configured gmin and 24.22 pW at 1e-15
- pass energy/D: rise_power plus fall_power from D, when 1, is 19.03 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 5.378 to 32.99 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 110 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 109.4 fJ beyond leakage and the load's CV2

## sdfxtp_2

Gate area (sum of W times L): 2.7840 um^2. Wall time of the run: 276 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to Q rising_edge | 8 x 12 | 378 | 25 | 448 |

Arcs in all: 378 transients, 448 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 907 transients in 141 jobs, 970 s of ngspice CPU, and 0 jobs read from the cache.

Side states of CLK to Q, screened at two grid points and at the four corners (delays in ps, rise/fall):

| Side state | Delays |
|---|---|
| rise !D&SCD&SCE, fall !D&!SCD&!SCE | 295.0/315.1, 370.7/375.9, 279.2/299.4, 1422.7/819.3, 500.9/512.5, 1646.9/1040.2 |
| rise D&!SCD&!SCE, fall !D&!SCD&SCE | 295.0/315.1, 370.7/376.0, 279.2/299.4, 1422.7/819.2, 500.9/512.6, 1646.9/1040.2 |
| rise D&SCD&!SCE, fall !D&SCD&!SCE | 295.0/315.1, 370.7/375.9, 279.2/299.4, 1422.7/819.3, 500.9/512.5, 1646.9/1040.2 |
| rise D&SCD&SCE, fall D&!SCD&SCE | 295.1/315.1, 370.8/375.9, 279.3/299.3, 1422.8/819.2, 500.9/512.6, 1646.9/1040.2 |

Run on the grid: rise D&SCD&SCE, fall !D&!SCD&SCE.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.979, 2.858, 8.339, 24.331, 70.993 | 18 | cell_fall at 1075.4 ps, 8.339 fF: 504.2 against 512.5 ps, 6.4 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 2.0368 | 2.0348 | 8 |
| D | 1.7937 | 1.7937 | 16 |
| SCD | 1.9535 | 1.9532 | 16 |
| SCE | 4.2123 | 4.2128 | 16 |

| Leakage when | pW |
|---|---|
| !CLK&!D&!SCD&!SCE&!Q | 19.287 |
| !CLK&!D&!SCD&SCE&!Q | 21.829 |
| !CLK&!D&SCD&!SCE&!Q | 19.334 |
| !CLK&!D&SCD&SCE&!Q | 19.716 |
| !CLK&D&!SCD&!SCE&!Q | 22.072 |
| !CLK&D&!SCD&SCE&!Q | 21.804 |
| !CLK&D&SCD&!SCE&!Q | 22.093 |
| !CLK&D&SCD&SCE&!Q | 22.175 |
| CLK&!D&!SCD&!SCE&!Q | 15.143 |
| CLK&!D&!SCD&SCE&!Q | 17.684 |
| CLK&!D&SCD&!SCE&!Q | 15.190 |
| CLK&!D&SCD&SCE&!Q | 22.016 |
| CLK&D&!SCD&!SCE&!Q | 24.372 |
| CLK&D&!SCD&SCE&!Q | 17.660 |
| CLK&D&SCD&!SCE&!Q | 24.394 |
| CLK&D&SCD&SCE&!Q | 24.475 |
| !CLK&!D&!SCD&!SCE&Q | 12.784 |
| !CLK&!D&!SCD&SCE&Q | 15.244 |
| !CLK&!D&SCD&!SCE&Q | 12.804 |
| !CLK&!D&SCD&SCE&Q | 12.964 |
| !CLK&D&!SCD&!SCE&Q | 15.320 |
| !CLK&D&!SCD&SCE&Q | 15.246 |
| !CLK&D&SCD&!SCE&Q | 15.313 |
| !CLK&D&SCD&SCE&Q | 15.401 |
| CLK&!D&!SCD&!SCE&Q | 10.430 |
| CLK&!D&!SCD&SCE&Q | 12.889 |
| CLK&!D&SCD&!SCE&Q | 10.450 |
| CLK&!D&SCD&SCE&Q | 17.115 |
| CLK&D&!SCD&!SCE&Q | 19.472 |
| CLK&D&!SCD&SCE&Q | 12.874 |
| CLK&D&SCD&!SCE&Q | 19.465 |
| CLK&D&SCD&SCE&Q | 19.553 |
| mean (cell_leakage_power) | 17.705 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 19.029 | 23.098 |
| D (outputs held) | 53.1 | none | 3.359 | 8.025 |
| CLK to Q | 53.1 | 0.500 | 43.309 | 46.401 |
| SCD (outputs held) | 53.1 | none | 3.354 | 11.004 |
| SCE (outputs held) | 53.1 | none | 6.125 | 18.063 |

signoff: 25 of 25 items of this cell passed.
Against the kit's tables, the median delay and slew error is 2.96% over 384 entries (from signoff's reference comparison).
The largest delay or slew error is 0.83% (sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/slew/CLK-Q/fall, table 24.9 ps, ngspice 25.2 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.35% (sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/slew/CLK-Q/fall, table 24.9 ps, ngspice 25.0 ps).

- pass leakage/mean: the cell's figure is 17.71 pW, and its states' are 10.43 to 24.47 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 42.76 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 43.48 fJ beyond leakage and the load's CV2
- pass energy/SCD: rise_power plus fall_power from SCD, when 1, is 14.55 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 17.05 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&!SCD&!SCE&Q: Liberty gives 10.43 pW; all sources in ngspice give 10.4 pW at the configured gmin and 10.4 pW at 1e-15
- pass leakage/CLK&D&SCD&SCE&!Q: Liberty gives 24.47 pW; all sources in ngspice give 24.44 pW at the configured gmin and 24.44 pW at 1e-15
- pass leakage/CLK&D&SCD&SCE&Q: Liberty gives 19.55 pW; all sources in ngspice give 19.55 pW at the configured gmin and 19.55 pW at 1e-15
- pass energy/D: rise_power plus fall_power from D, when 1, is 11.59 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give -0.3315 to 22.81 fJ beyond leakage and the load's CV2
- pass energy/SCE: rise_power plus fall_power from SCE, when 1, is 25.23 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 12.21 to 51.86 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 90.18 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 89.18 fJ beyond leakage and the load's CV2

## edfxtp_1

Gate area (sum of W times L): 2.5740 um^2. Wall time of the run: 241 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to Q rising_edge | 13 x 12 | 576 | 26 | 524 |

Arcs in all: 576 transients, 524 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 817 transients in 74 jobs, 773 s of ngspice CPU, and 0 jobs read from the cache.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.911, 2.410, 6.375, 16.863, 44.602 | 33 | fall_transition at 122.5 ps, 16.863 fF: 145.8 against 148.8 ps, 1.9 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 2.0366 | 2.0347 | 6 |
| D | 1.9862 | 1.9864 | 8 |
| DE | 3.7106 | 3.7101 | 8 |

| Leakage when | pW |
|---|---|
| !CLK&!D&!DE&!Q | 10.793 |
| !CLK&!D&DE&!Q | 13.284 |
| !CLK&D&!DE&!Q | 10.812 |
| !CLK&D&DE&!Q | 17.676 |
| CLK&!D&!DE&!Q | 10.850 |
| CLK&!D&DE&!Q | 13.342 |
| CLK&D&!DE&!Q | 10.870 |
| CLK&D&DE&!Q | 20.098 |
| !CLK&!D&!DE&Q | 14.158 |
| !CLK&!D&DE&Q | 12.455 |
| !CLK&D&!DE&Q | 16.619 |
| !CLK&D&DE&Q | 19.124 |
| CLK&!D&!DE&Q | 18.359 |
| CLK&!D&DE&Q | 14.273 |
| CLK&D&!DE&Q | 20.819 |
| CLK&D&DE&Q | 23.323 |
| mean (cell_leakage_power) | 15.429 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 21.651 | 26.623 |
| D (outputs held) | 53.1 | none | 4.928 | 10.315 |
| DE (outputs held) | 53.1 | none | 7.334 | 18.833 |
| CLK to Q | 53.1 | 0.500 | 46.975 | 47.246 |

signoff: 23 of 23 items of this cell passed.
Against the kit's tables, the median delay and slew error is 7.06% over 624 entries (from signoff's reference comparison).
The largest delay or slew error is 0.26% (sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 624.2 ps, ngspice 625.8 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.26% (sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 624.2 ps, ngspice 625.8 ps).

- pass leakage/mean: the cell's figure is 15.43 pW, and its states' are 10.79 to 23.32 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 48.88 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 49.82 fJ beyond leakage and the load's CV2
- pass energy/D: rise_power plus fall_power from D, when 1, is 15.45 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 14.8 fJ beyond leakage and the load's CV2
- pass leakage/!CLK&!D&!DE&!Q: Liberty gives 10.79 pW; all sources in ngspice give 10.76 pW at the configured gmin and 10.76 pW at 1e-15
- pass leakage/CLK&D&DE&Q: Liberty gives 23.32 pW; all sources in ngspice give 23.33 pW at the configured gmin and 23.33 pW at 1e-15
- pass leakage/!CLK&D&!DE&Q: Liberty gives 16.62 pW; all sources in ngspice give 16.6 pW at the configured gmin and 16.6 pW at 1e-15
- pass energy/DE: rise_power plus fall_power from DE, when 1, is 27.02 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 11.14 to 59.97 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 94.67 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 92.09 fJ beyond leakage and the load's CV2

## dlxtp_1

Gate area (sum of W times L): 1.4820 um^2. Wall time of the run: 161 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| D to Q combinational | 8 x 10 | 286 | 14 | 124 |
| GATE to Q rising_edge | 8 x 11 | 316 | 16 | 213 |

Arcs in all: 602 transients, 337 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 738 transients in 45 jobs, 427 s of ngspice CPU, and 0 jobs read from the cache.

Points added to the grid of D to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.904, 2.365, 6.186 | 5 | cell_fall at 1075.4 ps, 6.186 fF: 536.0 against 543.2 ps, 6.8 ps allowed |

Points added to the grid of GATE to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.904, 2.365, 6.186, 16.182 | 15 | cell_fall at 1075.4 ps, 6.186 fF: 425.9 against 432.9 ps, 5.4 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| D | 2.0422 | 2.0420 | 2 |
| GATE | 1.9828 | 1.9803 | 2 |

| Leakage when | pW |
|---|---|
| !D&!GATE&!Q | 9.827 |
| !D&GATE&!Q | 9.789 |
| D&!GATE&!Q | 12.359 |
| !D&!GATE&Q | 5.767 |
| D&!GATE&Q | 8.221 |
| D&GATE&Q | 8.212 |
| mean (cell_leakage_power) | 9.029 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| D (outputs held) | 53.1 | none | 2.013 | 7.976 |
| GATE (outputs held) | 53.1 | none | 10.421 | 17.339 |
| D to Q | 53.1 | 0.500 | 22.822 | 28.880 |
| GATE to Q | 53.1 | 0.500 | 29.576 | 31.149 |

signoff: 28 of 28 items of this cell passed.
Against the kit's tables, the median delay and slew error is 5.98% over 672 entries (from signoff's reference comparison).
The largest delay or slew error is 0.82% (sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/delay/D-Q/fall/between, table 245.8 ps, ngspice 247.8 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.82% (sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/delay/D-Q/fall/between, table 245.8 ps, ngspice 247.8 ps).

- pass leakage/mean: the cell's figure is 9.029 pW, and its states' are 5.767 to 12.36 pW
- pass energy/D: rise_power plus fall_power from D, when 1, is 10.75 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 11.09 fJ beyond leakage and the load's CV2
- pass energy/GATE: rise_power plus fall_power from GATE, when 1, is 28.49 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 28.98 fJ beyond leakage and the load's CV2
- pass leakage/!D&!GATE&Q: Liberty gives 5.767 pW; all sources in ngspice give 5.763 pW at the configured gmin and 5.763 pW at 1e-15
- pass leakage/D&!GATE&!Q: Liberty gives 12.36 pW; all sources in ngspice give 12.36 pW at the configured gmin and 12.36 pW at 1e-15
- pass energy/Q: rise_power plus fall_power from D, when 1, is 52.52 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 52.61 fJ beyond leakage and the load's CV2

## dlclkp_2

Gate area (sum of W times L): 1.9110 um^2. Wall time of the run: 86 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| CLK to GCLK combinational | 10 x 13 | 477 | 23 | 182 |

Arcs in all: 477 transients, 182 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 556 transients in 33 jobs, 232 s of ngspice CPU, and 0 jobs read from the cache.

Points added to the grid of CLK to GCLK, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 202.4, 466.5, 1075.4 | 0.974, 2.823, 8.178, 23.695, 68.651, 198.898 | 53 | cell_rise at 1075.4 ps, 2.823 fF: 282.8 against 291.3 ps, 3.6 ps allowed |

| Pin | Rise fF | Fall fF | States |
|---|---|---|---|
| CLK | 4.3182 | 4.3213 | 1 |
| GATE | 1.8187 | 1.7571 | 2 |

| Leakage when | pW |
|---|---|
| !CLK&!GATE&!GCLK | 10.887 |
| CLK&!GATE&!GCLK | 10.899 |
| CLK&GATE&!GCLK | 10.950 |
| !CLK&GATE&!GCLK | 12.499 |
| CLK&!GATE&GCLK | 12.649 |
| CLK&GATE&GCLK | 12.646 |
| mean (cell_leakage_power) | 11.755 |

| Internal energy | Slew ps | Load fF | Rise fJ | Fall fJ |
|---|---|---|---|---|
| CLK (outputs held) | 53.1 | none | 5.478 | 20.749 |
| GATE (outputs held) | 53.1 | none | -3.024 | 3.035 |
| CLK to GCLK | 53.1 | 0.500 | 22.590 | 35.003 |

signoff: 20 of 20 items of this cell passed.
Against the kit's tables, the median delay and slew error is 1.83% over 520 entries (from signoff's reference comparison).
The largest delay or slew error is 0.76% (sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/delay/CLK-GCLK/fall, table 488.5 ps, ngspice 492.2 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.76% (sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/delay/CLK-GCLK/fall, table 488.5 ps, ngspice 492.2 ps).

- pass leakage/mean: the cell's figure is 11.76 pW, and its states' are 10.89 to 12.65 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 27.04 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 27.46 fJ beyond leakage and the load's CV2
- pass leakage/!CLK&!GATE&!GCLK: Liberty gives 10.89 pW; all sources in ngspice give 10.84 pW at the configured gmin and 10.84 pW at 1e-15
- pass leakage/CLK&!GATE&GCLK: Liberty gives 12.65 pW; all sources in ngspice give 12.65 pW at the configured gmin and 12.65 pW at 1e-15
- pass energy/GATE: rise_power plus fall_power from GATE, when 1, is 0.02891 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 0.05102 to 35 fJ beyond leakage and the load's CV2
- pass energy/GCLK: rise_power plus fall_power from CLK, when 1, is 58.8 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 58.7 fJ beyond leakage and the load's CV2

## inv_2

Gate area (sum of W times L): 0.4950 um^2. Wall time of the run: 56 s on 6 workers (cached jobs are not run again).

| Arc | Grid | Transients | Jobs | ngspice CPU s |
|---|---|---|---|---|
| A to Y combinational | 24 x 26 | 2399 | 103 | 183 |

Arcs in all: 2399 transients, 183 s of ngspice CPU.
Every deck of the cell (arcs, pins, leakage, energy): 2451 transients in 108 jobs, 191 s of ngspice CPU, and 0 jobs read from the cache.

Points added to the grid of A to Y, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.988, 2.918, 8.616, 25.442, 75.127, 221.836 | 202 | cell_fall at 1075.4 ps, 2.918 fF: 17.4 against 22.3 ps, 0.5 ps allowed |
| 2 | 70.5, 105.1, 162.4, 242.4, 374.4, 558.6, 863.1, 1287.7 | 0.744, 1.232, 2.197, 3.639, 6.488, 10.745, 19.158, 31.727, 56.569, 93.684, 167.039, 276.634 | 120 | cell_fall at 1287.7 ps, 6.488 fF: 58.2 against 60.7 ps, 0.8 ps allowed |
| 3 | 756.9, 969.2, 1181.5, 1393.8 | 5.424 | 5 | cell_fall at 1393.8 ps, 5.424 fF: 41.8 against 42.5 ps, 0.5 ps allowed |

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
Against the kit's tables, the median delay and slew error is 7.01% over 2496 entries (from signoff's reference comparison).
The largest delay or slew error is 0.46% (sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between, table 31.0 ps, ngspice 31.1 ps), against the end of signoff's ngspice range farther from the table.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.46% (sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between, table 31.0 ps, ngspice 31.1 ps).

- pass leakage/mean: the cell's figure is 2.917 pW, and its states' are 0.4148 to 5.42 pW
- pass leakage/!A: Liberty gives 0.4148 pW; all sources in ngspice give 0.4149 pW at the configured gmin and 0.4149 pW at 1e-15
- pass leakage/A: Liberty gives 5.42 pW; all sources in ngspice give 5.42 pW at the configured gmin and 5.42 pW at 1e-15
- pass energy/Y: rise_power plus fall_power from A, when 1, is 9.128 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 9.102 fJ beyond leakage and the load's CV2

signoff reference, tt_025C_1v80/extracted: pass, 4.6326 % (at most 10), the median of 6472 entries; sky130_fd_sc_hd__edfxtp_1 is furthest, at 7.06%.
