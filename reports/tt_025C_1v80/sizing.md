# Evaluation of the sizing split at tt_025C_1v80

Written by `reflop evaluate --split sizing --label full` at commit 25495d9. The model was fitted at commit 421c9c1 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 59 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

2 of 18 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 2 of 18 | 6.572 | sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115, warp RESET_B->Q clear fall_transition grid 1.5 ns 0.5512 pF | 3.32 | 3.15 | 1.66 | 0.16 | 0.00 |
| 1 anchor | 10 of 18 | 6.363 | sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115, warp RESET_B->Q clear fall_transition grid 1.5 ns 0.5512 pF | 0.31 | 0.43 | 1.66 | 0.00 | 0.00 |
| 2 anchors | 13 of 18 | 3.759 | sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204, warp RESET_B->Q clear cell_fall grid 1.5 ns 0.0005 pF | 0.38 | 0.58 | 1.66 | 0.00 | 0.00 |
| 4 anchors | 15 of 18 | 3.908 | sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082, warp RESET_B->Q clear fall_transition grid 0.01 ns 0.05335 pF | 0.30 | 0.39 | 1.66 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 3.32 | 9.47 |
| delay_fall | 3.15 | 9.07 |
| leakage | 1.66 | 4.77 |
| energy | 0.16 | 0.46 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/sizing.full/delay_rise.png`, `build/reports/tt_025C_1v80/sizing.full/delay_fall.png`, `build/reports/tt_025C_1v80/sizing.full/leakage.png`, `build/reports/tt_025C_1v80/sizing.full/energy.png`, `build/reports/tt_025C_1v80/sizing.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | 6.572 | sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 | RESET_B->Q clear fall_transition |
| pin capacitance (5% or 0.05 fF) | 0.653 | sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | SCD rise |
| leakage per state (5% or 20 pW) | 0.144 | sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 | !CLK&D&!RESET_B&!Q |
| energy per pin and arc (5% or 2 fJ) | 1.236 | sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 | RESET_B->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 1.894 | sky130_fd_sc_hd__edfxtp_1__c201_m150_s106_o128 | delay_rise |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c160_m101_s110_o103 | 1.138 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c180_m110_s101_o130 | 1.710 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c110_m199_s130_o088 | 0.947 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 | 6.572 | warp | RESET_B->Q clear fall_transition | grid 1.5 ns 0.5512 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 | 2.395 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.5512 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204 | 5.863 | warp | RESET_B->Q clear fall_transition | grid 1.5 ns 0.5512 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | 1.623 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o234 | 1.761 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c144_m102_s219_o154 | 1.217 | label | delay_rise |  | no |
| sky130_fd_sc_hd__edfxtp_1__c201_m150_s106_o128 | 1.894 | label | delay_rise |  | no |
| sky130_fd_sc_hd__edfxtp_1__c123_m129_s161_o220 | 1.437 | label | delay_fall |  | no |
| sky130_fd_sc_hd__edfxtp_1__c109_m105_s125_o118 | 1.282 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | 0.436 | warp | GATE->Q rising_edge cell_rise | centres 0.1677 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | 1.496 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o068 | 2.534 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 1.373 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o102 | 1.614 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o234 | 3.863 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c160_m101_s110_o103 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c180_m110_s101_o130 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c110_m199_s130_o088 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__sdfxtp_2__c128_m242_s114_o068 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o234 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c144_m102_s219_o154 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__edfxtp_1__c201_m150_s106_o128 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c123_m129_s161_o220 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c109_m105_s125_o118 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o068 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o102 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o234 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/sizing.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/sizing.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/sizing.full/leakage_distance.png`, `build/reports/tt_025C_1v80/sizing.full/energy_distance.png`, `build/reports/tt_025C_1v80/sizing.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 6 | 0.73 | 8.57 | 83.3 | 33.3 |
| delay_rise | 5% | 6 | 0.73 | 8.57 | 83.3 | 33.3 |
| delay_fall | 1 | 6 | 0.34 | 5.88 | 83.3 | 38.9 |
| delay_fall | 5% | 6 | 0.34 | 5.88 | 83.3 | 38.9 |
| leakage | 1 | 6 | 0.07 | 3.19 | 100.0 | 55.6 |
| leakage | 5% | 6 | 0.07 | 3.19 | 100.0 | 55.6 |
| energy | 1 | 6 | 0.00 | 6.37 | 100.0 | 44.4 |
| energy | 5% | 6 | 0.00 | 6.37 | 100.0 | 44.4 |
| gate_area | 1 | 6 | 0.00 | 21.60 | 100.0 | 33.3 |
| gate_area | 5% | 6 | 0.00 | 21.60 | 100.0 | 33.3 |
| all labels | 1 | 6 | 0.23 | 9.12 | 93.3 | 41.1 |
| all labels | 5% | 6 | 0.23 | 9.12 | 93.3 | 41.1 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| dfxtp_1 | 3 | 1 | 1 |
| dfrtp_4 | 3 | 1 | 1 |
| sdfxtp_2 | 3 | 1 | 1 |
| edfxtp_1 | 3 | 1 | 1 |
| dlxtp_1 | 3 | 1 | 1 |
| dlclkp_2 | 3 | 1 | 1 |

In the pool of dfrtp_4 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of dfxtp_1 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of dlclkp_2 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of dlxtp_1 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of edfxtp_1 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of sdfxtp_2 (3 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.

For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants of one cell, all of one topology.

## Warp residual

The warp alone, fitted on each variant's grid, left at most 3.597 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154, RESET_B->Q clear fall_transition at centres 0.8912 ns 0.002833 pF). 13 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c107_m100_s174_o115 (0.83), sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 (0.82), sky130_fd_sc_hd__dfrtp_4__c163_m125_s157_o160 (1.06), sky130_fd_sc_hd__dfrtp_4__c145_m243_s207_o204 (1.26), sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 (1.45), sky130_fd_sc_hd__dfrtp_4__c196_m138_s246_o154 (3.60), sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o072 (2.49), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o238 (2.12), sky130_fd_sc_hd__dfrtp_4__c233_m183_s188_o080 (1.75), sky130_fd_sc_hd__dfrtp_4__c122_m194_s163_o105 (0.91), sky130_fd_sc_hd__edfxtp_1__c243_m169_s218_o069 (1.04), sky130_fd_sc_hd__edfxtp_1__c196_m112_s243_o195 (0.92), sky130_fd_sc_hd__edfxtp_1__c222_m213_s211_o159 (0.88).

## Regressors

Each group's family was chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. Each cell gives worst / mean.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 10 | 10 | 0.516 / 0.203 | 0.324 / 0.107 | 1.949 / 0.821 | gaussian_process |
| capacitance async rise | 10 | 10 | 0.436 / 0.191 | 0.315 / 0.105 | 2.034 / 1.044 | gaussian_process |
| capacitance clock fall | 59 | 59 | 0.329 / 0.058 | 0.163 / 0.048 | 1.291 / 0.321 | gaussian_process |
| capacitance clock rise | 59 | 59 | 0.323 / 0.057 | 0.157 / 0.047 | 1.296 / 0.337 | gaussian_process |
| capacitance data fall | 58 | 49 | 0.916 / 0.165 | 6.921 / 3.313 | 1.564 / 0.392 | ridge |
| capacitance data rise | 58 | 49 | 0.913 / 0.166 | 6.920 / 3.314 | 1.771 / 0.398 | ridge |
| capacitance select fall | 29 | 29 | 0.804 / 0.212 | 0.612 / 0.114 | 1.871 / 0.678 | gaussian_process |
| capacitance select rise | 29 | 29 | 0.820 / 0.212 | 0.609 / 0.113 | 1.744 / 0.732 | gaussian_process |
| energy async_pin fall | 10 | 10 | 0.109 / 0.051 | 0.096 / 0.025 | 0.357 / 0.158 | gaussian_process |
| energy async_pin rise | 10 | 10 | 0.130 / 0.057 | 0.093 / 0.031 | 0.337 / 0.139 | gaussian_process |
| energy async_to_output fall | 10 | 10 | 1.927 / 1.020 | 6.723 / 2.981 | 4.530 / 2.101 | ridge |
| energy clock_pin fall | 59 | 59 | 0.860 / 0.273 | 0.475 / 0.179 | 1.556 / 0.550 | gaussian_process |
| energy clock_pin rise | 59 | 59 | 0.496 / 0.171 | 0.413 / 0.140 | 2.297 / 0.484 | gaussian_process |
| energy clock_to_output fall | 59 | 59 | 2.571 / 0.600 | 1.774 / 0.452 | 3.032 / 1.212 | gaussian_process |
| energy clock_to_output rise | 59 | 59 | 2.582 / 0.552 | 0.996 / 0.365 | 3.328 / 1.039 | gaussian_process |
| energy data_pin fall | 58 | 49 | 0.566 / 0.155 | 0.598 / 0.156 | 0.796 / 0.202 | ridge |
| energy data_pin rise | 58 | 49 | 0.214 / 0.074 | 2.031 / 0.612 | 0.607 / 0.148 | ridge |
| energy data_to_output fall | 10 | 10 | 0.628 / 0.357 | 0.662 / 0.365 | 2.935 / 1.607 | ridge |
| energy data_to_output rise | 10 | 10 | 0.636 / 0.341 | 0.683 / 0.348 | 2.660 / 1.394 | ridge |
| energy select_pin fall | 29 | 29 | 0.480 / 0.165 | 0.387 / 0.129 | 1.343 / 0.329 | gaussian_process |
| energy select_pin rise | 29 | 29 | 0.411 / 0.112 | 0.332 / 0.091 | 0.567 / 0.161 | gaussian_process |
| label delay_fall | 59 | 59 | 4.245 / 0.838 | 2.271 / 0.597 | 3.469 / 0.956 | gaussian_process |
| label delay_rise | 59 | 59 | 3.520 / 0.851 | 2.470 / 0.665 | 5.315 / 1.047 | gaussian_process |
| label energy | 59 | 59 | 0.507 / 0.096 | 0.224 / 0.034 | 1.338 / 0.344 | gaussian_process |
| label leakage | 59 | 59 | 0.042 / 0.013 | 0.085 / 0.014 | 0.116 / 0.012 | ridge |
| leakage q0_clk0_async0 | 182 | 59 | 0.135 / 0.037 | 0.111 / 0.033 | 0.113 / 0.029 | gaussian_process |
| leakage q0_clk0_async1 | 20 | 10 | 0.141 / 0.048 | 0.180 / 0.049 | 0.136 / 0.044 | gradient_boosting |
| leakage q0_clk1_async0 | 182 | 59 | 0.121 / 0.033 | 0.115 / 0.034 | 0.109 / 0.031 | gradient_boosting |
| leakage q0_clk1_async1 | 20 | 10 | 0.172 / 0.061 | 0.172 / 0.063 | 0.100 / 0.054 | gradient_boosting |
| leakage q1_clk0_async0 | 182 | 59 | 0.140 / 0.024 | 0.146 / 0.023 | 0.192 / 0.022 | ridge |
| leakage q1_clk1_async0 | 182 | 59 | 0.133 / 0.030 | 0.130 / 0.030 | 0.181 / 0.032 | gaussian_process |
| warp async_to_output cell_fall | 10 | 10 | not predicted / 4.482 | not predicted / 5.247 | 9.586 / 4.302 | gradient_boosting |
| warp async_to_output fall_transition | 10 | 10 | not predicted / 6.409 | not predicted / 6.048 | 6.242 / 4.441 | gradient_boosting |
| warp clock_to_output cell_fall | 59 | 59 | not predicted / 1.411 | not predicted / 1.023 | 4.647 / 1.465 | gradient_boosting |
| warp clock_to_output cell_rise | 59 | 59 | 3.936 / 1.218 | not predicted / 0.933 | 4.210 / 1.424 | ridge |
| warp clock_to_output fall_transition | 59 | 59 | not predicted / 1.539 | not predicted / 1.215 | 5.040 / 1.350 | gradient_boosting |
| warp clock_to_output rise_transition | 59 | 59 | 4.831 / 0.808 | not predicted / 0.642 | 5.697 / 1.130 | ridge |
| warp data_to_output cell_fall | 10 | 10 | 1.039 / 0.549 | 0.728 / 0.346 | 3.176 / 2.058 | gaussian_process |
| warp data_to_output cell_rise | 10 | 10 | 0.790 / 0.354 | 0.448 / 0.197 | 4.809 / 2.044 | gaussian_process |
| warp data_to_output fall_transition | 10 | 10 | 1.759 / 0.609 | 1.158 / 0.425 | 7.711 / 3.541 | gaussian_process |
| warp data_to_output rise_transition | 10 | 10 | 0.773 / 0.338 | 0.789 / 0.368 | 6.172 / 2.614 | ridge |
