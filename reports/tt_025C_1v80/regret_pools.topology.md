# Score of the sweep regret on the topology model at tt_025C_1v80

This is a score of another sweep, never a gate, and it is not the evaluation of the topology split's held-out set. Written by `reflop evaluate --split topology --label full --sweep regret` at commit 25495d9. The model was fitted at commit da5dd79 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 65 training variants. Every variant of the sweep regret other than its unmodified cells, none of which is on that training list, was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound. A miss is listed in signoff/pending as `reflop:regret:VARIANT`.

31 of 120 variants of the sweep regret are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 31 of 120 | 9.092 | sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182, warp CLK->Q rising_edge fall_transition grid 0.2823 ns 0.0005 pF | 0.82 | 0.75 | 0.93 | 0.07 | 0.00 |
| 1 anchor | 62 of 120 | 2.551 | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094, warp GATE->Q rising_edge fall_transition grid 0.01 ns 0.1602 pF | 0.42 | 0.48 | 0.93 | 0.00 | 0.00 |
| 2 anchors | 96 of 120 | 2.102 | sky130_fd_sc_hd__dlclkp_2__c210_m119_o107, warp CLK->GCLK combinational cell_rise grid 1.5 ns 0.0005 pF | 0.29 | 0.57 | 0.93 | 0.00 | 0.00 |
| 4 anchors | 120 of 120 | 0.843 | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp GATE->Q rising_edge fall_transition centres 0.8912 ns 0.01342 pF | 0.17 | 0.44 | 0.93 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 0.82 | 4.47 |
| delay_fall | 0.75 | 5.62 |
| leakage | 0.93 | 3.74 |
| energy | 0.07 | 0.33 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_rise.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_fall.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/leakage.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/energy.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | 9.092 | sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | CLK->Q rising_edge fall_transition |
| pin capacitance (5% or 0.05 fF) | 0.095 | sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | CLK fall |
| leakage per state (5% or 20 pW) | 0.117 | sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | !CLK&!D&!Q |
| energy per pin and arc (5% or 2 fJ) | 0.732 | sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | GATE->Q rise |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 1.123 | sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | delay_fall |

## Variants of the sweep regret

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 1.071 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 0.512 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 1.448 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 1.216 | warp | CLK->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 1.339 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 1.692 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 3.000 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 1.269 | warp | CLK->Q rising_edge fall_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 0.478 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 1.197 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 2.848 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 1.920 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 9.092 | warp | CLK->Q rising_edge fall_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 1.134 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 2.006 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 0.804 | warp | CLK->Q rising_edge cell_rise | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 0.742 | warp | CLK->Q rising_edge cell_rise | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 2.322 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 2.410 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.547 | warp | CLK->Q rising_edge rise_transition | grid 0.05313 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 2.425 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 1.606 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 5.072 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 2.248 | warp | CLK->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 1.129 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 0.970 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 1.170 | warp | CLK->Q rising_edge cell_fall | centres 0.1677 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 1.109 | warp | CLK->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.659 | warp | CLK->Q rising_edge fall_transition | grid 0.2823 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 2.845 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 8.367 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 7.476 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 2.160 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 1.135 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 1.235 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 1.111 | warp | CLK->Q rising_edge fall_transition | centres 0.1677 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 1.081 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 2.632 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 6.681 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 1.798 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 2.547 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 1.294 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 1.674 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 1.964 | warp | GATE->Q rising_edge cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.805 | warp | GATE->Q rising_edge fall_transition | centres 0.1677 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 2.594 | warp | GATE->Q rising_edge cell_fall | centres 0.03157 ns 0.001961 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 3.115 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.692 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 1.364 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 1.155 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 1.193 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 0.789 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 0.546 | warp | GATE->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 1.318 | warp | GATE->Q rising_edge cell_rise | grid 0.01 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 0.842 | warp | GATE->Q rising_edge fall_transition | centres 0.03157 ns 0.01342 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 0.652 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.869 | warp | GATE->Q rising_edge rise_transition | grid 0.2823 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 1.276 | warp | GATE->Q rising_edge cell_fall | grid 0.01 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 1.109 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 0.927 | warp | GATE->Q rising_edge cell_rise | grid 0.05313 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 0.715 | warp | GATE->Q rising_edge rise_transition | centres 0.8912 ns 0.001961 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 1.422 | warp | GATE->Q rising_edge rise_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.860 | warp | GATE->Q rising_edge cell_rise | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.740 | warp | GATE->Q rising_edge cell_rise | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.825 | warp | GATE->Q rising_edge cell_rise | grid 0.01 ns 0.003422 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 1.698 | warp | GATE->Q rising_edge rise_transition | grid 1.5 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 1.129 | warp | GATE->Q rising_edge rise_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 1.229 | warp | GATE->Q rising_edge fall_transition | grid 0.01 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 2.454 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.003422 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 2.214 | warp | GATE->Q rising_edge cell_fall | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 1.304 | warp | GATE->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 3.047 | warp | GATE->Q rising_edge fall_transition | centres 0.1677 ns 0.01342 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.673 | warp | GATE->Q rising_edge fall_transition | centres 0.03157 ns 0.09182 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 1.665 | warp | GATE->Q rising_edge rise_transition | reference 0.05313 ns 0.005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 1.186 | warp | GATE->Q rising_edge cell_fall | grid 1.5 ns 0.02341 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.456 | warp | GATE->Q rising_edge rise_transition | grid 0.2823 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 1.841 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.1602 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | 7.221 | warp | GATE->Q rising_edge fall_transition | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.721 | warp | GATE->Q rising_edge rise_transition | grid 0.05313 ns 0.1602 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 1.147 | warp | GATE->Q rising_edge cell_rise | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 1.275 | warp | CLK->GCLK combinational fall_transition | grid 0.05313 ns 0.03523 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 5.199 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 1.015 | warp | CLK->GCLK combinational rise_transition | centres 0.03157 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 1.496 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 2.385 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 1.820 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 2.607 | warp | CLK->GCLK combinational cell_rise | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 1.144 | warp | CLK->GCLK combinational rise_transition | grid 0.01 ns 0.2957 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 0.868 | warp | CLK->GCLK combinational rise_transition | grid 0.01 ns 0.2957 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 5.296 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 4.778 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 3.129 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 0.544 | warp | CLK->GCLK combinational cell_rise | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 1.781 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 2.306 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 2.542 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 2.395 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 1.002 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 8.153 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 2.113 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 1.134 | warp | CLK->GCLK combinational fall_transition | centres 0.03157 ns 0.01971 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.761 | warp | CLK->GCLK combinational rise_transition | grid 0.01 ns 0.2957 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 1.931 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 0.980 | warp | CLK->GCLK combinational rise_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.907 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 1.465 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 3.141 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 0.629 | warp | CLK->GCLK combinational fall_transition | grid 0.2823 ns 0.2957 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 2.319 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 1.587 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 8.162 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 0.986 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 3.423 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 1.578 | warp | CLK->GCLK combinational rise_transition | grid 0.01 ns 0.2957 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 3.056 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.780 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 1.109 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 3.120 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 0.868 | warp | CLK->GCLK combinational rise_transition | reference 0.05313 ns 0.005 pF | yes |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 2.950 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |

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

Each label's error against the distance: `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/leakage_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/energy_distance.png`, `build/reports/tt_025C_1v80/scores/regret/topology.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 3 | 0.41 | 12.11 | 100.0 | 6.7 |
| delay_rise | 5% | 3 | 0.00 | 7.55 | 100.0 | 13.0 |
| delay_fall | 1 | 3 | 0.12 | 14.86 | 100.0 | 5.0 |
| delay_fall | 5% | 3 | 0.00 | 9.78 | 100.0 | 9.8 |
| leakage | 1 | 3 | 0.50 | 4.43 | 66.7 | 6.7 |
| leakage | 5% | 3 | 0.50 | 2.86 | 66.7 | 12.9 |
| energy | 1 | 3 | 0.00 | 25.37 | 100.0 | 3.3 |
| energy | 5% | 3 | 0.00 | 16.58 | 100.0 | 6.6 |
| gate_area | 1 | 3 | 0.00 | 46.52 | 100.0 | 2.5 |
| gate_area | 5% | 3 | 0.00 | 31.96 | 100.0 | 5.0 |
| all labels | 1 | 3 | 0.21 | 20.66 | 93.3 | 4.8 |
| all labels | 5% | 3 | 0.10 | 13.75 | 93.3 | 9.5 |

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
