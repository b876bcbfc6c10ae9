# Evaluation of the function split at tt_025C_1v80

Written by `reflop evaluate --split function --label full` at commit 25495d9. The model was fitted at commit da5dd79 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 51 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

0 of 24 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 0 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 23.67 | 15.79 | 4.58 | 7.81 | 0.00 |
| 1 anchor | 0 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 4.06 | 0.70 | 4.58 | 0.00 | 0.00 |
| 2 anchors | 0 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 6.08 | 0.90 | 4.58 | 0.00 | 0.00 |
| 4 anchors | 24 of 24 | 0.877 | sky130_fd_sc_hd__dlxtp_1__c236_m107_o232, energy GATE->Q rise 1.5 ns 0.1602 pF | 0.09 | 0.32 | 4.58 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 23.67 | 63.07 |
| delay_fall | 15.79 | 64.02 |
| leakage | 4.58 | 7.41 |
| energy | 7.81 | 17.29 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/function.full/delay_rise.png`, `build/reports/tt_025C_1v80/function.full/delay_fall.png`, `build/reports/tt_025C_1v80/function.full/leakage.png`, `build/reports/tt_025C_1v80/function.full/energy.png`, `build/reports/tt_025C_1v80/function.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | D->Q combinational cell_rise |
| pin capacitance (5% or 0.05 fF) | 4.911 | sky130_fd_sc_hd__dlclkp_2__c231_m233_o181 | GATE rise |
| leakage per state (5% or 20 pW) | 0.345 | sky130_fd_sc_hd__dlclkp_2__c143_m102_o120 | !CLK&GATE&!GCLK |
| energy per pin and arc (5% or 2 fJ) | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | D->Q rise |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 12.803 | sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | delay_fall |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m118_o115 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c194_m189_o110 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c107_m200_o075 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o068 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c236_m107_o232 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c224_m233_o159 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlclkp_2__c168_m198_o158 | 9.449 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c234_m139_o155 | 10.809 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | 16.519 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c203_m128_o205 | 10.517 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 11.043 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 16.809 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c111_m163_o130 | 20.713 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c231_m233_o181 | 12.385 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o102 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 5.955e-16 to 3.522e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c143_m102_o120 | 18.147 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c105_m120_o111 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 5.608e-16 to 3.317e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o234 | 16.566 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c125_m118_o115 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c194_m189_o110 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c107_m200_o075 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o068 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c236_m107_o232 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c224_m233_o159 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c168_m198_o158 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c234_m139_o155 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c203_m128_o205 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c111_m163_o130 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c231_m233_o181 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o102 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c143_m102_o120 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c105_m120_o111 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o234 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/function.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/function.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/function.full/leakage_distance.png`, `build/reports/tt_025C_1v80/function.full/energy_distance.png`, `build/reports/tt_025C_1v80/function.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 2 | 16.20 | 12.04 | 0.0 | 12.5 |
| delay_rise | 5% | 2 | 16.20 | 12.04 | 0.0 | 12.5 |
| delay_fall | 1 | 2 | 12.14 | 11.83 | 0.0 | 12.5 |
| delay_fall | 5% | 2 | 12.14 | 11.83 | 0.0 | 12.5 |
| leakage | 1 | 2 | 0.30 | 3.33 | 100.0 | 25.0 |
| leakage | 5% | 2 | 0.30 | 3.33 | 100.0 | 25.0 |
| energy | 1 | 2 | 0.00 | 23.77 | 100.0 | 8.3 |
| energy | 5% | 2 | 0.00 | 23.77 | 100.0 | 8.3 |
| gate_area | 1 | 2 | 0.00 | 38.11 | 100.0 | 12.5 |
| gate_area | 5% | 2 | 0.00 | 38.11 | 100.0 | 12.5 |
| all labels | 1 | 2 | 5.73 | 17.82 | 60.0 | 14.2 |
| all labels | 5% | 2 | 5.73 | 17.82 | 60.0 | 14.2 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| dlxtp_1 | 12 | 1 | 1 |
| dlclkp_2 | 12 | 1 | 1 |

In the pool of dlclkp_2 (12 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of dlxtp_1 (12 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.

For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants of one cell, all of one topology.

## Warp residual

The warp alone, fitted on each variant's grid, left at most 3.597 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154, RESET_B->Q clear fall_transition at centres 0.8912 ns 0.002833 pF). 13 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 (0.83), sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 (0.82), sky130_fd_sc_hd__dfrtp_4__c163_m125_s157_o160 (1.06), sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204 (1.26), sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 (1.45), sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154 (3.60), sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o072 (2.49), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o238 (2.12), sky130_fd_sc_hd__dfrtp_4__c233_m183_s188_o080 (1.75), sky130_fd_sc_hd__dfrtp_4__c122_m194_s163_o105 (0.91), sky130_fd_sc_hd__edfxtp_1__c243_m169_s218_o069 (1.04), sky130_fd_sc_hd__edfxtp_1__c196_m112_s243_o195 (0.92), sky130_fd_sc_hd__edfxtp_1__c222_m213_s211_o159 (0.88).

## Regressors

Each group's family was chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. Each cell gives worst / mean.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 13 | 13 | 0.345 / 0.142 | 0.358 / 0.116 | 2.664 / 0.947 | ridge |
| capacitance async rise | 13 | 13 | 0.355 / 0.142 | 0.367 / 0.120 | 2.645 / 0.789 | ridge |
| capacitance clock fall | 51 | 51 | 0.167 / 0.040 | 0.145 / 0.033 | 0.665 / 0.109 | gaussian_process |
| capacitance clock rise | 51 | 51 | 0.168 / 0.040 | 0.147 / 0.033 | 0.710 / 0.115 | gaussian_process |
| capacitance data fall | 63 | 51 | 0.855 / 0.199 | 7.261 / 1.096 | 1.438 / 0.436 | ridge |
| capacitance data rise | 63 | 51 | 0.852 / 0.199 | 7.261 / 1.096 | 1.496 / 0.432 | ridge |
| capacitance select fall | 25 | 25 | 0.532 / 0.186 | 0.287 / 0.091 | 2.230 / 0.621 | gaussian_process |
| capacitance select rise | 25 | 25 | 0.529 / 0.185 | 0.287 / 0.091 | 2.232 / 0.624 | gaussian_process |
| energy async_pin fall | 13 | 13 | 0.166 / 0.042 | 0.118 / 0.032 | 0.589 / 0.171 | gaussian_process |
| energy async_pin rise | 13 | 13 | 0.151 / 0.044 | 0.111 / 0.036 | 0.527 / 0.155 | gaussian_process |
| energy async_to_output fall | 13 | 13 | 1.380 / 0.705 | 1.707 / 0.688 | 4.304 / 2.540 | ridge |
| energy clock_pin fall | 51 | 51 | 0.678 / 0.250 | 0.377 / 0.152 | 1.024 / 0.385 | gaussian_process |
| energy clock_pin rise | 51 | 51 | 0.314 / 0.141 | 0.242 / 0.096 | 0.588 / 0.238 | gaussian_process |
| energy clock_to_output fall | 51 | 51 | 1.806 / 0.609 | 1.444 / 0.326 | 2.832 / 0.942 | gaussian_process |
| energy clock_to_output rise | 51 | 51 | 1.216 / 0.495 | 0.558 / 0.281 | 3.085 / 0.881 | gaussian_process |
| energy data_pin fall | 63 | 51 | 0.442 / 0.148 | 2.757 / 0.470 | 0.906 / 0.245 | ridge |
| energy data_pin rise | 63 | 51 | 0.268 / 0.079 | 2.612 / 0.400 | 1.089 / 0.165 | ridge |
| energy select_pin fall | 25 | 25 | 0.538 / 0.261 | 0.338 / 0.147 | 2.134 / 0.442 | gaussian_process |
| energy select_pin rise | 25 | 25 | 0.323 / 0.129 | 0.210 / 0.085 | 0.780 / 0.231 | gaussian_process |
| label delay_fall | 51 | 51 | 1.479 / 0.577 | 1.602 / 0.402 | 3.556 / 0.997 | ridge |
| label delay_rise | 51 | 51 | 2.013 / 0.513 | 2.291 / 0.481 | 3.314 / 1.000 | ridge |
| label energy | 51 | 51 | 0.268 / 0.074 | 0.034 / 0.012 | 0.473 / 0.178 | gaussian_process |
| label leakage | 51 | 51 | 0.079 / 0.015 | 0.054 / 0.013 | 0.047 / 0.011 | gradient_boosting |
| leakage q0_clk0_async0 | 200 | 51 | 0.119 / 0.027 | 0.115 / 0.027 | 0.087 / 0.025 | gradient_boosting |
| leakage q0_clk0_async1 | 26 | 13 | 0.184 / 0.052 | 0.185 / 0.047 | 0.156 / 0.045 | gradient_boosting |
| leakage q0_clk1_async0 | 200 | 51 | 0.105 / 0.032 | 0.104 / 0.032 | 0.097 / 0.030 | gradient_boosting |
| leakage q0_clk1_async1 | 26 | 13 | 0.172 / 0.060 | 0.175 / 0.059 | 0.113 / 0.052 | gradient_boosting |
| leakage q1_clk0_async0 | 200 | 51 | 0.112 / 0.025 | 0.130 / 0.020 | 0.141 / 0.026 | ridge |
| leakage q1_clk1_async0 | 200 | 51 | 0.148 / 0.032 | 0.113 / 0.031 | 0.161 / 0.035 | gaussian_process |
| warp async_to_output cell_fall | 13 | 13 | not predicted / 3.979 | not predicted / 4.325 | 6.549 / 3.325 | gradient_boosting |
| warp async_to_output fall_transition | 13 | 13 | not predicted / 4.009 | not predicted / 5.724 | 8.880 / 4.981 | gradient_boosting |
| warp clock_to_output cell_fall | 51 | 51 | not predicted / 1.371 | not predicted / 0.861 | 3.561 / 1.377 | gradient_boosting |
| warp clock_to_output cell_rise | 51 | 51 | 2.412 / 0.822 | not predicted / 0.747 | 3.735 / 1.359 | ridge |
| warp clock_to_output fall_transition | 51 | 51 | not predicted / 2.493 | not predicted / 1.177 | 10.157 / 1.887 | gradient_boosting |
| warp clock_to_output rise_transition | 51 | 51 | 2.443 / 0.853 | not predicted / 0.586 | 4.157 / 1.346 | ridge |
