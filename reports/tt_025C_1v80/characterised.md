# Characterised cells at tt_025C_1v80

Written by `reflop report` from the results of `reflop characterise --cells dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2,inv_2 --corner tt_025C_1v80` at commit b6baa7c, and from `signoff run` (PASS, read from build/signoff/characterised/report.json).

## dfxtp_1

Gate area (sum of W times L): 1.8675 um^2. Wall time of the run: 26 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | 8 x 15 | 8 x 12 | 439 | 24 | 663 | 0.005 (fall_transition at 10.0 ps, 0.182 fF: 16.64 against 16.63 ps) |

Arcs in all: 439 transients, 663 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| dfxtp_1 | grid | 0 | 4 | 0 | 0 | 1 |
| dfxtp_1 | refinement probes | 0 | 16 | 0 | 0 | 2 |
| dfxtp_1 | quarter-step check | 0 | 4 | 0 | 0 | 0 |
| dfxtp_1 | pins | 0 | 6 | 0 | 0 | 1 |
| dfxtp_1 | leakage | 0 | 1 | 0 | 0 | 0 |
| dfxtp_1 | energy | 2 | 7 | 25 | 21 | 22 |
| dfxtp_1 | all | 2 | 38 | 25 | 21 | 25 |

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.341, 0.905, 2.372, 6.218, 16.297, 42.713 | 22 | cell_fall at 1075.4 ps, 6.218 fF: 493.1 against 501.1 ps, 6.3 ps allowed |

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
| CLK (outputs held) | 53.1 | none | 18.367 | 23.547 |
| D (outputs held) | 53.1 | none | 6.292 | 11.261 |
| CLK to Q (whole event) | 53.1 | 0.500 | 37.243 | 40.929 |

signoff: 21 of 21 items of this cell passed.
Against the kit's tables, the median delay and slew error is 4.85% over 384 entries (from signoff's reference comparison).
The largest delay or slew error is 0.30% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/slew/CLK-Q/fall, table 52.5 ps, ngspice 52.6 ps).
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.30% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/slew/CLK-Q/fall, table 52.5 ps, ngspice 52.6 ps).

- pass leakage/mean: the cell's figure is 15.27 pW, and its states' are 10.12 to 20.49 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 42.55 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 43.27 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&Q: Liberty gives 10.12 pW; all sources in ngspice give 10.13 pW at the configured gmin and 10.13 pW at 1e-15
- pass leakage/CLK&D&!Q: Liberty gives 20.49 pW; all sources in ngspice give 20.48 pW at the configured gmin and 20.48 pW at 1e-15
- pass leakage/!CLK&!D&Q: Liberty gives 12.48 pW; all sources in ngspice give 12.44 pW at the configured gmin and 12.44 pW at 1e-15
- pass energy/D: rise_power plus fall_power from D, when 1, is 30.67 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 5.187 to 30.89 fJ beyond leakage and the load's CV2
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 41.45 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 78.34 fJ beyond leakage and the load's CV2

## dfrtp_4

Gate area (sum of W times L): 2.7540 um^2. Wall time of the run: 46 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | 13 x 15 | 13 x 12 | 729 | 36 | 754 | 0.007 (rise_transition at 10.0 ps, 0.182 fF: 39.55 against 39.54 ps) |
| RESET_B to Q clear | 25 x 19 | 25 x 16 | 1848 | 92 | 1533 | 0.001 (cell_fall at 10.0 ps, 0.182 fF: 274.46 against 274.47 ps) |

Arcs in all: 2577 transients, 2286 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| dfrtp_4 | side-state screens | 0 | 8 | 0 | 0 | 1 |
| dfrtp_4 | grid | 0 | 9 | 0 | 0 | 2 |
| dfrtp_4 | refinement probes | 0 | 103 | 0 | 0 | 11 |
| dfrtp_4 | quarter-step check | 0 | 8 | 0 | 0 | 0 |
| dfrtp_4 | pins | 0 | 14 | 0 | 0 | 1 |
| dfrtp_4 | leakage | 0 | 1 | 0 | 0 | 0 |
| dfrtp_4 | energy | 4 | 12 | 50 | 31 | 31 |
| dfrtp_4 | all | 4 | 155 | 50 | 31 | 45 |

Side states of RESET_B to Q, screened at two grid points and at the four corners (delays in ps, rise/fall):

| Side state | Delays |
|---|---|
| fall !CLK&!D | 293.0, 380.3, 274.5, 1130.9, 911.4, 1793.1 |
| fall !CLK&D | 293.0, 380.3, 274.5, 1130.9, 911.4, 1793.1 |
| fall CLK&!D | 293.4, 380.9, 274.8, 1134.9, 922.0, 1745.8 |
| fall CLK&D | 293.4, 380.9, 274.8, 1134.9, 922.0, 1745.8 |

Run on the grid: fall !CLK&D.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.341, 1.054, 3.386, 10.883, 34.978, 112.419 | 26 | cell_fall at 1075.4 ps, 112.419 fF: 823.8 against 837.2 ps, 10.5 ps allowed |

Points added to the grid of RESET_B to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.341, 1.054, 3.386, 10.883, 34.978, 112.419, 361.320 | 57 | fall_transition at 1500.0 ps, 34.978 fF: 131.2 against 136.3 ps, 1.7 ps allowed |
| 2 | 13.3, 19.8, 30.6, 45.6, 70.5, 105.1, 162.4, 242.4, 374.4, 558.6, 863.1, 1287.7 | 13.742, 25.789, 44.166 | 30 | fall_transition at 863.1 ps, 34.978 fF: 115.4 against 113.3 ps, 1.4 ps allowed |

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
| CLK (outputs held) | 53.1 | none | 17.007 | 25.993 |
| D (outputs held) | 53.1 | none | 5.974 | 12.579 |
| CLK to Q (whole event) | 53.1 | 0.500 | 52.841 | 56.682 |
| RESET_B to Q (whole event) | 53.1 | 0.500 | none | 45.917 |
| RESET_B (outputs held) | 53.1 | none | -5.219 | 5.470 |

signoff: 27 of 27 items of this cell passed.
Against the kit's tables, the median delay and slew error is 2.55% over 1424 entries (from signoff's reference comparison).
The largest delay or slew error is 10.45%, against another side state than the one nearest the table (sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/slew/RESET_B-Q/fall/between, table 95.9 ps, ngspice 86.9 ps). signoff's ngspice range over the side states is 86.9 to 95.4 ps there, and the table lies outside it.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 1.01% (sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/slew/CLK-Q/fall/between, table 93.1 ps, ngspice 94.1 ps).

- pass leakage/mean: the cell's figure is 23.18 pW, and its states' are 16.25 to 28.51 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 43.65 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 44.77 fJ beyond leakage and the load's CV2
- pass energy/D: rise_power plus fall_power from D, when 1, is 32.48 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 32.09 fJ beyond leakage and the load's CV2
- pass energy/RESET_B: rise_power plus fall_power from RESET_B, when 1, is 0.2555 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give -0.003566 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&RESET_B&Q: Liberty gives 16.25 pW; all sources in ngspice give 16.25 pW at the configured gmin and 16.25 pW at 1e-15
- pass leakage/CLK&D&RESET_B&!Q: Liberty gives 28.51 pW; all sources in ngspice give 28.49 pW at the configured gmin and 28.49 pW at 1e-15
- pass leakage/CLK&D&RESET_B&Q: Liberty gives 24.22 pW; all sources in ngspice give 24.22 pW at the configured gmin and 24.22 pW at 1e-15
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 75.52 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 109.4 fJ beyond leakage and the load's CV2

## sdfxtp_2

Gate area (sum of W times L): 2.7840 um^2. Wall time of the run: 40 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | 8 x 15 | 8 x 12 | 467 | 32 | 925 | 0.006 (rise_transition at 1500.0 ps, 0.182 fF: 20.05 against 20.04 ps) |

Arcs in all: 467 transients, 925 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| sdfxtp_2 | side-state screens | 0 | 8 | 0 | 0 | 1 |
| sdfxtp_2 | grid | 0 | 4 | 0 | 0 | 1 |
| sdfxtp_2 | refinement probes | 0 | 16 | 0 | 0 | 1 |
| sdfxtp_2 | quarter-step check | 0 | 4 | 0 | 0 | 0 |
| sdfxtp_2 | pins | 0 | 56 | 0 | 0 | 5 |
| sdfxtp_2 | leakage | 0 | 1 | 0 | 0 | 0 |
| sdfxtp_2 | energy | 2 | 57 | 25 | 27 | 32 |
| sdfxtp_2 | all | 2 | 146 | 25 | 27 | 40 |

Side states of CLK to Q, screened at two grid points and at the four corners (delays in ps, rise/fall):

| Side state | Delays |
|---|---|
| rise !D&SCD&SCE, fall !D&!SCD&!SCE | 293.0/313.4, 370.7/375.9, 277.2/297.7, 2220.2/1166.6, 498.9/510.8, 2441.7/1380.9 |
| rise D&!SCD&!SCE, fall !D&!SCD&SCE | 293.0/313.4, 370.7/376.0, 277.2/297.6, 2220.2/1166.6, 498.9/510.8, 2441.7/1381.0 |
| rise D&SCD&!SCE, fall !D&SCD&!SCE | 293.0/313.4, 370.7/375.9, 277.2/297.7, 2220.2/1166.6, 498.9/510.8, 2441.7/1380.9 |
| rise D&SCD&SCE, fall D&!SCD&SCE | 293.1/313.3, 370.8/375.9, 277.3/297.6, 2220.3/1166.5, 498.9/510.8, 2441.7/1381.0 |

Run on the grid: rise D&SCD&SCE, fall !D&!SCD&SCE.

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.341, 0.979, 2.858, 8.339, 24.331, 70.993 | 22 | cell_fall at 1075.4 ps, 8.339 fF: 504.2 against 512.5 ps, 6.4 ps allowed |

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
| D (outputs held) | 53.1 | none | 3.360 | 8.026 |
| CLK to Q (whole event) | 53.1 | 0.500 | 43.306 | 46.402 |
| SCD (outputs held) | 53.1 | none | 3.354 | 11.005 |
| SCE (outputs held) | 53.1 | none | 6.125 | 18.063 |

signoff: 25 of 25 items of this cell passed.
Against the kit's tables, the median delay and slew error is 2.96% over 384 entries (from signoff's reference comparison).
The largest delay or slew error is 0.83%, against another side state than the one nearest the table (sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/slew/CLK-Q/fall, table 24.9 ps, ngspice 25.2 ps). signoff's ngspice range over the side states is 25.0 to 25.2 ps there, and the table lies outside it.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.35% (sky130_fd_sc_hd__sdfxtp_2/tt_025C_1v80/slew/CLK-Q/fall, table 24.9 ps, ngspice 25.0 ps).

- pass leakage/mean: the cell's figure is 17.71 pW, and its states' are 10.43 to 24.47 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 42.76 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 43.48 fJ beyond leakage and the load's CV2
- pass energy/D: rise_power plus fall_power from D, when SCE, is 0.4695 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 0.7208 fJ beyond leakage and the load's CV2
- pass energy/SCD: rise_power plus fall_power from SCD, when !SCE, is 0.05276 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 0.08689 fJ beyond leakage and the load's CV2
- pass energy/SCE: rise_power plus fall_power from SCE, when !D&!SCD | D&SCD, is 12.78 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 13.15 fJ beyond leakage and the load's CV2
- pass leakage/CLK&!D&!SCD&!SCE&Q: Liberty gives 10.43 pW; all sources in ngspice give 10.4 pW at the configured gmin and 10.4 pW at 1e-15
- pass leakage/CLK&D&SCD&SCE&!Q: Liberty gives 24.47 pW; all sources in ngspice give 24.44 pW at the configured gmin and 24.44 pW at 1e-15
- pass leakage/CLK&D&SCD&SCE&Q: Liberty gives 19.55 pW; all sources in ngspice give 19.55 pW at the configured gmin and 19.55 pW at 1e-15
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 51.63 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 89.18 fJ beyond leakage and the load's CV2

## edfxtp_1

Gate area (sum of W times L): 2.5740 um^2. Wall time of the run: 30 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| CLK to Q rising_edge | 13 x 15 | 13 x 12 | 729 | 36 | 1029 | 0.007 (rise_transition at 1500.0 ps, 0.182 fF: 29.12 against 29.11 ps) |

Arcs in all: 729 transients, 1029 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| edfxtp_1 | grid | 0 | 4 | 0 | 0 | 1 |
| edfxtp_1 | refinement probes | 0 | 28 | 0 | 0 | 3 |
| edfxtp_1 | quarter-step check | 0 | 4 | 0 | 0 | 0 |
| edfxtp_1 | pins | 0 | 22 | 0 | 0 | 2 |
| edfxtp_1 | leakage | 0 | 1 | 0 | 0 | 0 |
| edfxtp_1 | energy | 2 | 23 | 25 | 21 | 23 |
| edfxtp_1 | all | 2 | 82 | 25 | 21 | 30 |

Points added to the grid of CLK to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 16.5, 38.1, 87.8, 202.4, 466.5, 1075.4 | 0.341, 0.911, 2.410, 6.375, 16.863, 44.602 | 40 | fall_transition at 282.3 ps, 16.863 fF: 145.7 against 148.8 ps, 1.9 ps allowed |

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
| CLK (outputs held) | 53.1 | none | 21.646 | 26.623 |
| D (outputs held) | 53.1 | none | 4.928 | 10.316 |
| DE (outputs held) | 53.1 | none | 7.334 | 18.835 |
| CLK to Q (whole event) | 53.1 | 0.500 | 46.976 | 47.243 |

signoff: 23 of 23 items of this cell passed.
Against the kit's tables, the median delay and slew error is 7.06% over 624 entries (from signoff's reference comparison).
The largest delay or slew error is 0.26% (sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 624.2 ps, ngspice 625.8 ps).
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.26% (sky130_fd_sc_hd__edfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 624.2 ps, ngspice 625.8 ps).

- pass leakage/mean: the cell's figure is 15.43 pW, and its states' are 10.79 to 23.32 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 48.88 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 49.82 fJ beyond leakage and the load's CV2
- pass energy/D: rise_power plus fall_power from D, when !DE, is 0.5418 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give -0.1315 fJ beyond leakage and the load's CV2
- pass energy/DE: rise_power plus fall_power from DE, when !D&!Q | D&Q, is 11.19 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 11.21 fJ beyond leakage and the load's CV2
- pass leakage/!CLK&!D&!DE&!Q: Liberty gives 10.79 pW; all sources in ngspice give 10.76 pW at the configured gmin and 10.76 pW at 1e-15
- pass leakage/CLK&D&DE&Q: Liberty gives 23.32 pW; all sources in ngspice give 23.33 pW at the configured gmin and 23.33 pW at 1e-15
- pass leakage/!CLK&D&!DE&Q: Liberty gives 16.62 pW; all sources in ngspice give 16.6 pW at the configured gmin and 16.6 pW at 1e-15
- pass energy/Q: rise_power plus fall_power from CLK, when 1, is 50.9 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 92.09 fJ beyond leakage and the load's CV2

## dlxtp_1

Gate area (sum of W times L): 1.4820 um^2. Wall time of the run: 32 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| D to Q combinational | 8 x 14 | 8 x 11 | 409 | 23 | 271 | 0.004 (fall_transition at 10.0 ps, 0.182 fF: 15.92 against 15.91 ps) |
| GATE to Q rising_edge | 8 x 15 | 8 x 12 | 439 | 24 | 422 | 0.005 (fall_transition at 10.0 ps, 0.182 fF: 16.25 against 16.24 ps) |

Arcs in all: 848 transients, 694 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| dlxtp_1 | grid | 0 | 8 | 0 | 0 | 1 |
| dlxtp_1 | refinement probes | 0 | 31 | 0 | 0 | 3 |
| dlxtp_1 | quarter-step check | 0 | 8 | 0 | 0 | 0 |
| dlxtp_1 | pins | 0 | 4 | 0 | 0 | 0 |
| dlxtp_1 | leakage | 0 | 1 | 0 | 0 | 0 |
| dlxtp_1 | energy | 4 | 6 | 50 | 27 | 27 |
| dlxtp_1 | all | 4 | 58 | 50 | 27 | 32 |

Points added to the grid of D to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.341, 0.904, 2.365, 6.186, 16.182 | 8 | cell_fall at 1075.4 ps, 6.186 fF: 536.0 against 543.2 ps, 6.8 ps allowed |

Points added to the grid of GATE to Q, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 1075.4 | 0.341, 0.904, 2.365, 6.186, 16.182, 42.332 | 20 | cell_fall at 1075.4 ps, 6.186 fF: 425.8 against 432.9 ps, 5.4 ps allowed |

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
| D (outputs held) | 53.1 | none | 2.014 | 7.975 |
| GATE (outputs held) | 53.1 | none | 10.421 | 17.338 |
| D to Q (whole event) | 53.1 | 0.500 | 22.820 | 28.878 |
| GATE to Q (whole event) | 53.1 | 0.500 | 29.576 | 31.148 |

signoff: 28 of 28 items of this cell passed.
Against the kit's tables, the median delay and slew error is 5.93% over 736 entries (from signoff's reference comparison).
The largest delay or slew error is 0.82% (sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/delay/D-Q/fall/between, table 245.8 ps, ngspice 247.8 ps).
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.82% (sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/delay/D-Q/fall/between, table 245.8 ps, ngspice 247.8 ps).

- pass leakage/mean: the cell's figure is 9.029 pW, and its states' are 5.767 to 12.36 pW
- pass energy/D: rise_power plus fall_power from D, when 1, is 10.75 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 11.09 fJ beyond leakage and the load's CV2
- pass energy/GATE: rise_power plus fall_power from GATE, when 1, is 28.49 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 28.98 fJ beyond leakage and the load's CV2
- pass leakage/!D&!GATE&Q: Liberty gives 5.767 pW; all sources in ngspice give 5.763 pW at the configured gmin and 5.763 pW at 1e-15
- pass leakage/D&!GATE&!Q: Liberty gives 12.36 pW; all sources in ngspice give 12.36 pW at the configured gmin and 12.36 pW at 1e-15
- pass energy/Q: rise_power plus fall_power from D, when 1, is 41.78 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 52.61 fJ beyond leakage and the load's CV2

## dlclkp_2

Gate area (sum of W times L): 1.9110 um^2. Wall time of the run: 13 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| CLK to GCLK combinational | 10 x 16 | 10 x 13 | 594 | 32 | 310 | 0.005 (fall_transition at 1500.0 ps, 0.182 fF: 52.81 against 52.79 ps) |

Arcs in all: 594 transients, 310 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| dlclkp_2 | grid | 0 | 5 | 0 | 0 | 1 |
| dlclkp_2 | refinement probes | 0 | 23 | 0 | 0 | 2 |
| dlclkp_2 | quarter-step check | 0 | 4 | 0 | 0 | 0 |
| dlclkp_2 | pins | 0 | 3 | 0 | 0 | 0 |
| dlclkp_2 | leakage | 0 | 1 | 0 | 0 | 0 |
| dlclkp_2 | energy | 2 | 4 | 25 | 9 | 9 |
| dlclkp_2 | all | 2 | 40 | 25 | 9 | 13 |

Points added to the grid of CLK to GCLK, where linear interpolation missed a quarter of the bound:

| Round | Slews added ps | Loads added fF | Probes missed | Worst miss |
|---|---|---|---|---|
| 1 | 202.4, 466.5, 1075.4 | 0.341, 0.974, 2.823, 8.178, 23.695, 68.651, 198.898 | 67 | cell_rise at 1075.4 ps, 2.823 fF: 282.8 against 291.3 ps, 3.6 ps allowed |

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
| CLK (outputs held) | 53.1 | none | 5.479 | 20.749 |
| GATE (outputs held) | 53.1 | none | -3.024 | 3.035 |
| CLK to GCLK (whole event) | 53.1 | 0.500 | 22.590 | 35.003 |

signoff: 20 of 20 items of this cell passed.
Against the kit's tables, the median delay and slew error is 1.87% over 520 entries (from signoff's reference comparison).
The largest delay or slew error is 0.76%, against another side state than the one nearest the table (sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/delay/CLK-GCLK/fall, table 488.5 ps, ngspice 492.2 ps). signoff's ngspice range over the side states is 488.9 to 492.2 ps there, and the table lies outside it.
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.76% (sky130_fd_sc_hd__dlclkp_2/tt_025C_1v80/delay/CLK-GCLK/fall, table 488.5 ps, ngspice 492.2 ps).

- pass leakage/mean: the cell's figure is 11.76 pW, and its states' are 10.89 to 12.65 pW
- pass energy/CLK: rise_power plus fall_power from CLK, when 1, is 27.04 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 27.46 fJ beyond leakage and the load's CV2
- pass leakage/!CLK&!GATE&!GCLK: Liberty gives 10.89 pW; all sources in ngspice give 10.84 pW at the configured gmin and 10.84 pW at 1e-15
- pass leakage/CLK&!GATE&GCLK: Liberty gives 12.65 pW; all sources in ngspice give 12.65 pW at the configured gmin and 12.65 pW at 1e-15
- pass energy/GATE: rise_power plus fall_power from GATE, when 1, is 0.02891 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 0.05102 to 35 fJ beyond leakage and the load's CV2
- pass energy/GCLK: rise_power plus fall_power from CLK, when 1, is 31.76 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 58.7 fJ beyond leakage and the load's CV2

## inv_2

Gate area (sum of W times L): 0.4950 um^2. Wall time of the run: 13 s on 8 workers (cached jobs are not run again).

| Arc | Grid | Written | Transients | Jobs | ngspice CPU s | Quarter step, worst share of the bound |
|---|---|---|---|---|---|---|
| A to Y combinational | 24 x 26 | 24 x 26 | 2403 | 107 | 157 | 0.058 (fall_transition at 1500.0 ps, 331.431 fF: 851.37 against 848.90 ps) |

Arcs in all: 2403 transients, 157 s of ngspice CPU. The Liberty holds the loads within the kit's range (Written); a cell with storage is also run below and above it for the predictions of its sweep.

Every deck of the cell by kind, CPU seconds of the ngspice processes and the wall time spent on each kind:

| Cell | Deck kind | Jobs run | Jobs cached | Transients | ngspice CPU s | Wall s |
|---|---|---|---|---|---|---|
| inv_2 | grid | 0 | 4 | 0 | 0 | 1 |
| inv_2 | refinement probes | 0 | 99 | 0 | 0 | 9 |
| inv_2 | quarter-step check | 0 | 4 | 0 | 0 | 0 |
| inv_2 | pins | 0 | 1 | 0 | 0 | 0 |
| inv_2 | leakage | 0 | 1 | 0 | 0 | 0 |
| inv_2 | energy | 2 | 1 | 25 | 2 | 2 |
| inv_2 | all | 2 | 110 | 25 | 2 | 12 |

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
| A to Y (whole event) | 53.1 | 0.500 | 11.273 | -3.542 |

signoff: 17 of 17 items of this cell passed.
Against the kit's tables, the median delay and slew error is 7.01% over 2496 entries (from signoff's reference comparison).
The largest delay or slew error is 0.46% (sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between, table 31.0 ps, ngspice 31.1 ps).
As signoff judges it, a delay against the slowest side state and a slew against the range of the side states, the largest is 0.46% (sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall/between, table 31.0 ps, ngspice 31.1 ps).

- pass leakage/mean: the cell's figure is 2.917 pW, and its states' are 0.4148 to 5.42 pW
- pass leakage/!A: Liberty gives 0.4148 pW; all sources in ngspice give 0.4149 pW at the configured gmin and 0.4149 pW at 1e-15
- pass leakage/A: Liberty gives 5.42 pW; all sources in ngspice give 5.42 pW at the configured gmin and 5.42 pW at 1e-15
- pass energy/Y: rise_power plus fall_power from A, when 1, is 9.128 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 9.102 fJ beyond leakage and the load's CV2

signoff reference, tt_025C_1v80/extracted: pass, 4.6496 % (at most 10), the median of 6568 entries; sky130_fd_sc_hd__edfxtp_1 is furthest, at 7.06%.
