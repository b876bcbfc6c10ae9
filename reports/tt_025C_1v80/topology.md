# Evaluation of the topology split at tt_025C_1v80

Written by `reflop evaluate --split topology --label full` at commit fb6e38a. The model was fitted at commit 7e8915a with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 7e8915a), from 65 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

0 of 11 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 0 of 11 | 9.065 | sky130_fd_sc_hd__sdfxtp_2__c128_m250_s114_o065, energy CLK->Q fall 1.5 ns 0.0005 pF | 6.51 | 4.77 | 3.65 | 1.23 | 0.00 |
| 1 anchor | 8 of 11 | 1.082 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s100_o210, warp CLK->Q rising_edge fall_transition grid 1.5 ns 0.3085 pF | 0.32 | 0.50 | 3.65 | 0.00 | 0.00 |
| 2 anchors | 10 of 11 | 1.206 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s100_o210, warp CLK->Q rising_edge fall_transition centres 0.03157 ns 0.02025 pF | 0.36 | 0.47 | 3.65 | 0.00 | 0.00 |
| 4 anchors | 10 of 11 | 1.437 | sky130_fd_sc_hd__sdfxtp_2__c188_m200_s100_o210, warp CLK->Q rising_edge fall_transition centres 0.03157 ns 0.02025 pF | 0.66 | 0.91 | 3.65 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 6.51 | 13.69 |
| delay_fall | 4.77 | 8.34 |
| leakage | 3.65 | 6.53 |
| energy | 1.23 | 2.36 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/topology.full/delay_rise.png`, `build/reports/tt_025C_1v80/topology.full/delay_fall.png`, `build/reports/tt_025C_1v80/topology.full/leakage.png`, `build/reports/tt_025C_1v80/topology.full/energy.png`, `build/reports/tt_025C_1v80/topology.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | 3.094 | sky130_fd_sc_hd__sdfxtp_2__c144_m100_s219_o154 | CLK->Q rising_edge cell_rise |
| pin capacitance (5% or 0.05 fF) | 1.782 | sky130_fd_sc_hd__sdfxtp_2__c128_m250_s114_o065 | D fall |
| leakage per state (5% or 20 pW) | 0.166 | sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | CLK&D&SCD&SCE&!Q |
| energy per pin and arc (5% or 2 fJ) | 9.065 | sky130_fd_sc_hd__sdfxtp_2__c128_m250_s114_o065 | CLK->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 2.738 | sky130_fd_sc_hd__sdfxtp_2__c144_m100_s219_o154 | delay_rise |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_2__c175_m124_s173_o084 | 7.037 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c223_m147_s144_o095 | 7.715 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c188_m200_s100_o210 | 6.625 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c128_m250_s114_o065 | 9.065 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o250 | 5.827 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 6.799 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c144_m100_s219_o154 | 5.133 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 7.402 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c100_m139_s162_o081 | 7.727 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 6.971 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c112_m130_s250_o193 | 5.176 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__sdfxtp_2__c175_m124_s173_o084 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c223_m147_s144_o095 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c188_m200_s100_o210 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c128_m250_s114_o065 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c156_m186_s195_o250 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c144_m100_s219_o154 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c100_m139_s162_o081 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c112_m130_s250_o193 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |

Each label's error against the distance: `build/reports/tt_025C_1v80/topology.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/topology.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/topology.full/leakage_distance.png`, `build/reports/tt_025C_1v80/topology.full/energy_distance.png`, `build/reports/tt_025C_1v80/topology.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 1 | 0.00 | 9.92 | 100.0 | 9.1 |
| delay_rise | 5% | 1 | 0.00 | 9.92 | 100.0 | 9.1 |
| delay_fall | 1 | 1 | 0.00 | 18.03 | 100.0 | 18.2 |
| delay_fall | 5% | 1 | 0.00 | 18.03 | 100.0 | 18.2 |
| leakage | 1 | 1 | 3.00 | 5.04 | 0.0 | 9.1 |
| leakage | 5% | 1 | 3.00 | 5.04 | 0.0 | 9.1 |
| energy | 1 | 1 | 0.00 | 16.11 | 100.0 | 9.1 |
| energy | 5% | 1 | 0.00 | 16.11 | 100.0 | 9.1 |
| gate_area | 1 | 1 | 0.00 | 36.80 | 100.0 | 9.1 |
| gate_area | 5% | 1 | 0.00 | 36.80 | 100.0 | 9.1 |
| all labels | 1 | 1 | 0.60 | 17.18 | 80.0 | 10.9 |
| all labels | 5% | 1 | 0.60 | 17.18 | 80.0 | 10.9 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| sdfxtp_2 | 11 | 1 | 1 |

In the pool of sdfxtp_2 (11 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.

For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants of one cell, all of one topology.

## Warp residual

The warp alone, fitted on each variant's grid, left at most 1.453 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065, RESET_B->Q clear fall_transition at grid 0.2823 ns 0.0005 pF). 2 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065 (1.45), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o250 (1.10).

## Regressors

Each group's family and form were chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. The pooled form is one regression over every training cell, the corrected form adds a ridge fitted on each cell's own residuals, and the own form fits each cell alone. Only the sizing split tries the last two. Each cell gives the worst / mean of the family in its best form.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 13 | 13 | 0.315 / 0.150 pooled | 0.332 / 0.125 pooled | 2.803 / 0.927 pooled | ridge pooled |
| capacitance async rise | 13 | 13 | 0.326 / 0.154 pooled | 0.342 / 0.130 pooled | 2.889 / 0.898 pooled | ridge pooled |
| capacitance clock fall | 65 | 65 | 0.232 / 0.046 pooled | 0.160 / 0.028 pooled | 1.181 / 0.213 pooled | gaussian_process pooled |
| capacitance clock rise | 65 | 65 | 0.231 / 0.046 pooled | 0.162 / 0.028 pooled | 1.193 / 0.211 pooled | gaussian_process pooled |
| capacitance data fall | 52 | 52 | 0.128 / 0.029 pooled | 0.169 / 0.043 pooled | 1.994 / 0.375 pooled | ridge pooled |
| capacitance data rise | 52 | 52 | 0.115 / 0.026 pooled | 0.173 / 0.045 pooled | 1.606 / 0.376 pooled | ridge pooled |
| capacitance select fall | 26 | 26 | 0.233 / 0.072 pooled | 0.218 / 0.061 pooled | 1.400 / 0.461 pooled | gaussian_process pooled |
| capacitance select rise | 26 | 26 | 0.204 / 0.069 pooled | 0.192 / 0.058 pooled | 1.288 / 0.456 pooled | gaussian_process pooled |
| energy async_pin fall | 13 | 13 | 0.174 / 0.048 pooled | 0.121 / 0.037 pooled | 0.635 / 0.161 pooled | gaussian_process pooled |
| energy async_pin rise | 13 | 13 | 0.160 / 0.049 pooled | 0.118 / 0.040 pooled | 0.537 / 0.156 pooled | gaussian_process pooled |
| energy async_to_output fall | 13 | 13 | 1.557 / 0.757 pooled | 1.904 / 0.751 pooled | 4.520 / 2.673 pooled | ridge pooled |
| energy clock_pin fall | 65 | 65 | 0.610 / 0.227 pooled | 0.441 / 0.154 pooled | 1.611 / 0.454 pooled | gaussian_process pooled |
| energy clock_pin rise | 65 | 65 | 0.470 / 0.141 pooled | 0.366 / 0.128 pooled | 1.308 / 0.403 pooled | gaussian_process pooled |
| energy clock_to_output fall | 65 | 65 | 1.753 / 0.542 pooled | 1.776 / 0.324 pooled | 3.693 / 1.093 pooled | ridge pooled |
| energy clock_to_output rise | 65 | 65 | 1.689 / 0.517 pooled | 0.929 / 0.298 pooled | 5.136 / 1.061 pooled | gaussian_process pooled |
| energy data_pin fall | 52 | 52 | 0.367 / 0.128 pooled | 0.356 / 0.126 pooled | 0.835 / 0.249 pooled | gaussian_process pooled |
| energy data_pin rise | 52 | 52 | 0.255 / 0.075 pooled | 0.221 / 0.076 pooled | 0.974 / 0.185 pooled | gaussian_process pooled |
| energy data_to_output fall | 13 | 13 | 0.746 / 0.363 pooled | 0.740 / 0.374 pooled | 3.131 / 1.439 pooled | gaussian_process pooled |
| energy data_to_output rise | 13 | 13 | 0.616 / 0.301 pooled | 0.757 / 0.310 pooled | 3.374 / 1.351 pooled | ridge pooled |
| energy select_pin fall | 26 | 26 | 0.287 / 0.086 pooled | 0.364 / 0.085 pooled | 1.459 / 0.305 pooled | ridge pooled |
| energy select_pin rise | 26 | 26 | 0.139 / 0.045 pooled | 0.175 / 0.050 pooled | 0.478 / 0.167 pooled | ridge pooled |
| leakage q0_clk0_async0 | 143 | 65 | 0.232 / 0.028 pooled | 0.164 / 0.048 pooled | 0.153 / 0.024 pooled | gradient_boosting pooled |
| leakage q0_clk0_async1 | 26 | 13 | 0.194 / 0.055 pooled | 0.194 / 0.051 pooled | 0.209 / 0.050 pooled | gaussian_process pooled |
| leakage q0_clk1_async0 | 143 | 65 | 0.118 / 0.033 pooled | 0.212 / 0.038 pooled | 0.107 / 0.031 pooled | gradient_boosting pooled |
| leakage q0_clk1_async1 | 26 | 13 | 0.175 / 0.064 pooled | 0.177 / 0.061 pooled | 0.127 / 0.056 pooled | gradient_boosting pooled |
| leakage q1_clk0_async0 | 143 | 65 | 0.167 / 0.026 pooled | 0.149 / 0.028 pooled | 0.169 / 0.027 pooled | gaussian_process pooled |
| leakage q1_clk1_async0 | 143 | 65 | 0.127 / 0.030 pooled | 0.116 / 0.031 pooled | 0.160 / 0.033 pooled | gaussian_process pooled |
| warp async_to_output cell_fall | 13 | 13 | not predicted / 2.220 pooled | not predicted / 3.686 pooled | 7.373 / 3.012 pooled | gradient_boosting pooled |
| warp async_to_output fall_transition | 13 | 13 | not predicted / 1.618 pooled | not predicted / 3.698 pooled | not predicted / 2.791 pooled | ridge pooled |
| warp clock_to_output cell_fall | 65 | 65 | not predicted / 0.935 pooled | not predicted / 0.506 pooled | 4.304 / 1.408 pooled | gradient_boosting pooled |
| warp clock_to_output cell_rise | 65 | 65 | not predicted / 0.747 pooled | 2.010 / 0.549 pooled | 4.214 / 1.185 pooled | gaussian_process pooled |
| warp clock_to_output fall_transition | 65 | 65 | not predicted / 0.778 pooled | not predicted / 0.708 pooled | not predicted / 1.236 pooled | gaussian_process pooled |
| warp clock_to_output rise_transition | 65 | 65 | not predicted / 0.666 pooled | not predicted / 0.562 pooled | 5.168 / 1.000 pooled | gradient_boosting pooled |
| warp data_to_output cell_fall | 13 | 13 | not predicted / 0.424 pooled | not predicted / 0.298 pooled | 2.186 / 0.884 pooled | gradient_boosting pooled |
| warp data_to_output cell_rise | 13 | 13 | 0.818 / 0.285 pooled | 0.703 / 0.251 pooled | 1.659 / 0.602 pooled | gaussian_process pooled |
| warp data_to_output fall_transition | 13 | 13 | not predicted / 0.782 pooled | not predicted / 0.407 pooled | 2.266 / 1.013 pooled | gradient_boosting pooled |
| warp data_to_output rise_transition | 13 | 13 | 0.498 / 0.228 pooled | 0.807 / 0.267 pooled | 1.349 / 0.461 pooled | ridge pooled |
