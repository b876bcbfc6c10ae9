# Characterised cells at tt_025C_1v80

Written by `reflop report` from the results of `reflop characterise --cells dfxtp_1 --corner tt_025C_1v80` at commit a502048, and from `signoff run` (PASS, read from build/signoff/characterised/report.json).

## dfxtp_1

Gate area (sum of W times L): 1.8675 um^2. Wall time of the run: 5 s on 8 workers (cached jobs are not run again).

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

signoff: 14 of 14 items of this cell passed.
The largest delay or slew error is 0.82% (sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/fall/between, table 867.2 ps, ngspice 860.1 ps).

signoff reference, tt_025C_1v80/extracted: pass, 4.9003 % (at most 10), the median of 352 entries; sky130_fd_sc_hd__dfxtp_1 is furthest, at 4.9%.
