# Score of the sweep regret on the function model at tt_025C_1v80

This is a score of another sweep, never a gate, and it is not the evaluation of the function split's held-out set. Written by `reflop evaluate --split function --label full --sweep regret` at commit 25495d9. The model was fitted at commit da5dd79 with scikit-learn 1.9.1 on the sweep in `build/sweep/tt_025C_1v80.full.json` (made at 69908f9), from 51 training variants. Every variant of the sweep regret other than its unmodified cells, none of which is on that training list, was predicted from the stored model and compared with its own direct runs: each table on its 4 x 4 training grid, the nine cell centres and the reference point, its pin capacitances, leakage states and energy points, and its labels. A share is the error over the bound. A miss is listed in signoff/pending as `reflop:regret:VARIANT`.

14 of 120 variants of the sweep regret are within every bound.

## Anchored modes

Every mode predicts the same variants. With anchors, each table is pulled in by the variant's own direct points at those places of its training grid (the worst of the side states the sweep ran there), the pin capacitances are the measured ones, each energy table is scaled by its measured ratio at the reference point, and leakage stays the model's. No simulation is run for this table.

| Mode | Within every bound | Worst share | Where | MAPE delay_rise (%) | MAPE delay_fall (%) | MAPE leakage (%) | MAPE energy (%) | MAPE gate_area (%) |
|---|---|---|---|---|---|---|---|---|
| zero-shot | 14 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 17.34 | 12.13 | 3.55 | 5.16 | 0.00 |
| 1 anchor | 28 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 2.85 | 0.63 | 3.55 | 0.00 | 0.00 |
| 2 anchors | 33 of 120 | not predicted | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094, warp D->Q combinational cell_rise no training cell has the role warp data_to_output cell_rise | 4.01 | 0.85 | 3.55 | 0.00 | 0.00 |
| 4 anchors | 120 of 120 | 0.843 | sky130_fd_sc_hd__dlxtp_1__c112_m105_o245, warp GATE->Q rising_edge fall_transition centres 0.8912 ns 0.01342 pF | 0.17 | 0.44 | 3.55 | 0.00 | 0.00 |

## Labels

| Label | MAPE (%) | Worst (%) |
|---|---|---|
| delay_rise | 17.34 | 68.91 |
| delay_fall | 12.13 | 61.84 |
| leakage | 3.55 | 8.31 |
| energy | 5.16 | 17.97 |
| gate_area (computed from the netlist) | 0.00 | 0.00 |

Histograms of each label's errors: `build/reports/tt_025C_1v80/scores/regret/function.full/delay_rise.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/delay_fall.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/leakage.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/energy.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/gate_area.png`

## Worst share of the bound by kind

| Kind | Worst share | Variant | Item |
|---|---|---|---|
| tables (5% or 2 ps) | not predicted | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | D->Q combinational cell_rise |
| pin capacitance (5% or 0.05 fF) | 5.426 | sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | GATE rise |
| leakage per state (5% or 20 pW) | 0.324 | sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | !CLK&GATE&!GCLK |
| energy per pin and arc (5% or 2 fJ) | not predicted | sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | D->Q rise |
| labels (5% or 2 ps, 20 pW, 2 fJ) | 13.781 | sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | delay_rise |

## Variants of the sweep regret

| Variant | Worst share | Kind | Item | Point | Within |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1__c227_m242_s136_o082 | 1.084 | warp | CLK->Q rising_edge rise_transition | centres 0.1677 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c200_m227_s237_o086 | 1.222 | warp | CLK->Q rising_edge rise_transition | centres 0.8912 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c196_m149_s165_o067 | 2.297 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c158_m112_s142_o085 | 0.913 | warp | CLK->Q rising_edge cell_fall | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c186_m142_s178_o188 | 2.956 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c242_m103_s149_o149 | 1.413 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c131_m116_s231_o102 | 1.496 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c138_m139_s125_o125 | 0.617 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c150_m229_s156_o223 | 0.798 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c178_m131_s204_o145 | 0.704 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c168_m194_s243_o106 | 2.576 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m216_s212_o172 | 1.647 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c152_m196_s107_o182 | 8.076 | warp | CLK->Q rising_edge fall_transition | grid 0.2823 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c144_m181_s174_o074 | 0.856 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c117_m169_s191_o158 | 2.028 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c163_m135_s221_o122 | 0.939 | warp | CLK->Q rising_edge cell_fall | centres 0.1677 ns 0.001967 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c234_m187_s213_o132 | 1.207 | warp | CLK->Q rising_edge cell_rise | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c101_m202_s162_o113 | 1.934 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c187_m209_s132_o092 | 1.871 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c106_m107_s139_o128 | 0.721 | label | delay_fall |  | yes |
| sky130_fd_sc_hd__dfxtp_1__c250_m174_s201_o089 | 2.521 | warp | CLK->Q rising_edge cell_fall | grid 1.5 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c108_m133_s128_o067 | 2.083 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c229_m119_s152_o243 | 4.708 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c123_m125_s194_o226 | 0.659 | warp | CLK->Q rising_edge rise_transition | grid 1.5 ns 0.003435 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c134_m128_s112_o076 | 1.305 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.003435 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c192_m102_s104_o096 | 0.816 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.02359 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c176_m238_s228_o162 | 1.106 | warp | CLK->Q rising_edge cell_fall | centres 0.1677 ns 0.001967 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c117_m122_s170_o108 | 0.950 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c112_m108_s115_o099 | 0.700 | warp | CLK->Q rising_edge fall_transition | grid 1.5 ns 0.02359 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c104_m206_s187_o115 | 2.417 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c148_m113_s114_o202 | 9.045 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c157_m248_s118_o218 | 8.439 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c221_m219_s122_o172 | 0.665 | warp | CLK->Q rising_edge cell_fall | grid 0.01 ns 0.0005 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c128_m162_s131_o078 | 0.826 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.1621 pF | yes |
| sky130_fd_sc_hd__dfxtp_1__c206_m153_s183_o154 | 1.460 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.09283 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c136_m172_s106_o070 | 1.253 | warp | CLK->Q rising_edge fall_transition | grid 0.01 ns 0.02359 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c110_m160_s147_o235 | 2.922 | warp | CLK->Q rising_edge fall_transition | centres 0.8912 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c211_m155_s249_o197 | 3.279 | warp | CLK->Q rising_edge fall_transition | centres 0.03157 ns 0.01351 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c171_m185_s100_o208 | 6.123 | warp | CLK->Q rising_edge fall_transition | grid 0.05313 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dfxtp_1__c217_m145_s168_o136 | 0.670 | warp | CLK->Q rising_edge fall_transition | centres 0.1677 ns 0.09283 pF | yes |
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | not predicted | warp | D->Q combinational cell_rise | no training cell has the role warp data_to_output cell_rise | no |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 8.494 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 25.468 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 14.077 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 7.705 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 15.775 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 8.894 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 11.260 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 10.813 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 10.672 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 6.021e-16 to 3.561e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 24.574 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 9.047 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 18.931 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 23.237 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 9.274 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 9.526 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 10.166 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 19.326 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 18.380 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 12.829 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 12.012 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 18.960 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 23.635 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 24.243 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 23.394 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 18.074 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 12.872 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 13.052 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 10.825 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 9.707 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 16.279 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 22.741 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 10.152 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 9.441 | warp | CLK->GCLK combinational cell_fall | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 5.822e-16 to 3.443e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 13.704 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 6.068e-16 to 3.589e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 21.152 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 16.849 | warp | CLK->GCLK combinational cell_rise | grid 0.01 ns 0.0005 pF | no |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | not predicted | warp | CLK->GCLK combinational cell_rise | grid: load 6.038e-16 to 3.571e-13 lies outside the base's index 1.818e-16 to 3.253e-13 | no |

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
| sky130_fd_sc_hd__dlxtp_1__c212_m235_o094 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c125_m173_o192 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c104_m107_o092 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c100_m195_o085 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c144_m163_o099 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c235_m139_o204 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c140_m101_o219 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c186_m166_o178 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c176_m244_o089 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c198_m160_o138 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c164_m227_o152 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c192_m152_o115 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c146_m186_o179 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c126_m232_o110 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c117_m110_o158 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c119_m112_o165 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c162_m217_o141 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c242_m248_o126 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c133_m176_o081 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c184_m104_o135 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c172_m133_o069 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c107_m222_o078 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c169_m210_o101 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c151_m122_o168 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c130_m194_o112 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c226_m117_o121 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c181_m185_o215 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c199_m142_o187 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c232_m130_o198 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c245_m126_o074 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c109_m119_o067 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c121_m137_o228 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c135_m156_o150 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c156_m125_o065 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c217_m208_o076 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c113_m149_o127 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c206_m200_o082 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c112_m105_o245 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c152_m145_o105 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlxtp_1__c220_m178_o234 | 0.1442 | sky130_fd_sc_hd__edfxtp_1 |
| sky130_fd_sc_hd__dlclkp_2__c207_m138_o187 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c127_m109_o215 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c158_m161_o229 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c168_m247_o142 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c170_m124_o211 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c192_m195_o236 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c241_m165_o131 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c150_m233_o177 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c175_m219_o177 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c210_m119_o107 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c131_m105_o199 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c232_m111_o138 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c117_m194_o120 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c110_m153_o193 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c202_m169_o116 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c160_m235_o123 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c224_m206_o119 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c145_m126_o202 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c118_m200_o245 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c221_m101_o219 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c165_m166_o185 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c125_m138_o132 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c101_m177_o111 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c123_m103_o161 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c112_m113_o127 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c152_m116_o169 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c215_m242_o146 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c138_m225_o205 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c245_m123_o171 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c195_m129_o156 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c133_m186_o241 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c108_m144_o115 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c236_m187_o226 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c178_m213_o151 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c185_m151_o107 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c144_m178_o136 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c107_m135_o102 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c104_m209_o150 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c137_m157_o163 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |
| sky130_fd_sc_hd__dlclkp_2__c186_m144_o104 | 0.1479 | sky130_fd_sc_hd__sdfxtp_2 |

Each label's error against the distance: `build/reports/tt_025C_1v80/scores/regret/function.full/delay_rise_distance.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/delay_fall_distance.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/leakage_distance.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/energy_distance.png`, `build/reports/tt_025C_1v80/scores/regret/function.full/gate_area_distance.png`

## Selection regret

Each cell's variants form one pool, as one function does in the CellBench paper. For each label and budget k we take the k variants of least predicted value and choose the one of least direct value among them. Its regret is its direct value over the pool's least, less one, in percent. The random reference is the exact expectation of the same pick over every subset of k variants, not a draw. A pick within 1% of the pool's least is near-optimal. Equal predictions are ranked by variant name, so the pick is the same on every run, and two variants that tie for the least both give 0. A share budget is rounded up to a whole variant and takes at least one. This is reported and never gated.

| Label | Budget | Pools | Model regret (%) | Random regret (%) | Model near-optimal (%) | Random near-optimal (%) |
|---|---|---|---|---|---|---|
| delay_rise | 1 | 3 | 10.29 | 12.11 | 33.3 | 6.7 |
| delay_rise | 5% | 3 | 0.65 | 7.55 | 66.7 | 13.0 |
| delay_fall | 1 | 3 | 7.62 | 14.86 | 33.3 | 5.0 |
| delay_fall | 5% | 3 | 7.50 | 9.78 | 33.3 | 9.8 |
| leakage | 1 | 3 | 0.56 | 4.43 | 66.7 | 6.7 |
| leakage | 5% | 3 | 0.50 | 2.86 | 66.7 | 12.9 |
| energy | 1 | 3 | 0.00 | 25.37 | 100.0 | 3.3 |
| energy | 5% | 3 | 0.00 | 16.58 | 100.0 | 6.6 |
| gate_area | 1 | 3 | 0.00 | 46.52 | 100.0 | 2.5 |
| gate_area | 5% | 3 | 0.00 | 31.96 | 100.0 | 5.0 |
| all labels | 1 | 3 | 3.70 | 20.66 | 66.7 | 4.8 |
| all labels | 5% | 3 | 1.73 | 13.75 | 73.3 | 9.5 |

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
