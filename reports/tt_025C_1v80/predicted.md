# Predicted held-out variants of the sizing split at tt_025C_1v80

Written by `reflop predict-report --split sizing --label full --signoff build/signoff/predicted_full/report.json --out reports/tt_025C_1v80/predicted.md` at commit fb6e38a. The sizing model of the sweep labelled full was fitted at commit 7e8915a and evaluated at fb6e38a. `reflop predict --held-out` wrote every held-out variant it could at fb6e38a, and signoff (`predicted_full`, verdict in its report: PASS) judged those within every bound of the evaluation, on their own netlists.

| Variant | Evaluation, worst share | Within every bound | Written | Signoff items passed | Signoff's worst delay or slew error |
|---|---|---|---|---|---|
| dfxtp_1__c117_m184_s163_o153 | 0.645 (energy CLK->Q fall) | yes | yes | 20 of 20 | 2.90% (slew/CLK-Q/fall/between) |
| dfxtp_1__c151_m118_s204_o127 | 0.757 (energy CLK->Q rise) | yes | yes | 20 of 20 | 1.34% (slew/CLK-Q/fall) |
| dfxtp_1__c110_m199_s130_o088 | 0.367 (warp CLK->Q rising_edge cell_rise) | yes | yes | 21 of 21 | 1.97% (slew/CLK-Q/fall/between) |
| dfrtp_4__c231_m200_s137_o082 | 2.266 (warp RESET_B->Q clear fall_transition) | no | yes | not judged |  |
| dfrtp_4__c183_m158_s133_o140 | 1.385 (warp CLK->Q rising_edge rise_transition) | no | yes | not judged |  |
| dfrtp_4__c128_m219_s111_o189 | 6.301 (warp RESET_B->Q clear cell_fall) | no | yes | not judged |  |
| sdfxtp_2__c122_m111_s123_o114 | 0.558 (energy CLK->Q rise) | yes | yes | 25 of 25 | 1.81% (slew/CLK-Q/rise/between) |
| sdfxtp_2__c162_m222_s132_o171 | 0.804 (energy CLK->Q rise) | yes | yes | 25 of 25 | 2.61% (delay/CLK-Q/rise/between) |
| sdfxtp_2__c208_m166_s207_o108 | 0.853 (warp CLK->Q rising_edge cell_rise) | yes | yes | 25 of 25 | 3.53% (delay/CLK-Q/rise/between) |
| edfxtp_1__c134_m187_s173_o075 | 0.972 (warp CLK->Q rising_edge rise_transition) | yes | yes | 23 of 23 | 6.17% (slew/CLK-Q/rise/between) |
| edfxtp_1__c123_m129_s161_o220 | 0.610 (warp CLK->Q rising_edge cell_fall) | yes | yes | 23 of 23 | 2.62% (delay/CLK-Q/fall/between) |
| edfxtp_1__c222_m213_s211_o159 | 0.807 (warp CLK->Q rising_edge fall_transition) | yes | yes | 22 of 22 | 3.23% (slew/CLK-Q/fall/between) |
| dlxtp_1__c212_m142_o210 | 1.471 (warp D->Q combinational fall_transition) | no | yes | not judged |  |
| dlxtp_1__c112_m135_o082 | 0.961 (warp D->Q combinational fall_transition) | yes | yes | 29 of 29 | 4.47% (slew/D-Q/rise) |
| dlxtp_1__c128_m154_o097 | 0.654 (warp D->Q combinational cell_fall) | yes | yes | 29 of 29 | 2.09% (delay/D-Q/fall/between) |
| dlclkp_2__c118_m230_o224 | 1.888 (warp CLK->GCLK combinational rise_transition) | no | yes | not judged |  |
| dlclkp_2__c175_m202_o185 | 0.793 (warp CLK->GCLK combinational rise_transition) | yes | yes | 21 of 21 | 1.59% (slew/CLK-GCLK/rise/between) |
| dlclkp_2__c132_m156_o136 | 0.375 (warp CLK->GCLK combinational rise_transition) | yes | yes | 21 of 21 | 1.36% (slew/CLK-GCLK/fall) |

13 of 18 held-out variants are within every bound, and signoff passed every item of 13 of them.
