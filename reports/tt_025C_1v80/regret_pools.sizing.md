# Score of the sweep regret on the sizing model at tt_025C_1v80

This is a score of another sweep, never a gate, and it is not the evaluation of the sizing split's held-out set. Written by `reflop evaluate --split sizing --label full --sweep regret` at commit fb6e38a. The model was fitted at commit 7e8915a with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 7e8915a), from 59 training variants. Every variant of the sweep regret other than its unmodified cells, none of which is on that training list, was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound. A miss is listed in signoff/pending as `reflop:regret:VARIANT`.

130 of 238 variants of the sweep regret are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 130 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition grid: load 1.279e-15 to 1.41e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 1.29 | 1.33 | 1.29 | 0.73 | 0.00 |
| 1 anchor | 187 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition grid: load 1.279e-15 to 1.41e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 0.37 | 0.44 | 1.29 | 0.00 | 0.00 |
| 2 anchors | 199 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition anchored: load 1.279e-15 to 1.41e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 0.38 | 0.49 | 1.29 | 0.00 | 0.00 |
| 4 anchors | 181 of 238 | 4.138 | sky130_fd_sc_hd__dfrtp_4__c113_m118_s236_o065, warp CLK->Q rising_edge fall_transition centres 0.1677 ns 0.02926 pF | 0.67 | 0.86 | 1.29 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 1.29 | 8.79 |
| delay_fall | 1.33 | 6.85 |
| leakage | 1.29 | 6.08 |
| energy | 0.73 | 2.58 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_rise.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/delay_fall.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/leakage.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/energy.png`, `build/reports/tt_025C_1v80/scores/regret/sizing.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068 | CLK->Q rising_edge fall_transition |
| pin capacitance (5% or 0.05 fF) | 0.848 | sky130_fd_sc_hd__sdfxtp_2__c146_m217_s243_o166 | D fall |
| leakage per state (5% or 20 pW) | 0.128 | sky130_fd_sc_hd__dfrtp_4__c207_m132_s137_o233 | CLK&D&RESET_B&!Q |
| energy per pin and arc (5% or 2 fJ) | 1.846 | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | GATE->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 1.759 | sky130_fd_sc_hd__sdfxtp_2__c221_m209_s220_o140 | delay_rise |

## Variants of the sweep regret

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 0.794 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 0.884 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 0.827 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 0.660 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 0.279 | energy | CLK->Q fall | 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 1.112 | energy | CLK->Q fall | 1.5 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 0.920 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 0.473 | energy | CLK->Q rise | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 0.633 | warp | CLK->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 0.388 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 0.668 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 0.789 | energy | CLK->Q fall | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 1.253 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 0.322 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 0.670 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 0.381 | warp | CLK->Q rising_edge fall_transition | centres 0.1677 ns 0.01351 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 0.607 | energy | CLK->Q fall | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 0.848 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 0.422 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.622 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 0.565 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 0.983 | energy | CLK->Q fall | 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 1.044 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 0.509 | energy | CLK->Q fall | 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 0.589 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 0.387 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 0.815 | energy | CLK->Q fall | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 0.491 | energy | CLK->Q rise | 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.241 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 0.916 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 2.422 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 1.332 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 0.749 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 0.495 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 0.345 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 0.677 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 0.503 | warp | CLK->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 0.455 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 1.497 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 0.354 | energy | CLK->Q rise | 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfrtp_4__c225_m115_s214_o128 | 1.361 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c111_m129_s192_o078 | 3.116 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c106_m103_s206_o189 | 2.103 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c150_m235_s202_o146 | 2.861 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c169_m149_s245_o222 | 2.324 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c102_m157_s198_o102 | 1.797 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c152_m242_s115_o076 | 2.949 | warp | RESET_B->Q clear fall_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.279e-15 to 1.41e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c115_m108_s170_o071 | 4.301 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c170_m158_s111_o158 | 3.647 | warp | RESET_B->Q clear fall_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c125_m213_s107_o093 | 1.999 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c238_m176_s210_o168 | 3.359 | warp | RESET_B->Q clear cell_fall | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c129_m123_s154_o115 | 2.536 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c126_m168_s228_o198 | 1.571 | warp | RESET_B->Q clear fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c121_m153_s148_o097 | 1.584 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c137_m101_s125_o235 | 5.832 | warp | RESET_B->Q clear cell_fall | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c232_m201_s174_o213 | 4.481 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c156_m223_s187_o110 | 2.228 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c108_m131_s150_o073 | 3.110 | warp | RESET_B->Q clear cell_fall | centres 0.03157 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c178_m164_s101_o081 | 2.702 | warp | RESET_B->Q clear fall_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c197_m106_s165_o085 | 5.633 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c182_m148_s121_o142 | 2.322 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c239_m214_s114_o242 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.726e-16 to 1.903e-13 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c164_m230_s127_o126 | 2.218 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c146_m194_s131_o117 | 1.273 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c218_m112_s221_o123 | 1.954 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c207_m132_s137_o233 | 4.715 | warp | RESET_B->Q clear cell_fall | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c102_m224_s161_o183 | 1.976 | warp | RESET_B->Q clear fall_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c177_m113_s157_o155 | 2.011 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c209_m206_s139_o098 | 1.814 | warp | RESET_B->Q clear cell_fall | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c188_m171_s242_o192 | 2.058 | warp | RESET_B->Q clear cell_fall | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c139_m198_s225_o089 | 4.258 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c158_m142_s143_o084 | 3.749 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c142_m138_s177_o139 | 1.389 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c113_m118_s236_o065 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.29e-15 to 1.422e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c194_m244_s103_o133 | 5.412 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c217_m186_s133_o166 | 3.952 | warp | RESET_B->Q clear cell_fall | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c134_m183_s182_o205 | 2.427 | warp | CLK->Q rising_edge rise_transition | centres 0.03157 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c119_m120_s119_o106 | 2.021 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c201_m180_s105_o173 | 5.574 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c242_m129_s101_o118 | 1.020 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.004257 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c232_m167_s138_o200 | 0.754 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c235_m185_s148_o227 | 0.861 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.002378 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c167_m120_s211_o087 | 0.582 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c158_m202_s180_o220 | 0.710 | capacitance | D rise |  | yes |
| sky130_fd_sc_hd__sdfxtp_2__c155_m206_s133_o154 | 0.864 | energy | CLK->Q rise | 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c155_m247_s128_o169 | 0.858 | energy | CLK->Q rise | 0.01 ns 0.005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c126_m113_s123_o108 | 0.523 | energy | CLK->Q rise | 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c125_m160_s236_o132 | 0.721 | warp | CLK->Q rising_edge cell_rise | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c146_m217_s243_o166 | 1.192 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.004257 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c170_m187_s152_o119 | 0.996 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c201_m136_s249_o082 | 0.859 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c115_m156_s118_o158 | 0.884 | energy | CLK->Q rise | 0.01 ns 0.005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c101_m126_s227_o095 | 0.579 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c137_m108_s173_o074 | 0.805 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c226_m192_s131_o143 | 0.650 | capacitance | D rise |  | yes |
| sky130_fd_sc_hd__sdfxtp_2__c113_m116_s213_o098 | 0.547 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c104_m105_s145_o212 | 1.188 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c189_m139_s165_o197 | 0.441 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.3085 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c221_m209_s220_o140 | 1.910 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c148_m162_s196_o102 | 0.965 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c112_m225_s106_o105 | 1.028 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c247_m123_s135_o178 | 1.015 | warp | CLK->Q rising_edge cell_rise | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c204_m153_s200_o092 | 0.616 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | 1.331 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c190_m110_s182_o078 | 0.570 | energy | CLK->Q rise | 1.5 ns 0.3085 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c185_m144_s114_o080 | 0.803 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.004257 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c139_m238_s167_o065 | 1.692 | warp | CLK->Q rising_edge cell_rise | centres 0.03157 ns 0.002378 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c177_m106_s116_o244 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.668e-16 to 1.029e-13 lies outside the base's reach 1.818e-16 to 7.42e-13 | no |
| sky130_fd_sc_hd__sdfxtp_2__c105_m148_s188_o128 | 0.734 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.02025 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c132_m173_s112_o112 | 0.889 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.3085 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c198_m221_s103_o238 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.595e-16 to 9.844e-14 lies outside the base's reach 1.818e-16 to 7.42e-13 | no |
| sky130_fd_sc_hd__sdfxtp_2__c210_m133_s194_o089 | 0.590 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c177_m230_s108_o211 | 0.829 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c213_m147_s206_o148 | 0.691 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.02025 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c118_m125_s157_o126 | 0.747 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.02025 pF | yes |
| sky130_fd_sc_hd__sdfxtp_2__c165_m198_s144_o069 | 1.401 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c120_m101_s124_o072 | 1.195 | energy | CLK->Q fall | 0.05313 ns 0.3085 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c208_m108_s123_o066 | 1.082 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c110_m182_s110_o117 | 1.313 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c226_m239_s137_o148 | 1.020 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c209_m123_s167_o204 | 1.416 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c100_m246_s225_o113 | 1.489 | warp | CLK->Q rising_edge cell_fall | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c118_m186_s229_o084 | 1.912 | warp | CLK->Q rising_edge cell_fall | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c151_m205_s117_o215 | 0.783 | warp | CLK->Q rising_edge fall_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c167_m163_s100_o184 | 0.893 | warp | CLK->Q rising_edge cell_fall | grid 0.05313 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c133_m138_s206_o105 | 1.214 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c143_m149_s149_o129 | 0.536 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.09784 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c229_m138_s183_o069 | 1.171 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c199_m127_s186_o169 | 0.820 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c183_m244_s133_o098 | 0.557 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c181_m222_s128_o097 | 0.543 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c104_m162_s113_o186 | 1.103 | warp | CLK->Q rising_edge rise_transition | centres 0.03157 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c159_m198_s161_o206 | 0.531 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c246_m218_s202_o090 | 0.770 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c176_m102_s146_o082 | 1.094 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c131_m181_s105_o075 | 1.089 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c146_m212_s213_o079 | 1.165 | warp | CLK->Q rising_edge cell_fall | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c173_m157_s190_o164 | 0.711 | warp | CLK->Q rising_edge fall_transition | grid 0.2823 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c236_m228_s118_o086 | 1.271 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c242_m142_s143_o192 | 1.141 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c138_m152_s195_o122 | 0.777 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c194_m194_s239_o133 | 0.849 | warp | CLK->Q rising_edge fall_transition | grid 0.2823 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c190_m113_s215_o094 | 0.674 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c198_m103_s165_o072 | 1.195 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c152_m228_s140_o158 | 1.084 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c155_m111_s250_o174 | 0.736 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c116_m117_s175_o155 | 0.828 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c127_m169_s132_o068 | 0.822 | energy | CLK->Q fall | 0.05313 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c220_m123_s104_o103 | 0.948 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c113_m144_s124_o240 | 1.172 | warp | CLK->Q rising_edge cell_fall | centres 0.03157 ns 0.01399 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c135_m176_s242_o243 | 1.229 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c125_m133_s108_o229 | 1.550 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c213_m106_s173_o138 | 1.233 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c108_m129_s155_o225 | 0.852 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c122_m172_s152_o144 | 0.732 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c163_m119_s220_o125 | 0.641 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c105_m203_s181_o110 | 0.684 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 1.145 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 0.678 | warp | GATE->Q rising_edge rise_transition | grid 0.2823 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 0.448 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 0.369 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.471 | warp | D->Q combinational fall_transition | centres 0.03157 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 1.033 | warp | D->Q combinational rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 1.565 | warp | GATE->Q rising_edge fall_transition | centres 0.03157 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.480 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 1.083 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 0.421 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 0.612 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 0.678 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 0.627 | warp | D->Q combinational fall_transition | centres 0.03157 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 0.674 | warp | D->Q combinational cell_fall | centres 0.03157 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 0.705 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 0.761 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.524 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 0.912 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 1.002 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 1.088 | warp | GATE->Q rising_edge fall_transition | centres 0.8912 ns 0.09182 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 0.729 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 0.809 | warp | GATE->Q rising_edge rise_transition | centres 0.1677 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.575 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.784 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.291 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 1.595 | warp | GATE->Q rising_edge fall_transition | centres 0.8912 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 0.903 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 1.116 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 1.039 | warp | D->Q combinational rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 1.121 | energy | GATE->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 0.691 | warp | D->Q combinational fall_transition | grid 0.2823 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 1.282 | energy | GATE->Q fall | 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.551 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 0.501 | warp | D->Q combinational fall_transition | grid 0.05313 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 1.258 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.811 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 1.247 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | not predicted | warp | GATE->Q rising_edge fall_transition | grid: load 1.701e-16 to 5.451e-14 lies outside the base's reach 1.818e-16 to 3.853e-13 | no |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.901 | warp | D->Q combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 1.036 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 0.302 | energy | CLK->GCLK fall | 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 2.346 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 0.933 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 0.533 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 1.155 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 0.564 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 0.830 | warp | CLK->GCLK combinational cell_rise | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 1.206 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 0.763 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 0.777 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 2.837 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 0.958 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 0.674 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 1.216 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 1.116 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 0.560 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 0.632 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 1.375 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 1.715 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 0.821 | energy | CLK->GCLK fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 1.076 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.361 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 0.377 | energy | CLK->GCLK fall | 0.05313 ns 0.2957 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 0.881 | warp | CLK->GCLK combinational rise_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.296 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 1.335 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 0.494 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 1.152 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 0.653 | energy | CLK->GCLK fall | 1.5 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 0.287 | energy | CLK->GCLK fall | 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 2.021 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 0.266 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 0.581 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 0.380 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 0.611 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.641 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 0.364 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 1.911 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 1.161 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 1.115 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c130_m181_s176_o178 | | | | failed in the sweep (sky130_fd_sc_hd__sdfxtp_2__c130_m181_s176_o178 leakage in state CLK&D&!SCD&SCE&Q: supply current still moving over the window (6.988e-12 A, then 7.064e-12 A)) | no |
| sky130_fd_sc_hd__sdfxtp_2__c144_m176_s231_o189 | | | | failed in the sweep (sky130_fd_sc_hd__sdfxtp_2__c144_m176_s231_o189 leakage in state CLK&D&!SCD&SCE&Q: supply current still moving over the window (6.924e-12 A, then 6.996e-12 A)) | no |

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
| sky130_fd_sc_hd__dfrtp_4__c225_m115_s214_o128 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c111_m129_s192_o078 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c106_m103_s206_o189 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c150_m235_s202_o146 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c169_m149_s245_o222 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c102_m157_s198_o102 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c152_m242_s115_o076 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c115_m108_s170_o071 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c170_m158_s111_o158 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c125_m213_s107_o093 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c238_m176_s210_o168 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c129_m123_s154_o115 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c126_m168_s228_o198 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c121_m153_s148_o097 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c137_m101_s125_o235 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c232_m201_s174_o213 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c156_m223_s187_o110 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c108_m131_s150_o073 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c178_m164_s101_o081 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c197_m106_s165_o085 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c182_m148_s121_o142 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c239_m214_s114_o242 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c164_m230_s127_o126 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c146_m194_s131_o117 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c218_m112_s221_o123 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c207_m132_s137_o233 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c102_m224_s161_o183 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c177_m113_s157_o155 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c209_m206_s139_o098 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c188_m171_s242_o192 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c139_m198_s225_o089 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c158_m142_s143_o084 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c142_m138_s177_o139 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c113_m118_s236_o065 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c194_m244_s103_o133 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c217_m186_s133_o166 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c134_m183_s182_o205 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c119_m120_s119_o106 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__dfrtp_4__c201_m180_s105_o173 | 0.0000 | sky130_fd_sc_hd__dfrtp_4 |
| sky130_fd_sc_hd__sdfxtp_2__c242_m129_s101_o118 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c232_m167_s138_o200 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c235_m185_s148_o227 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c167_m120_s211_o087 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c158_m202_s180_o220 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c155_m206_s133_o154 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c155_m247_s128_o169 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c126_m113_s123_o108 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c125_m160_s236_o132 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c146_m217_s243_o166 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c170_m187_s152_o119 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c201_m136_s249_o082 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c115_m156_s118_o158 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c101_m126_s227_o095 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c137_m108_s173_o074 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c226_m192_s131_o143 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c113_m116_s213_o098 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c104_m105_s145_o212 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c189_m139_s165_o197 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c221_m209_s220_o140 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c148_m162_s196_o102 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c112_m225_s106_o105 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c247_m123_s135_o178 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c204_m153_s200_o092 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c190_m110_s182_o078 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c185_m144_s114_o080 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c139_m238_s167_o065 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c177_m106_s116_o244 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c105_m148_s188_o128 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c132_m173_s112_o112 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c198_m221_s103_o238 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c210_m133_s194_o089 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c177_m230_s108_o211 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c213_m147_s206_o148 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c118_m125_s157_o126 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c165_m198_s144_o069 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__sdfxtp_2__c120_m101_s124_o072 | 0.0000 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__edfxtp_1__c208_m108_s123_o066 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c110_m182_s110_o117 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c226_m239_s137_o148 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c209_m123_s167_o204 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c100_m246_s225_o113 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c118_m186_s229_o084 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c151_m205_s117_o215 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c167_m163_s100_o184 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c133_m138_s206_o105 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c143_m149_s149_o129 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c229_m138_s183_o069 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c199_m127_s186_o169 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c183_m244_s133_o098 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c181_m222_s128_o097 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c104_m162_s113_o186 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c159_m198_s161_o206 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c246_m218_s202_o090 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c176_m102_s146_o082 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c131_m181_s105_o075 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c146_m212_s213_o079 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c173_m157_s190_o164 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c236_m228_s118_o086 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c242_m142_s143_o192 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c138_m152_s195_o122 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c194_m194_s239_o133 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c190_m113_s215_o094 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c198_m103_s165_o072 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c152_m228_s140_o158 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c155_m111_s250_o174 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c116_m117_s175_o155 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c127_m169_s132_o068 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c220_m123_s104_o103 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c113_m144_s124_o240 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c135_m176_s242_o243 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c125_m133_s108_o229 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c213_m106_s173_o138 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c108_m129_s155_o225 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c122_m172_s152_o144 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c163_m119_s220_o125 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__edfxtp_1__c105_m203_s181_o110 | 0.0000 | sky130_fd_sc_hd__edfxtp_1 |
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
| delay_rise | 1 | 6 | 2.17 | 14.47 | 83.3 | 5.9 |
| delay_rise | 5% | 6 | 1.39 | 9.10 | 83.3 | 11.5 |
| delay_fall | 1 | 6 | 0.77 | 18.72 | 66.7 | 3.8 |
| delay_fall | 5% | 6 | 0.77 | 12.24 | 66.7 | 7.5 |
| leakage | 1 | 6 | 1.34 | 4.20 | 50.0 | 8.9 |
| leakage | 5% | 6 | 1.30 | 2.67 | 50.0 | 16.9 |
| energy | 1 | 6 | 0.00 | 21.60 | 100.0 | 2.9 |
| energy | 5% | 6 | 0.00 | 14.32 | 100.0 | 5.9 |
| gate_area | 1 | 6 | 0.00 | 44.67 | 100.0 | 2.9 |
| gate_area | 5% | 6 | 0.00 | 30.62 | 100.0 | 5.9 |
| all labels | 1 | 6 | 0.86 | 20.73 | 80.0 | 4.9 |
| all labels | 5% | 6 | 0.69 | 13.79 | 80.0 | 9.5 |

| Cell | Variants | k at 1 | k at 5% |
|---|---|---|---|
| dfxtp_1 | 40 | 1 | 2 |
| dfrtp_4 | 40 | 1 | 2 |
| sdfxtp_2 | 38 | 1 | 2 |
| edfxtp_1 | 40 | 1 | 2 |
| dlxtp_1 | 40 | 1 | 2 |
| dlclkp_2 | 40 | 1 | 2 |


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
