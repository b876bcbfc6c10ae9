# Evaluation of the function split at tt_025C_1v80

Written by `reflop evaluate --split function --label full` at commit fb6e38a. The model was fitted at commit 7e8915a with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 7e8915a), from 51 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

0 of 24 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 0 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 23.92 | 6.17 | 2.62 | 7.92 | 0.00 |
| 1 anchor | 1 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 4.36 | 0.58 | 2.62 | 0.00 | 0.00 |
| 2 anchors | 3 of 24 | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 4.30 | 0.49 | 2.62 | 0.00 | 0.00 |
| 4 anchors | 23 of 24 | 1.354 | sky130_fd_sc_hd__dlxtp_1__c250_m100_o250, energy GATE->Q rise 1.5 ns 0.1602 pF | 0.28 | 0.47 | 2.62 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 23.92 | 41.29 |
| delay_fall | 6.17 | 13.71 |
| leakage | 2.62 | 7.67 |
| energy | 7.92 | 16.71 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/function.full/delay_rise.png`, `build/reports/tt_025C_1v80/function.full/delay_fall.png`, `build/reports/tt_025C_1v80/function.full/leakage.png`, `build/reports/tt_025C_1v80/function.full/energy.png`, `build/reports/tt_025C_1v80/function.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | D->Q combinational cell_rise |
| pin capacitance (5% or 0.05 fF) | 5.576 | sky130_fd_sc_hd__dlclkp_2__c231_m250_o181 | GATE rise |
| leakage per state (5% or 20 pW) | 0.101 | sky130_fd_sc_hd__dlclkp_2__c185_m111_o250 | CLK&!GATE&GCLK |
| energy per pin and arc (5% or 2 fJ) | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | D->Q rise |
| labels (5% or 2 ps, 20 pW, 2 fJ) | not predicted | sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | delay_rise |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m118_o115 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c194_m189_o110 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c100_m200_o075 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o065 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c250_m100_o250 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c224_m250_o159 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlclkp_2__c168_m198_o158 | 5.029 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c250_m139_o155 | 3.659 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 1.79e-16 to 1.059e-13 lies outside the base's reach 1.818e-16 to 3.549e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c203_m128_o205 | 4.546 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 5.157 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 6.887 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c111_m163_o130 | 8.556 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c231_m250_o181 | 5.576 | capacitance | GATE rise |  | no |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o100 | 5.467 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c143_m100_o120 | 6.094 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c100_m120_o111 | 9.933 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o250 | 7.319 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__dlxtp_1__c157_m181_o179 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c125_m118_o115 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c167_m164_o128 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c194_m189_o110 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c100_m200_o075 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c141_m218_o162 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c177_m113_o065 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c250_m100_o250 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c224_m250_o159 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c168_m198_o158 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c250_m139_o155 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c203_m128_o205 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c111_m163_o130 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c231_m250_o181 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c149_m183_o100 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c143_m100_o120 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c100_m120_o111 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c185_m111_o250 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/function.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/function.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/function.full/leakage_distance.png`, `build/reports/tt_025C_1v80/function.full/energy_distance.png`, `build/reports/tt_025C_1v80/function.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 1 | 13.51 | 14.16 | 0.0 | 8.3 |
| delay_rise | 5% | 1 | 13.51 | 14.16 | 0.0 | 8.3 |
| delay_fall | 1 | 1 | 6.08 | 9.38 | 0.0 | 8.3 |
| delay_fall | 5% | 1 | 6.08 | 9.38 | 0.0 | 8.3 |
| leakage | 1 | 2 | 1.07 | 3.46 | 50.0 | 25.0 |
| leakage | 5% | 2 | 1.07 | 3.46 | 50.0 | 25.0 |
| energy | 1 | 2 | 0.00 | 25.23 | 100.0 | 8.3 |
| energy | 5% | 2 | 0.00 | 25.23 | 100.0 | 8.3 |
| gate_area | 1 | 2 | 0.00 | 39.49 | 100.0 | 12.5 |
| gate_area | 5% | 2 | 0.00 | 39.49 | 100.0 | 12.5 |
| all labels | 1 | 2 | 2.72 | 19.99 | 62.5 | 13.5 |
| all labels | 5% | 2 | 2.72 | 19.99 | 62.5 | 13.5 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| dlxtp_1 | 12 | 1 | 1 |
| dlclkp_2 | 12 | 1 | 1 |

In the pool of dlclkp_2 (12 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
In the pool of dlxtp_1 (12 variants) the budgets 1 and 5% both take 1 variant, so their rows agree there.
Left out of the delay_rise pools, with no predicted value: sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, sky130_fd_sc_hd__dlxtp_1__c212_m142_o210, sky130_fd_sc_hd__dlxtp_1__c125_m118_o115, sky130_fd_sc_hd__dlxtp_1__c167_m164_o128, sky130_fd_sc_hd__dlxtp_1__c194_m189_o110, sky130_fd_sc_hd__dlxtp_1__c100_m200_o075, sky130_fd_sc_hd__dlxtp_1__c112_m135_o082, sky130_fd_sc_hd__dlxtp_1__c128_m154_o097, sky130_fd_sc_hd__dlxtp_1__c141_m218_o162, sky130_fd_sc_hd__dlxtp_1__c177_m113_o065, sky130_fd_sc_hd__dlxtp_1__c250_m100_o250, sky130_fd_sc_hd__dlxtp_1__c224_m250_o159.
Left out of the delay_fall pools, with no predicted value: sky130_fd_sc_hd__dlxtp_1__c157_m181_o179, sky130_fd_sc_hd__dlxtp_1__c212_m142_o210, sky130_fd_sc_hd__dlxtp_1__c125_m118_o115, sky130_fd_sc_hd__dlxtp_1__c167_m164_o128, sky130_fd_sc_hd__dlxtp_1__c194_m189_o110, sky130_fd_sc_hd__dlxtp_1__c100_m200_o075, sky130_fd_sc_hd__dlxtp_1__c112_m135_o082, sky130_fd_sc_hd__dlxtp_1__c128_m154_o097, sky130_fd_sc_hd__dlxtp_1__c141_m218_o162, sky130_fd_sc_hd__dlxtp_1__c177_m113_o065, sky130_fd_sc_hd__dlxtp_1__c250_m100_o250, sky130_fd_sc_hd__dlxtp_1__c224_m250_o159.

For comparison, the CellBench paper (response to reviewer VCKT, Table 3) reports a mean regret of 3.69 to 14.03% at a budget of one and 0.16 to 0.65% at 5% for its three models, against 191.13% and 23.44% for random selection. Its pools are the candidates of each of 48 functions of its Test-3 set, of several topologies, and its figures are averaged over its five metrics. Ours hold the sized variants of one cell, all of one topology.

## Warp residual

The warp alone, fitted on each variant's grid, left at most 1.453 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065, RESET_B->Q clear fall_transition at grid 0.2823 ns 0.0005 pF). 2 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065 (1.45), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o250 (1.10).

## Regressors

Each group's family and form were chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. The pooled form is one regression over every training cell, the corrected form adds a ridge fitted on each cell's own residuals, and the own form fits each cell alone. Only the sizing split tries the last two. Each cell gives the worst / mean of the family in its best form.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 13 | 13 | 0.315 / 0.150 pooled | 0.332 / 0.125 pooled | 2.803 / 0.927 pooled | ridge pooled |
| capacitance async rise | 13 | 13 | 0.326 / 0.154 pooled | 0.342 / 0.130 pooled | 2.889 / 0.898 pooled | ridge pooled |
| capacitance clock fall | 51 | 51 | 0.230 / 0.038 pooled | 0.174 / 0.040 pooled | 0.778 / 0.100 pooled | gaussian_process pooled |
| capacitance clock rise | 51 | 51 | 0.260 / 0.042 pooled | 0.177 / 0.041 pooled | 0.551 / 0.098 pooled | gaussian_process pooled |
| capacitance data fall | 63 | 51 | 0.874 / 0.203 pooled | 7.650 / 1.125 pooled | 1.492 / 0.455 pooled | ridge pooled |
| capacitance data rise | 63 | 51 | 0.871 / 0.204 pooled | 7.650 / 1.126 pooled | 1.515 / 0.443 pooled | ridge pooled |
| capacitance select fall | 25 | 25 | 0.542 / 0.200 pooled | 0.314 / 0.102 pooled | 2.557 / 0.597 pooled | gaussian_process pooled |
| capacitance select rise | 25 | 25 | 0.539 / 0.200 pooled | 0.313 / 0.102 pooled | 2.589 / 0.605 pooled | gaussian_process pooled |
| energy async_pin fall | 13 | 13 | 0.174 / 0.048 pooled | 0.121 / 0.037 pooled | 0.635 / 0.161 pooled | gaussian_process pooled |
| energy async_pin rise | 13 | 13 | 0.160 / 0.049 pooled | 0.118 / 0.040 pooled | 0.537 / 0.156 pooled | gaussian_process pooled |
| energy async_to_output fall | 13 | 13 | 1.557 / 0.757 pooled | 1.904 / 0.751 pooled | 4.520 / 2.673 pooled | ridge pooled |
| energy clock_pin fall | 51 | 51 | 0.859 / 0.260 pooled | 0.505 / 0.161 pooled | 1.418 / 0.397 pooled | gaussian_process pooled |
| energy clock_pin rise | 51 | 51 | 0.376 / 0.148 pooled | 0.318 / 0.102 pooled | 0.880 / 0.258 pooled | gaussian_process pooled |
| energy clock_to_output fall | 51 | 51 | 2.074 / 0.670 pooled | 1.701 / 0.350 pooled | 3.172 / 0.935 pooled | gaussian_process pooled |
| energy clock_to_output rise | 51 | 51 | 1.317 / 0.532 pooled | 0.862 / 0.293 pooled | 2.647 / 0.860 pooled | gaussian_process pooled |
| energy data_pin fall | 63 | 51 | 0.526 / 0.156 pooled | 2.799 / 0.481 pooled | 1.033 / 0.257 pooled | ridge pooled |
| energy data_pin rise | 63 | 51 | 0.312 / 0.080 pooled | 2.814 / 0.413 pooled | 1.187 / 0.167 pooled | ridge pooled |
| energy select_pin fall | 25 | 25 | 0.703 / 0.279 pooled | 0.401 / 0.163 pooled | 2.548 / 0.465 pooled | gaussian_process pooled |
| energy select_pin rise | 25 | 25 | 0.315 / 0.133 pooled | 0.260 / 0.091 pooled | 0.927 / 0.251 pooled | gaussian_process pooled |
| leakage q0_clk0_async0 | 200 | 51 | 0.144 / 0.029 pooled | 0.145 / 0.028 pooled | 0.107 / 0.029 pooled | gradient_boosting pooled |
| leakage q0_clk0_async1 | 26 | 13 | 0.194 / 0.055 pooled | 0.194 / 0.051 pooled | 0.209 / 0.050 pooled | gaussian_process pooled |
| leakage q0_clk1_async0 | 200 | 51 | 0.116 / 0.033 pooled | 0.113 / 0.032 pooled | 0.111 / 0.031 pooled | gradient_boosting pooled |
| leakage q0_clk1_async1 | 26 | 13 | 0.175 / 0.064 pooled | 0.177 / 0.061 pooled | 0.127 / 0.056 pooled | gradient_boosting pooled |
| leakage q1_clk0_async0 | 200 | 51 | 0.165 / 0.027 pooled | 0.175 / 0.022 pooled | 0.130 / 0.027 pooled | gradient_boosting pooled |
| leakage q1_clk1_async0 | 200 | 51 | 0.122 / 0.033 pooled | 0.119 / 0.032 pooled | 0.151 / 0.037 pooled | gaussian_process pooled |
| warp async_to_output cell_fall | 13 | 13 | not predicted / 2.220 pooled | not predicted / 3.686 pooled | 7.373 / 3.012 pooled | gradient_boosting pooled |
| warp async_to_output fall_transition | 13 | 13 | not predicted / 1.618 pooled | not predicted / 3.698 pooled | not predicted / 2.791 pooled | ridge pooled |
| warp clock_to_output cell_fall | 51 | 51 | not predicted / 1.015 pooled | not predicted / 0.687 pooled | 3.868 / 1.260 pooled | gradient_boosting pooled |
| warp clock_to_output cell_rise | 51 | 51 | 3.913 / 0.886 pooled | not predicted / 0.674 pooled | 4.004 / 1.329 pooled | ridge pooled |
| warp clock_to_output fall_transition | 51 | 51 | not predicted / 0.775 pooled | not predicted / 0.753 pooled | not predicted / 1.211 pooled | gaussian_process pooled |
| warp clock_to_output rise_transition | 51 | 51 | not predicted / 0.688 pooled | not predicted / 0.543 pooled | not predicted / 1.067 pooled | gaussian_process pooled |
