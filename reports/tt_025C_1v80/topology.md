# Evaluation of the topology split at tt_025C_1v80

Written by `reflop evaluate --split topology --label full` at commit 25495d9. The model was fitted at commit da5dd79 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 65 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

0 of 11 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 0 of 11 | 4.561 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210, label delay_fall | 6.00 | 7.35 | 1.03 | 2.50 | 0.00 |
| 1 anchor | 6 of 11 | 1.919 | sky130_fd_sc_hd__sdfxtp_2__c112_m130_s235_o193, warp CLK->Q rising_edge fall_transition grid 1.5 ns 0.3085 pF | 0.31 | 0.38 | 1.03 | 0.00 | 0.00 |
| 2 anchors | 10 of 11 | 1.324 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210, warp CLK->Q rising_edge fall_transition centres 0.8912 ns 0.02025 pF | 0.37 | 0.44 | 1.03 | 0.00 | 0.00 |
| 4 anchors | 10 of 11 | 1.319 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210, warp CLK->Q rising_edge fall_transition centres 0.03157 ns 0.02025 pF | 0.30 | 0.49 | 1.03 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 6.00 | 13.93 |
| delay_fall | 7.35 | 22.80 |
| leakage | 1.03 | 2.53 |
| energy | 2.50 | 4.34 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/topology.full/delay_rise.png`, `build/reports/tt_025C_1v80/topology.full/delay_fall.png`, `build/reports/tt_025C_1v80/topology.full/leakage.png`, `build/reports/tt_025C_1v80/topology.full/energy.png`, `build/reports/tt_025C_1v80/topology.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | 3.392 | sky130_fd_sc_hd__sdfxtp_2__c223_m147_s144_o095 | CLK->Q rising_edge cell_fall |
| pin capacitance (5% or 0.05 fF) | 1.886 | sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | D fall |
| leakage per state (5% or 20 pW) | 0.174 | sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | CLK&D&SCD&SCE&!Q |
| energy per pin and arc (5% or 2 fJ) | 3.058 | sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | CLK->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 4.561 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210 | delay_fall |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_2__c175_m124_s173_o084 | 2.805 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c223_m147_s144_o095 | 3.392 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210 | 4.561 | label | delay_fall |  | no |
| sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | 1.990 | energy | CLK->Q rise | 1.5 ns 0.005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o234 | 2.550 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 1.875 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c144_m102_s219_o154 | 2.785 | label | delay_rise |  | no |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 2.588 | energy | CLK->Q rise | 0.01 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c104_m139_s162_o081 | 2.663 | label | delay_fall |  | no |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 3.058 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c112_m130_s235_o193 | 3.231 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__sdfxtp_2__c175_m124_s173_o084 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c223_m147_s144_o095 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c188_m200_s105_o210 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o234 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c144_m102_s219_o154 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c104_m139_s162_o081 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c112_m130_s235_o193 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |

Each label's error against the distance: `build/reports/tt_025C_1v80/topology.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/topology.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/topology.full/leakage_distance.png`, `build/reports/tt_025C_1v80/topology.full/energy_distance.png`, `build/reports/tt_025C_1v80/topology.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 1 | 0.00 | 9.51 | 100.0 | 9.1 |
| delay_rise | 5% | 1 | 0.00 | 9.51 | 100.0 | 9.1 |
| delay_fall | 1 | 1 | 0.00 | 17.55 | 100.0 | 18.2 |
| delay_fall | 5% | 1 | 0.00 | 17.55 | 100.0 | 18.2 |
| leakage | 1 | 1 | 0.00 | 4.75 | 100.0 | 9.1 |
| leakage | 5% | 1 | 0.00 | 4.75 | 100.0 | 9.1 |
| energy | 1 | 1 | 0.00 | 16.04 | 100.0 | 9.1 |
| energy | 5% | 1 | 0.00 | 16.04 | 100.0 | 9.1 |
| gate_area | 1 | 1 | 0.00 | 36.25 | 100.0 | 9.1 |
| gate_area | 5% | 1 | 0.00 | 36.25 | 100.0 | 9.1 |
| all labels | 1 | 1 | 0.00 | 16.82 | 100.0 | 10.9 |
| all labels | 5% | 1 | 0.00 | 16.82 | 100.0 | 10.9 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| sdfxtp_2 | 11 | 1 | 1 |

In the pool of sdfxtp_2 (11 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.

For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants of one cell, all of one topology.

## Warp residual

The warp alone, fitted on each variant's grid, left at most 3.597 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154, RESET_B->Q clear fall_transition at centres 0.8912 ns 0.002833 pF). 13 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 (0.83), sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 (0.82), sky130_fd_sc_hd__dfrtp_4__c163_m125_s157_o160 (1.06), sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204 (1.26), sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 (1.45), sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154 (3.60), sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o072 (2.49), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o238 (2.12), sky130_fd_sc_hd__dfrtp_4__c233_m183_s188_o080 (1.75), sky130_fd_sc_hd__dfrtp_4__c122_m194_s163_o105 (0.91), sky130_fd_sc_hd__edfxtp_1__c243_m169_s218_o069 (1.04), sky130_fd_sc_hd__edfxtp_1__c196_m112_s243_o195 (0.92), sky130_fd_sc_hd__edfxtp_1__c222_m213_s211_o159 (0.88).

## Regressors

Each group's family was chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. Each cell gives worst / mean.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 13 | 13 | 0.345 / 0.142 | 0.358 / 0.116 | 2.664 / 0.947 | ridge |
| capacitance async rise | 13 | 13 | 0.355 / 0.142 | 0.367 / 0.120 | 2.645 / 0.789 | ridge |
| capacitance clock fall | 65 | 65 | 0.235 / 0.044 | 0.144 / 0.027 | 1.126 / 0.237 | gaussian_process |
| capacitance clock rise | 65 | 65 | 0.235 / 0.044 | 0.144 / 0.026 | 1.135 / 0.221 | gaussian_process |
| capacitance data fall | 52 | 52 | 0.160 / 0.028 | 0.186 / 0.033 | 1.291 / 0.352 | ridge |
| capacitance data rise | 52 | 52 | 0.163 / 0.029 | 0.186 / 0.034 | 1.255 / 0.362 | ridge |
| capacitance select fall | 26 | 26 | 0.171 / 0.062 | 0.168 / 0.055 | 1.465 / 0.480 | gaussian_process |
| capacitance select rise | 26 | 26 | 0.166 / 0.060 | 0.147 / 0.052 | 1.409 / 0.461 | gaussian_process |
| energy async_pin fall | 13 | 13 | 0.166 / 0.042 | 0.118 / 0.032 | 0.589 / 0.171 | gaussian_process |
| energy async_pin rise | 13 | 13 | 0.151 / 0.044 | 0.111 / 0.036 | 0.527 / 0.155 | gaussian_process |
| energy async_to_output fall | 13 | 13 | 1.380 / 0.705 | 1.707 / 0.688 | 4.304 / 2.540 | ridge |
| energy clock_pin fall | 65 | 65 | 0.562 / 0.215 | 0.345 / 0.143 | 1.938 / 0.414 | gaussian_process |
| energy clock_pin rise | 65 | 65 | 0.421 / 0.128 | 0.376 / 0.121 | 1.415 / 0.370 | gaussian_process |
| energy clock_to_output fall | 65 | 65 | 1.975 / 0.516 | 1.483 / 0.299 | 2.910 / 1.018 | gaussian_process |
| energy clock_to_output rise | 65 | 65 | 1.595 / 0.492 | 0.789 / 0.281 | 3.347 / 0.918 | gaussian_process |
| energy data_pin fall | 52 | 52 | 0.322 / 0.122 | 0.320 / 0.122 | 0.699 / 0.242 | gaussian_process |
| energy data_pin rise | 52 | 52 | 0.225 / 0.072 | 0.215 / 0.075 | 0.967 / 0.181 | gaussian_process |
| energy data_to_output fall | 13 | 13 | 0.366 / 0.279 | 0.544 / 0.309 | 3.447 / 1.243 | ridge |
| energy data_to_output rise | 13 | 13 | 0.571 / 0.278 | 0.552 / 0.269 | 3.212 / 1.142 | gaussian_process |
| energy select_pin fall | 26 | 26 | 0.252 / 0.085 | 0.360 / 0.084 | 1.373 / 0.249 | ridge |
| energy select_pin rise | 26 | 26 | 0.125 / 0.045 | 0.129 / 0.044 | 0.507 / 0.128 | ridge |
| label delay_fall | 65 | 65 | 2.154 / 0.581 | 1.582 / 0.300 | 3.819 / 1.019 | gaussian_process |
| label delay_rise | 65 | 65 | 3.217 / 0.620 | 1.561 / 0.369 | 3.668 / 1.148 | gaussian_process |
| label energy | 65 | 65 | 0.298 / 0.051 | 0.074 / 0.019 | 1.070 / 0.238 | gaussian_process |
| label leakage | 65 | 65 | 0.063 / 0.012 | 0.067 / 0.012 | 0.049 / 0.007 | gradient_boosting |
| leakage q0_clk0_async0 | 143 | 65 | 0.179 / 0.026 | 0.156 / 0.032 | 0.129 / 0.024 | gradient_boosting |
| leakage q0_clk0_async1 | 26 | 13 | 0.184 / 0.052 | 0.185 / 0.047 | 0.156 / 0.045 | gradient_boosting |
| leakage q0_clk1_async0 | 143 | 65 | 0.112 / 0.032 | 0.211 / 0.037 | 0.102 / 0.030 | gradient_boosting |
| leakage q0_clk1_async1 | 26 | 13 | 0.172 / 0.060 | 0.175 / 0.059 | 0.113 / 0.052 | gradient_boosting |
| leakage q1_clk0_async0 | 143 | 65 | 0.118 / 0.024 | 0.127 / 0.025 | 0.156 / 0.026 | ridge |
| leakage q1_clk1_async0 | 143 | 65 | 0.120 / 0.029 | 0.109 / 0.031 | 0.157 / 0.033 | gaussian_process |
| warp async_to_output cell_fall | 13 | 13 | not predicted / 3.979 | not predicted / 4.325 | 6.549 / 3.325 | gradient_boosting |
| warp async_to_output fall_transition | 13 | 13 | not predicted / 4.009 | not predicted / 5.724 | 8.880 / 4.981 | gradient_boosting |
| warp clock_to_output cell_fall | 65 | 65 | not predicted / 1.186 | not predicted / 0.723 | 5.472 / 1.456 | gradient_boosting |
| warp clock_to_output cell_rise | 65 | 65 | not predicted / 0.935 | not predicted / 0.525 | 7.068 / 1.468 | gradient_boosting |
| warp clock_to_output fall_transition | 65 | 65 | not predicted / 1.256 | not predicted / 0.957 | 10.660 / 1.672 | gradient_boosting |
| warp clock_to_output rise_transition | 65 | 65 | not predicted / 0.706 | not predicted / 0.511 | 4.454 / 1.368 | gradient_boosting |
| warp data_to_output cell_fall | 13 | 13 | 1.625 / 0.598 | 1.660 / 0.488 | 3.691 / 1.479 | ridge |
| warp data_to_output cell_rise | 13 | 13 | 0.739 / 0.336 | 0.952 / 0.306 | 3.822 / 1.801 | ridge |
| warp data_to_output fall_transition | 13 | 13 | 2.170 / 0.617 | 2.189 / 0.544 | 6.481 / 2.297 | ridge |
| warp data_to_output rise_transition | 13 | 13 | 0.951 / 0.315 | 1.217 / 0.377 | 6.311 / 2.426 | ridge |
