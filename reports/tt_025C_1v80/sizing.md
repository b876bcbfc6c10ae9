# Evaluation of the sizing split at tt_025C_1v80

Written by `reflop evaluate --split sizing --label full` at commit fb6e38a. The model was fitted at commit 7e8915a with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 7e8915a), from 59 training variants. Every held-out variant was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound.

13 of 18 held-out variants are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 13 of 18 | 6.301 | sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189, warp RESET_B->Q clear cell_fall grid 0.05313 ns 0.0005 pF | 1.46 | 1.28 | 1.47 | 0.55 | 0.00 |
| 1 anchor | 15 of 18 | 4.069 | sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189, warp RESET_B->Q clear cell_fall grid 1.5 ns 0.0005 pF | 0.32 | 0.39 | 1.47 | 0.00 | 0.00 |
| 2 anchors | 15 of 18 | 3.698 | sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189, warp RESET_B->Q clear cell_fall grid 1.5 ns 0.0005 pF | 0.33 | 0.45 | 1.47 | 0.00 | 0.00 |
| 4 anchors | 14 of 18 | 2.164 | sky130_fd_sc_hd__edfxtp_1__c134_m187_s173_o075, warp CLK->Q rising_edge fall_transition centres 0.8912 ns 0.01399 pF | 0.59 | 0.74 | 1.47 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 1.46 | 3.84 |
| delay_fall | 1.28 | 3.36 |
| leakage | 1.47 | 3.33 |
| energy | 0.55 | 2.03 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/sizing.full/delay_rise.png`, `build/reports/tt_025C_1v80/sizing.full/delay_fall.png`, `build/reports/tt_025C_1v80/sizing.full/leakage.png`, `build/reports/tt_025C_1v80/sizing.full/energy.png`, `build/reports/tt_025C_1v80/sizing.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | 6.301 | sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 | RESET_B->Q clear cell_fall |
| pin capacitance (5% or 0.05 fF) | 0.790 | sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | D fall |
| leakage per state (5% or 20 pW) | 0.110 | sky130_fd_sc_hd__dfrtp_4__c183_m158_s133_o140 | CLK&D&RESET_B&Q |
| energy per pin and arc (5% or 2 fJ) | 1.429 | sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 | RESET_B->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 0.768 | sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | delay_rise |

## Held-out variants

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c117_m184_s163_o153 | 0.645 | energy | CLK->Q fall | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c151_m118_s204_o127 | 0.757 | energy | CLK->Q rise | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c110_m199_s130_o088 | 0.367 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 | 2.266 | warp | RESET_B->Q clear fall_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c183_m158_s133_o140 | 1.385 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 | 6.301 | warp | RESET_B->Q clear cell_fall | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 0.558 | energy | CLK->Q rise | 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 0.804 | energy | CLK->Q rise | 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 0.853 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c134_m187_s173_o075 | 0.972 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c123_m129_s161_o220 | 0.610 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c222_m213_s211_o159 | 0.807 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | 1.471 | warp | D->Q combinational fall_transition | centres 0.03157 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | 0.961 | warp | D->Q combinational fall_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | 0.654 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | 1.888 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 0.793 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 0.375 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c117_m184_s163_o153 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c151_m118_s204_o127 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c110_m199_s130_o088 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfrtp_4__c231_m200_s137_o082 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c183_m158_s133_o140 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c128_m219_s111_o189 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__sdfxtp_2__c122_m111_s123_o114 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c162_m222_s132_o171 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c208_m166_s207_o108 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__edfxtp_1__c134_m187_s173_o075 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c123_m129_s161_o220 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c222_m213_s211_o159 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c212_m142_o210 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c112_m135_o082 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c128_m154_o097 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c118_m230_o224 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c175_m202_o185 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c132_m156_o136 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/sizing.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/sizing.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/sizing.full/leakage_distance.png`, `build/reports/tt_025C_1v80/sizing.full/energy_distance.png`, `build/reports/tt_025C_1v80/sizing.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 6 | 0.00 | 9.83 | 100.0 | 33.3 |
| delay_rise | 5% | 6 | 0.00 | 9.83 | 100.0 | 33.3 |
| delay_fall | 1 | 6 | 0.00 | 12.54 | 100.0 | 33.3 |
| delay_fall | 5% | 6 | 0.00 | 12.54 | 100.0 | 33.3 |
| leakage | 1 | 6 | 0.39 | 1.56 | 83.3 | 55.6 |
| leakage | 5% | 6 | 0.39 | 1.56 | 83.3 | 55.6 |
| energy | 1 | 6 | 0.00 | 10.48 | 100.0 | 33.3 |
| energy | 5% | 6 | 0.00 | 10.48 | 100.0 | 33.3 |
| gate_area | 1 | 6 | 0.00 | 18.45 | 100.0 | 33.3 |
| gate_area | 5% | 6 | 0.00 | 18.45 | 100.0 | 33.3 |
| all labels | 1 | 6 | 0.08 | 10.57 | 96.7 | 37.8 |
| all labels | 5% | 6 | 0.08 | 10.57 | 96.7 | 37.8 |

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

The warp alone, fitted on each variant's grid, left at most 1.453 of the bound over the 77 variants of the model's own sweep (sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065, RESET_B->Q clear fall_transition at grid 0.2823 ns 0.0005 pF). 2 variants are past the warp's share of 0.75: sky130_fd_sc_hd__dfrtp_4__c113_m158_s228_o065 (1.45), sky130_fd_sc_hd__dfrtp_4__c152_m113_s125_o250 (1.10).

## Regressors

Each group's family and form were chosen by five-fold cross-validation over its training variants, each held-back row scored by its worst share of the bound. The least worst row wins and the mean breaks ties. The pooled form is one regression over every training cell, the corrected form adds a ridge fitted on each cell's own residuals, and the own form fits each cell alone. Only the sizing split tries the last two. Each cell gives the worst / mean of the family in its best form.

| Group | Rows | Variants | Ridge | Gaussian process | Gradient boosting | Chosen |
|---|---|---|---|---|---|---|
| capacitance async fall | 10 | 10 | 0.231 / 0.129 pooled | 0.290 / 0.119 pooled | 2.887 / 1.002 pooled | ridge pooled |
| capacitance async rise | 10 | 10 | 0.227 / 0.128 pooled | 0.277 / 0.120 pooled | 2.808 / 0.923 pooled | ridge pooled |
| capacitance clock fall | 59 | 59 | 0.313 / 0.073 corrected | 0.246 / 0.053 corrected | 1.935 / 0.494 corrected | gaussian_process corrected |
| capacitance clock rise | 59 | 59 | 0.304 / 0.073 corrected | 0.255 / 0.054 corrected | 1.872 / 0.480 corrected | gaussian_process corrected |
| capacitance data fall | 58 | 49 | 0.828 / 0.164 corrected | 1.935 / 0.288 own | 1.726 / 0.411 corrected | ridge corrected |
| capacitance data rise | 58 | 49 | 0.829 / 0.164 corrected | 1.937 / 0.289 own | 1.736 / 0.407 corrected | ridge corrected |
| capacitance select fall | 29 | 29 | 0.481 / 0.123 corrected | 0.527 / 0.139 corrected | 1.570 / 0.454 corrected | ridge corrected |
| capacitance select rise | 29 | 29 | 0.479 / 0.120 corrected | 0.532 / 0.142 corrected | 1.599 / 0.416 corrected | ridge corrected |
| energy async_pin fall | 10 | 10 | 0.078 / 0.033 pooled | 0.179 / 0.054 pooled | 0.650 / 0.186 pooled | ridge pooled |
| energy async_pin rise | 10 | 10 | 0.082 / 0.041 pooled | 0.186 / 0.061 pooled | 0.578 / 0.197 pooled | ridge pooled |
| energy async_to_output fall | 10 | 10 | 3.420 / 1.258 pooled | 8.239 / 4.441 pooled | 5.321 / 2.121 pooled | ridge pooled |
| energy clock_pin fall | 59 | 59 | 0.710 / 0.257 corrected | 0.487 / 0.187 corrected | 1.753 / 0.517 corrected | gaussian_process corrected |
| energy clock_pin rise | 59 | 59 | 0.685 / 0.201 own | 0.480 / 0.157 corrected | 2.044 / 0.583 own | gaussian_process corrected |
| energy clock_to_output fall | 59 | 59 | 2.158 / 0.617 corrected | 2.495 / 0.558 corrected | 4.161 / 1.365 corrected | ridge corrected |
| energy clock_to_output rise | 59 | 59 | 2.081 / 0.550 own | 2.111 / 0.472 corrected | 4.683 / 1.593 own | ridge own |
| energy data_pin fall | 58 | 49 | 0.655 / 0.168 corrected | 0.730 / 0.169 corrected | 1.079 / 0.243 corrected | ridge corrected |
| energy data_pin rise | 58 | 49 | 0.299 / 0.082 corrected | 0.609 / 0.142 own | 1.109 / 0.168 corrected | ridge corrected |
| energy data_to_output fall | 10 | 10 | 1.823 / 0.658 pooled | 1.067 / 0.582 pooled | 3.854 / 1.852 pooled | gaussian_process pooled |
| energy data_to_output rise | 10 | 10 | 1.094 / 0.463 pooled | 0.837 / 0.395 pooled | 3.603 / 1.624 pooled | gaussian_process pooled |
| energy select_pin fall | 29 | 29 | 0.450 / 0.159 corrected | 0.457 / 0.138 pooled | 1.576 / 0.246 corrected | ridge corrected |
| energy select_pin rise | 29 | 29 | 0.457 / 0.129 corrected | 0.520 / 0.108 corrected | 0.705 / 0.147 corrected | ridge corrected |
| leakage q0_clk0_async0 | 182 | 59 | 0.123 / 0.034 own | 0.098 / 0.030 corrected | 0.096 / 0.026 pooled | gradient_boosting pooled |
| leakage q0_clk0_async1 | 20 | 10 | 0.093 / 0.049 pooled | 0.172 / 0.059 pooled | 0.174 / 0.055 pooled | ridge pooled |
| leakage q0_clk1_async0 | 182 | 59 | 0.103 / 0.031 pooled | 0.110 / 0.030 corrected | 0.104 / 0.028 corrected | ridge pooled |
| leakage q0_clk1_async1 | 20 | 10 | 0.132 / 0.054 pooled | 0.161 / 0.067 pooled | 0.126 / 0.058 pooled | gradient_boosting pooled |
| leakage q1_clk0_async0 | 182 | 59 | 0.112 / 0.025 pooled | 0.134 / 0.025 corrected | 0.112 / 0.027 corrected | ridge pooled |
| leakage q1_clk1_async0 | 182 | 59 | 0.135 / 0.031 pooled | 0.123 / 0.032 pooled | 0.144 / 0.036 pooled | gaussian_process pooled |
| warp async_to_output cell_fall | 10 | 10 | not predicted / 2.504 pooled | 17.121 / 5.684 pooled | not predicted / 3.449 pooled | gaussian_process pooled |
| warp async_to_output fall_transition | 10 | 10 | not predicted / 1.860 pooled | 9.958 / 4.647 pooled | 7.265 / 3.105 pooled | gradient_boosting pooled |
| warp clock_to_output cell_fall | 59 | 59 | not predicted / 0.690 own | 4.172 / 0.871 own | 4.265 / 1.439 pooled | gaussian_process own |
| warp clock_to_output cell_rise | 59 | 59 | not predicted / 0.570 own | 3.076 / 0.866 own | 4.850 / 1.329 own | gaussian_process own |
| warp clock_to_output fall_transition | 59 | 59 | not predicted / 0.978 own | not predicted / 0.993 pooled | not predicted / 1.125 pooled | ridge own |
| warp clock_to_output rise_transition | 59 | 59 | not predicted / 0.501 own | not predicted / 0.643 pooled | 5.073 / 1.034 corrected | gradient_boosting corrected |
| warp data_to_output cell_fall | 10 | 10 | not predicted / 0.375 pooled | 2.817 / 0.615 pooled | 2.397 / 1.044 pooled | gradient_boosting pooled |
| warp data_to_output cell_rise | 10 | 10 | 0.858 / 0.330 pooled | 2.230 / 0.449 pooled | 2.138 / 0.660 pooled | ridge pooled |
| warp data_to_output fall_transition | 10 | 10 | not predicted / 0.432 pooled | 2.659 / 0.660 pooled | 2.483 / 1.187 pooled | gradient_boosting pooled |
| warp data_to_output rise_transition | 10 | 10 | 1.798 / 0.538 pooled | 2.135 / 0.613 pooled | 1.044 / 0.390 pooled | gradient_boosting pooled |
