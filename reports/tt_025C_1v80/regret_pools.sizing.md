# Score of the sweep regret on the sizing model at tt_025C_1v80

This is a score of another sweep, never a gate, and it is not the evaluation of the sizing split's held-out set. Written by `reflop evaluate --split sizing --label full --sweep regret` at commit 25495d9. The model was fitted at commit 421c9c1 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 59 training variants. Every variant of the sweep regret other than its unmodified cells, none of which is on that training list, was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound. A miss is listed in signoff/pending as `reflop:regret:VARIANT`.

31 of 120 variants of the sweep regret are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 31 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp D->Q combinational cell_fall grid: load 1.713e-16 to 5.488e-14 lies outside the base's index 1.818e-16 to 2.728e-13 | 1.11 | 1.00 | 1.06 | 0.10 | 0.00 |
| 1 anchor | 87 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp D->Q combinational cell_fall anchored: load 1.713e-16 to 1.713e-16 lies outside the base's index 1.818e-16 to 2.728e-13 | 0.28 | 0.50 | 1.06 | 0.00 | 0.00 |
| 2 anchors | 103 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp D->Q combinational cell_fall anchored: load 1.713e-16 to 5.488e-14 lies outside the base's index 1.818e-16 to 2.728e-13 | 0.27 | 0.64 | 1.06 | 0.00 | 0.00 |
| 4 anchors | 120 of 120 | 0.843 | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp GATE->Q rising_edge fall_transition centres 0.8912 ns 0.01342 pF | 0.17 | 0.44 | 1.06 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 1.11 | 9.08 |
| delay_fall | 1.00 | 8.90 |
| leakage | 1.06 | 4.37 |
| energy | 0.10 | 0.45 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_rise.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_fall.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/leakage.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/energy.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | D->Q combinational cell_fall |
| pin capacitance (5% or 0.05 fF) | 0.169 | sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | CLK rise |
| leakage per state (5% or 20 pW) | 0.131 | sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | !CLK&!D&!Q |
| energy per pin and arc (5% or 2 fJ) | 0.870 | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | GATE->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 1.815 | sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | delay_rise |

## Variants of the sweep regret

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 0.864 | label | delay_rise |  | yes |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 1.585 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 1.698 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 1.400 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 1.766 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 2.573 | warp | CLK->Q rising_edge cell_rise | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 1.229 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 0.619 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 1.062 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 1.008 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 2.763 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 1.139 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 7.627 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 0.502 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 0.652 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 1.338 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 1.356 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 1.959 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 2.386 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.337 | warp | CLK->Q rising_edge cell_rise | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 2.998 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 2.670 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 1.954 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 1.556 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 0.524 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 2.598 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 1.448 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 0.934 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.542 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 2.166 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 7.901 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 7.546 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 0.757 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 0.398 | energy | CLK->Q rise | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 1.256 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 1.757 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 2.039 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 3.639 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 3.234 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 0.756 | warp | CLK->Q rising_edge cell_rise | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 1.255 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 1.998 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 2.365 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 1.060 | warp | GATE->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.557 | warp | GATE->Q rising_edge fall_transition | centres 0.1677 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 1.058 | warp | GATE->Q rising_edge fall_transition | centres 0.8912 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 4.457 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.734 | warp | GATE->Q rising_edge fall_transition | centres 0.1677 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 2.718 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 0.861 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 0.933 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 1.276 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 1.423 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 1.161 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 1.430 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 1.577 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.972 | warp | GATE->Q rising_edge fall_transition | centres 0.8912 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 1.943 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 0.668 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 1.167 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 1.860 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 1.479 | warp | GATE->Q rising_edge fall_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.604 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.868 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.705 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 2.524 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 1.186 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 1.473 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 1.809 | warp | GATE->Q rising_edge fall_transition | centres 0.8912 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 3.825 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 2.135 | warp | GATE->Q rising_edge fall_transition | centres 0.03157 ns 0.09182 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 3.955 | warp | GATE->Q rising_edge fall_transition | centres 0.1677 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.965 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 2.580 | warp | GATE->Q rising_edge fall_transition | centres 0.03157 ns 0.09182 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 1.756 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.899 | warp | GATE->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 1.607 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | not predicted | warp | D->Q combinational cell_fall | grid: load 1.713e-16 to 5.488e-14 lies outside the base's index 1.818e-16 to 2.728e-13 | no |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.774 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 0.993 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 1.430 | warp | CLK->GCLK combinational fall_transition | grid 1.5 ns 0.2957 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 10.275 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 2.217 | warp | CLK->GCLK combinational fall_transition | grid 0.01 ns 0.03523 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 1.023 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 5.137 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 1.645 | warp | CLK->GCLK combinational fall_transition | grid 0.01 ns 0.2957 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 1.906 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 1.032 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 1.569 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 3.199 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 11.507 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 1.804 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 1.073 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 2.143 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 2.567 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 1.406 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 2.550 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 2.173 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 4.392 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 2.658 | warp | CLK->GCLK combinational fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 1.412 | warp | CLK->GCLK combinational fall_transition | centres 0.1677 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.763 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 1.909 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 1.978 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.900 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 1.214 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 2.537 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 0.547 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 2.639 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 0.834 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 4.550 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 1.356 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 2.061 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 0.852 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 2.779 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.660 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 1.109 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 1.606 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 0.783 | warp | CLK->GCLK combinational fall_transition | centres 0.1677 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 2.608 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |

## Structural distance

Each variant's netlist is read as a graph of devices and nets, devices labelled by polarity and nets by supply, pin direction or internal, never by name or width. Its Weisfeiler-Lehman subtree features (3 iterations) are counted into a bag, and the distance is the cosine distance to the bag of the nearest training topology, the unmodified cells of the model's training variants. A sizing leaves it at 0.

| Variant | Distance | Nearest training topology |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 0.0000 | sky130_fd_sc_hd__dfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 0.0000 | sky130_fd_sc_hd__dlxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 0.0000 | sky130_fd_sc_hd__dlclkp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/leakage_distance.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/energy_distance.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 3 | 0.44 | 12.11 | 100.0 | 6.7 |
| delay_rise | 5% | 3 | 0.00 | 7.55 | 100.0 | 13.0 |
| delay_fall | 1 | 3 | 0.00 | 14.86 | 100.0 | 5.0 |
| delay_fall | 5% | 3 | 0.00 | 9.78 | 100.0 | 9.8 |
| leakage | 1 | 3 | 0.84 | 4.43 | 66.7 | 6.7 |
| leakage | 5% | 3 | 0.45 | 2.86 | 100.0 | 12.9 |
| energy | 1 | 3 | 0.00 | 25.37 | 100.0 | 3.3 |
| energy | 5% | 3 | 0.00 | 16.58 | 100.0 | 6.6 |
| gate_area | 1 | 3 | 0.00 | 46.52 | 100.0 | 2.5 |
| gate_area | 5% | 3 | 0.00 | 31.96 | 100.0 | 5.0 |
| all labels | 1 | 3 | 0.26 | 20.66 | 93.3 | 4.8 |
| all labels | 5% | 3 | 0.09 | 13.75 | 100.0 | 9.5 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| dfxtp_1 | 40 | 1 | 2 |
| dlxtp_1 | 40 | 1 | 2 |
| dlclkp_2 | 40 | 1 | 2 |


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
