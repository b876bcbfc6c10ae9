# Predicted held-out variants of the sizing split at tt_025C_1v80

Written by `reflop predict-report --split sizing --label full --signoff build/signoff/predicted_full/report.json --out reports/tt_025C_1v80/predicted.md` at commit da5dd79. The sizing model of the sweep labelled full was fitted at commit 421c9c1 and evaluated at da5dd79. `reflop predict --held-out` wrote every held-out variant it could at da5dd79, and signoff (`predicted_full`, verdict in its report: PASS) judged those within every bound of the evaluation, on their own netlists.

| Variant | Evaluation, worst share | Within every bound | Written | Signoff items passed | Signoff's worst delay or slew error |
|---|---|---|---|---|---|
| dfxtp_1__c160_m101_s110_o103 | 1.138 (warp CLK->Q rising_edge cell_fall) | no | yes | not judged |  |
| dfxtp_1__c180_m110_s101_o130 | 1.710 (warp CLK->Q rising_edge cell_fall) | no | yes | not judged |  |
| dfxtp_1__c110_m199_s130_o088 | 0.947 (warp CLK->Q rising_edge cell_fall) | yes | yes | 21 of 21 | 3.26% (slew/CLK-Q/fall) |
| dfrtp_4__c107_m100_s174_o115 | 6.572 (warp RESET_B->Q clear fall_transition) | no | yes | not judged |  |
| dfrtp_4__c231_m200_s137_o082 | 2.395 (warp CLK->Q rising_edge fall_transition) | no | yes | not judged |  |
| dfrtp_4__c145_m243_s207_o204 | 5.863 (warp RESET_B->Q clear fall_transition) | no | refused: dfrtp_4: master at 2.4272 lies outside the box the model was trained on, 1.0000 to 2.1906 | not judged |  |
| sdfxtp_2__c128_m242_s114_o068 | 1.623 (warp CLK->Q rising_edge cell_rise) | no | refused: sdfxtp_2: master at 2.4153 lies outside the box the model was trained on, 1.0000 to 2.2173 | not judged |  |
| sdfxtp_2__c156_m186_s195_o234 | 1.761 (warp CLK->Q rising_edge cell_fall) | no | refused: sdfxtp_2: output at 2.3394 lies outside the box the model was trained on, 0.8061 to 2.0970 | not judged |  |
| sdfxtp_2__c144_m102_s219_o154 | 1.217 (label delay_rise) | no | yes | not judged |  |
| edfxtp_1__c201_m150_s106_o128 | 1.894 (label delay_rise) | no | yes | not judged |  |
| edfxtp_1__c123_m129_s161_o220 | 1.437 (label delay_fall) | no | yes | not judged |  |
| edfxtp_1__c109_m105_s125_o118 | 1.282 (warp CLK->Q rising_edge cell_rise) | no | yes | not judged |  |
| dlxtp_1__c167_m164_o128 | 0.436 (warp GATE->Q rising_edge cell_rise) | yes | yes | 29 of 29 | 1.79% (slew/D-Q/fall/between) |
| dlxtp_1__c141_m218_o162 | 1.496 (warp GATE->Q rising_edge rise_transition) | no | yes | not judged |  |
| dlxtp_1__c177_m113_o068 | 2.534 (warp GATE->Q rising_edge rise_transition) | no | refused: dlxtp_1: output at 0.6818 lies outside the box the model was trained on, 0.7485 to 2.3152 | not judged |  |
| dlclkp_2__c175_m202_o185 | 1.373 (warp CLK->GCLK combinational cell_fall) | no | yes | not judged |  |
| dlclkp_2__c149_m183_o102 | 1.614 (warp CLK->GCLK combinational cell_rise) | no | yes | not judged |  |
| dlclkp_2__c185_m111_o234 | 3.863 (warp CLK->GCLK combinational fall_transition) | no | refused: dlclkp_2: output at 2.3358 lies outside the box the model was trained on, 1.0000 to 2.2399 | not judged |  |

2 of 18 held-out variants are within every bound, and signoff passed every item of 2 of them.
