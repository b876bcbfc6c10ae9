# Score of the sweep regret on the topology model at tt_025C_1v80

This is a score of another sweep, never a gate, and it is not the evaluation of the topology split's held-out set. Written by `reflop evaluate --split topology --label full --sweep regret` at commit fb6e38a. The model was fitted at commit 7e8915a with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 7e8915a), from 65 training variants. Every variant of the sweep regret other than its unmodified cells, none of which is on that training list, was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound. A miss is listed in signoff/pending as `reflop:regret:VARIANT`.

92 of 238 variants of the sweep regret are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 92 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition grid: load 1.309e-15 to 1.443e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 1.89 | 3.90 | 1.74 | 0.80 | 0.00 |
| 1 anchor | 182 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition grid: load 1.309e-15 to 1.443e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 0.37 | 0.52 | 1.74 | 0.00 | 0.00 |
| 2 anchors | 197 of 238 | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068, warp CLK->Q rising_edge fall_transition anchored: load 1.309e-15 to 1.443e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | 0.39 | 0.50 | 1.74 | 0.00 | 0.00 |
| 4 anchors | 181 of 238 | 4.138 | sky130_fd_sc_hd__dfrtp_4__c113_m118_s236_o065, warp CLK->Q rising_edge fall_transition centres 0.1677 ns 0.02926 pF | 0.67 | 0.86 | 1.74 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 1.89 | 16.50 |
| delay_fall | 3.90 | 19.93 |
| leakage | 1.74 | 6.99 |
| energy | 0.80 | 2.94 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_rise.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_fall.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/leakage.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/energy.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068 | CLK->Q rising_edge fall_transition |
| pin capacitance (5% or 0.05 fF) | 1.766 | sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | D fall |
| leakage per state (5% or 20 pW) | 0.174 | sky130_fd_sc_hd__sdfxtp_2__c139_m238_s167_o065 | CLK&D&SCD&SCE&!Q |
| energy per pin and arc (5% or 2 fJ) | 8.882 | sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | CLK->Q fall |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 3.986 | sky130_fd_sc_hd__dfrtp_4__c239_m214_s114_o242 | delay_fall |

## Variants of the sweep regret

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 1.008 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 1.166 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 1.052 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 0.532 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 0.513 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02359 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 2.238 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 1.217 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 0.628 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 0.769 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 0.592 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 1.087 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 1.814 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 1.365 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 1.745 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 1.401 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 0.954 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 0.986 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 1.076 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 1.212 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.481 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 0.992 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 0.790 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 1.651 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 0.974 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 1.003 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 2.213 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 0.821 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 0.919 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.754 | energy | CLK->Q fall | 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 2.293 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 3.779 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 2.060 | warp | CLK->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 0.745 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 0.575 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.02359 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 0.545 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 1.338 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 0.635 | warp | CLK->Q rising_edge cell_fall | centres 0.1677 ns 0.01351 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 0.664 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 1.521 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 0.462 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfrtp_4__c225_m115_s214_o128 | 3.041 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.005165 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c111_m129_s192_o078 | 4.567 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c106_m103_s206_o189 | 2.457 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c150_m235_s202_o146 | 2.751 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c169_m149_s245_o222 | 2.504 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c102_m157_s198_o102 | 1.302 | warp | RESET_B->Q clear cell_fall | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c152_m242_s115_o076 | 1.768 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c248_m137_s168_o068 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.309e-15 to 1.443e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c115_m108_s170_o071 | 5.415 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c170_m158_s111_o158 | 2.876 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c125_m213_s107_o093 | 3.829 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c238_m176_s210_o168 | 2.945 | warp | RESET_B->Q clear cell_fall | centres 0.03157 ns 0.3023 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c129_m123_s154_o115 | 2.871 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c126_m168_s228_o198 | 2.442 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c121_m153_s148_o097 | 3.981 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c137_m101_s125_o235 | 2.184 | warp | CLK->Q rising_edge rise_transition | centres 0.03157 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c232_m201_s174_o213 | 2.896 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c156_m223_s187_o110 | 1.509 | warp | RESET_B->Q clear cell_fall | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c108_m131_s150_o073 | 5.119 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c178_m164_s101_o081 | 2.663 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c197_m106_s165_o085 | 2.197 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c182_m148_s121_o142 | 1.495 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c239_m214_s114_o242 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.569e-16 to 1.729e-13 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c164_m230_s127_o126 | 1.569 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c146_m194_s131_o117 | 2.318 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c218_m112_s221_o123 | 1.700 | warp | RESET_B->Q clear fall_transition | centres 0.03157 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c207_m132_s137_o233 | 4.011 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c102_m224_s161_o183 | 2.164 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c177_m113_s157_o155 | 2.174 | warp | RESET_B->Q clear cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c209_m206_s139_o098 | 1.184 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c188_m171_s242_o192 | 2.470 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.5512 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c139_m198_s225_o089 | 2.228 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.005165 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c158_m142_s143_o084 | 3.837 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c142_m138_s177_o139 | 3.293 | warp | CLK->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c113_m118_s236_o065 | not predicted | warp | RESET_B->Q clear fall_transition | grid: load 1.298e-15 to 1.431e-12 lies outside the base's reach 1.818e-16 to 1.325e-12 | no |
| sky130_fd_sc_hd__dfrtp_4__c194_m244_s103_o133 | 3.883 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c217_m186_s133_o166 | 1.697 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.005165 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c134_m183_s182_o205 | 3.556 | warp | CLK->Q rising_edge rise_transition | centres 0.03157 ns 0.002833 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c119_m120_s119_o106 | 1.919 | warp | RESET_B->Q clear cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfrtp_4__c201_m180_s105_o173 | 4.758 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c242_m129_s101_o118 | 8.129 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c232_m167_s138_o200 | 6.506 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c235_m185_s148_o227 | 6.204 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c167_m120_s211_o087 | 6.462 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c158_m202_s180_o220 | 6.294 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c155_m206_s133_o154 | 7.538 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c155_m247_s128_o169 | 7.621 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c126_m113_s123_o108 | 6.818 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c125_m160_s236_o132 | 6.374 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c146_m217_s243_o166 | 6.669 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c170_m187_s152_o119 | 7.538 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c201_m136_s249_o082 | 6.734 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c115_m156_s118_o158 | 7.417 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c101_m126_s227_o095 | 6.346 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c137_m108_s173_o074 | 6.229 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c226_m192_s131_o143 | 7.670 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c113_m116_s213_o098 | 5.754 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c104_m105_s145_o212 | 5.163 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c189_m139_s165_o197 | 6.109 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c221_m209_s220_o140 | 6.883 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c148_m162_s196_o102 | 6.976 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c112_m225_s106_o105 | 8.860 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c247_m123_s135_o178 | 7.038 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c204_m153_s200_o092 | 7.139 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | 8.882 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c190_m110_s182_o078 | 6.691 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c185_m144_s114_o080 | 7.818 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c139_m238_s167_o065 | 8.710 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c177_m106_s116_o244 | 5.103 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c105_m148_s188_o128 | 6.834 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c132_m173_s112_o112 | 8.052 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c198_m221_s103_o238 | 6.109 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c210_m133_s194_o089 | 7.082 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c177_m230_s108_o211 | 6.637 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c213_m147_s206_o148 | 6.411 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c118_m125_s157_o126 | 6.718 | energy | CLK->Q fall | 1.5 ns 0.3085 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c165_m198_s144_o069 | 8.435 | energy | CLK->Q fall | 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__sdfxtp_2__c120_m101_s124_o072 | 6.910 | energy | CLK->Q fall | 1.5 ns 0.005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c208_m108_s123_o066 | 1.123 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c110_m182_s110_o117 | 0.904 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.09784 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c226_m239_s137_o148 | 1.414 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c209_m123_s167_o204 | 1.643 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c100_m246_s225_o113 | 1.243 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c118_m186_s229_o084 | 0.939 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c151_m205_s117_o215 | 1.291 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c167_m163_s100_o184 | 1.831 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c133_m138_s206_o105 | 0.837 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c143_m149_s149_o129 | 0.821 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c229_m138_s183_o069 | 0.582 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c199_m127_s186_o169 | 1.228 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c183_m244_s133_o098 | 0.853 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c181_m222_s128_o097 | 0.685 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c104_m162_s113_o186 | 1.616 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c159_m198_s161_o206 | 0.834 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c246_m218_s202_o090 | 1.190 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c176_m102_s146_o082 | 1.192 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c131_m181_s105_o075 | 0.722 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c146_m212_s213_o079 | 1.423 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c173_m157_s190_o164 | 1.009 | warp | CLK->Q rising_edge cell_fall | grid 0.2823 ns 0.1712 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c236_m228_s118_o086 | 1.578 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c242_m142_s143_o192 | 1.059 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c138_m152_s195_o122 | 0.922 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c194_m194_s239_o133 | 0.671 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c190_m113_s215_o094 | 1.082 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.02447 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c198_m103_s165_o072 | 0.740 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c152_m228_s140_o158 | 0.997 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c155_m111_s250_o174 | 0.998 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c116_m117_s175_o155 | 1.323 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c127_m169_s132_o068 | 1.846 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003498 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c220_m123_s104_o103 | 0.769 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c113_m144_s124_o240 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.739e-16 to 5.953e-14 lies outside the base's reach 1.818e-16 to 4.117e-13 | no |
| sky130_fd_sc_hd__edfxtp_1__c135_m176_s242_o243 | 0.710 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c125_m133_s108_o229 | not predicted | warp | CLK->Q rising_edge fall_transition | grid: load 1.678e-16 to 5.746e-14 lies outside the base's reach 1.818e-16 to 4.117e-13 | no |
| sky130_fd_sc_hd__edfxtp_1__c213_m106_s173_o138 | 0.950 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.1712 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c108_m129_s155_o225 | 0.894 | warp | CLK->Q rising_edge rise_transition | grid 0.01 ns 0.003498 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c122_m172_s152_o144 | 0.908 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__edfxtp_1__c163_m119_s220_o125 | 1.615 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__edfxtp_1__c105_m203_s181_o110 | 1.198 | warp | CLK->Q rising_edge cell_fall | centres 0.8912 ns 0.001999 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 1.174 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 0.639 | energy | GATE->Q fall | 1.5 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 0.322 | warp | GATE->Q rising_edge cell_fall | centres 0.8912 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 0.736 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.633 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 1.148 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 2.085 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.648 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 0.952 | warp | D->Q combinational fall_transition | centres 0.1677 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 0.715 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 0.669 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 0.631 | energy | GATE->Q fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 0.748 | warp | D->Q combinational fall_transition | centres 0.03157 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 0.661 | warp | D->Q combinational cell_fall | centres 0.03157 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 0.986 | energy | GATE->Q fall | 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 1.083 | energy | GATE->Q fall | 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.580 | warp | D->Q combinational fall_transition | grid 0.01 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 0.974 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 0.849 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 0.714 | energy | GATE->Q fall | 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 0.871 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 0.760 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.496 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.727 | energy | GATE->Q rise | 1.5 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.711 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.02341 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 1.592 | energy | GATE->Q fall | 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 1.175 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 0.563 | warp | GATE->Q rising_edge cell_fall | centres 0.1677 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 1.034 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 2.141 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 0.540 | warp | GATE->Q rising_edge fall_transition | grid 0.05313 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 1.258 | energy | GATE->Q fall | 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.718 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 0.536 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 1.309 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.588 | warp | GATE->Q rising_edge rise_transition | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 0.970 | warp | D->Q combinational fall_transition | centres 0.03157 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | 2.346 | energy | GATE->Q fall | 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.808 | warp | D->Q combinational fall_transition | centres 0.8912 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 1.195 | warp | D->Q combinational fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 0.281 | energy | CLK->GCLK fall | 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 1.919 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 0.641 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 0.371 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 0.534 | warp | CLK->GCLK combinational cell_fall | centres 0.8912 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 0.949 | warp | CLK->GCLK combinational cell_rise | centres 0.8912 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 1.086 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 0.595 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 0.571 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 1.384 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 2.540 | warp | CLK->GCLK combinational rise_transition | centres 0.8912 ns 0.002349 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 1.894 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 0.390 | warp | CLK->GCLK combinational cell_fall | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 1.950 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 1.349 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 0.556 | warp | CLK->GCLK combinational cell_fall | centres 0.03157 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 1.335 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 0.629 | warp | CLK->GCLK combinational fall_transition | centres 0.1677 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 1.394 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 0.696 | energy | CLK->GCLK fall | 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 0.328 | warp | CLK->GCLK combinational fall_transition | centres 0.1677 ns 0.002349 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.614 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 0.419 | warp | CLK->GCLK combinational cell_rise | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 1.630 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.458 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 1.241 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 1.354 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 0.679 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.004197 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 0.623 | energy | CLK->GCLK fall | 1.5 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 0.826 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 1.352 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 0.302 | warp | CLK->GCLK combinational cell_fall | centres 0.8912 ns 0.01971 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 0.770 | warp | CLK->GCLK combinational fall_transition | grid 0.2823 ns 0.03523 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 0.550 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 0.495 | warp | CLK->GCLK combinational cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.549 | warp | CLK->GCLK combinational cell_fall | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 0.616 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 2.070 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 1.363 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 0.733 | warp | CLK->GCLK combinational rise_transition | grid 1.5 ns 0.0005 pF | yes |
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
| sky130_fd_sc_hd__sdfxtp_2__c242_m129_s101_o118 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c232_m167_s138_o200 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c235_m185_s148_o227 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c167_m120_s211_o087 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c158_m202_s180_o220 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c155_m206_s133_o154 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c155_m247_s128_o169 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c126_m113_s123_o108 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c125_m160_s236_o132 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c146_m217_s243_o166 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c170_m187_s152_o119 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c201_m136_s249_o082 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c115_m156_s118_o158 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c101_m126_s227_o095 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c137_m108_s173_o074 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c226_m192_s131_o143 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c113_m116_s213_o098 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c104_m105_s145_o212 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c189_m139_s165_o197 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c221_m209_s220_o140 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c148_m162_s196_o102 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c112_m225_s106_o105 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c247_m123_s135_o178 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c204_m153_s200_o092 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c107_m242_s161_o071 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c190_m110_s182_o078 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c185_m144_s114_o080 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c139_m238_s167_o065 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c177_m106_s116_o244 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c105_m148_s188_o128 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c132_m173_s112_o112 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c198_m221_s103_o238 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c210_m133_s194_o089 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c177_m230_s108_o211 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c213_m147_s206_o148 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c118_m125_s157_o126 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c165_m198_s144_o069 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__sdfxtp_2__c120_m101_s124_o072 | 0.0944 | sky130_fd_sc_hd__edfxtp_1 |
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

Each label's error against the distance: `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/leakage_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/energy_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 6 | 0.32 | 14.47 | 100.0 | 5.9 |
| delay_rise | 5% | 6 | 0.00 | 9.10 | 100.0 | 11.5 |
| delay_fall | 1 | 6 | 3.32 | 18.72 | 16.7 | 3.8 |
| delay_fall | 5% | 6 | 1.10 | 12.24 | 50.0 | 7.5 |
| leakage | 1 | 6 | 1.62 | 4.20 | 33.3 | 8.9 |
| leakage | 5% | 6 | 1.24 | 2.67 | 33.3 | 16.9 |
| energy | 1 | 6 | 0.00 | 21.60 | 100.0 | 2.9 |
| energy | 5% | 6 | 0.00 | 14.32 | 100.0 | 5.9 |
| gate_area | 1 | 6 | 0.00 | 44.67 | 100.0 | 2.9 |
| gate_area | 5% | 6 | 0.00 | 30.62 | 100.0 | 5.9 |
| all labels | 1 | 6 | 1.05 | 20.73 | 70.0 | 4.9 |
| all labels | 5% | 6 | 0.47 | 13.79 | 76.7 | 9.5 |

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
