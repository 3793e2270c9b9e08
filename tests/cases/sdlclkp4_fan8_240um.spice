* sdlclkp4_fan8_240um: sky130_fd_sc_hd__sdlclkp_4 driving 8 sink(s) over 264.1 um of route
* trunk met2 240.080 um long, 0.140 um wide, labelled every 5 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
* nom: the route adds 21.9788 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 133.1  a_109_47# 8.293  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 34.59  a_7295_1141# 47.42  a_7377_1141# 137.5  a_7377_1501# 17.51  a_7461_1141# 20.36  a_7554_1299# 6.39
*     a_7649_1135# 5.156  a_7734_1135# 8.523  a_7829_1135# 1.032  a_7860_1513# 0.3528  a_7902_1109# 6.045  a_8159_1135# 7.864
*     a_8243_1135# 0.7987  a_8285_1513# 0.2346  a_8327_1109# 12.25  a_8652_1135# 3.696  a_8758_1135# 6.098  a_8937_1135# 3.421
*     a_13367_47# 41.14  a_13449_47# 15.8  a_13449_363# 141.3  a_13533_47# 18.92  a_13671_260# 12.86  a_13788_47# 4.605
*     a_13883_47# 7.884  a_13979_47# 0.5812  a_13991_413# 3.837  a_14101_289# 7.09  a_14145_47# 0.2859  a_14187_21# 4.773
*     a_14448_47# 8.005  a_14557_47# 0.1148  a_14610_413# 0.1525  a_14623_21# 7.131  a_14802_47# 0.2348  a_15101_47# 3.027
*     a_19347_1501# 46.78  a_19429_1501# 18.92  a_19430_1141# 146.3  a_19513_1501# 15.6  a_19619_1501# 13.6  a_19660_1301# 7.293
*     a_19787_1135# 1.585  a_19806_1501# 0.1142  a_19834_1295# 3.07  a_19879_1135# 7.446  a_19963_1135# 0.8289  a_19980_1501# 0.1105
*     a_20026_1109# 3.82  a_20259_1135# 6.819  a_20352_1135# 0.714  a_20356_1513# 0.2114  a_20418_1109# 4.901  a_20675_1135# 6.749
*     a_20759_1135# 0.7253  a_20804_1513# 0.3645  a_20846_1109# 9.647  a_21178_1135# 3.294  a_25327_47# 59.39  a_25409_47# 12.57
*     a_25409_363# 114.7  a_25493_47# 13.13  a_25598_175# 2.939  a_25599_47# 8.865  a_25765_47# 0.4267  a_25765_369# 2.078
*     a_25860_47# 8.102  a_25944_413# 0.6495  a_25959_47# 0.1614  a_26013_21# 9.578  a_26320_47# 3.916  a_31307_1141# 41.14
*     a_31389_1141# 141.3  a_31389_1501# 15.8  a_31473_1141# 18.92  a_31611_1306# 12.86  a_31728_1501# 4.605  a_31823_1513# 7.884
*     a_31919_1513# 0.5812  a_31931_1135# 3.837  a_32041_1109# 7.09  a_32085_1501# 0.2859  a_32127_1413# 4.773  a_32388_1513# 8.005
*     a_32497_1513# 0.1148  a_32550_1135# 0.1525  a_32563_1439# 7.131  a_32742_1501# 0.2348  a_33041_1135# 3.027  a_37287_47# 47.42
*     a_37369_47# 17.51  a_37369_363# 137.5  a_37453_47# 20.36  a_37546_267# 6.39  a_37641_47# 5.156  a_37726_413# 8.523
*     a_37821_413# 1.032  a_37852_47# 0.3528  a_37894_159# 6.045  a_38151_413# 7.864  a_38235_413# 0.7987  a_38277_47# 0.2346
*     a_38319_315# 12.25  a_38644_297# 3.696  a_38750_369# 6.098  a_38929_47# 3.421  a_43359_1501# 46.78  a_43441_1501# 18.92
*     a_43442_1141# 146.3  a_43525_1501# 15.6  a_43631_1501# 13.6  a_43672_1301# 7.293  a_43799_1135# 1.585  a_43818_1501# 0.1142
*     a_43846_1295# 3.07  a_43891_1135# 7.446  a_43975_1135# 0.8289  a_43992_1501# 0.1105  a_44038_1109# 3.82  a_44271_1135# 6.819
*     a_44364_1135# 0.714  a_44368_1513# 0.2114  a_44430_1109# 4.901  a_44687_1135# 6.749  a_44771_1135# 0.7253  a_44816_1513# 0.3645
*     a_44858_1109# 9.647  a_45190_1135# 3.294  a_49339_47# 33.04  a_49421_47# 8.572  a_49421_363# 76.16  a_49505_47# 9.963
*     a_49643_260# 8.528  a_49760_47# 1.969  a_49855_47# 2.049  a_49963_413# 1.085  a_50073_289# 1.94  a_50159_21# 0.5833
*     a_50420_47# 0.8805  a_50582_413# 0.02628  a_50595_21# 0.3475  w_7230_1050# 25.42  w_13302_261# 44.29  w_19282_1050# 30.14
*     w_25262_261# 29.75  w_31242_1050# 44.29  w_37222_261# 25.42  w_43294_1050# 30.14  w_49274_261# 29.63  w_n38_261# 30.68
* max: the route adds 26.8170 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 197.9  a_109_47# 7.456  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 48.84  a_7295_1141# 58.4  a_7377_1141# 181.1  a_7377_1501# 15.53  a_7461_1141# 20.23  a_7554_1299# 6.985
*     a_7649_1135# 5.317  a_7734_1135# 8.749  a_7829_1135# 1.246  a_7860_1513# 0.3703  a_7902_1109# 6.154  a_8159_1135# 7.905
*     a_8243_1135# 0.9659  a_8285_1513# 0.2458  a_8327_1109# 12.49  a_8652_1135# 3.654  a_8758_1135# 6.145  a_8937_1135# 3.416
*     a_13367_47# 54.49  a_13449_47# 13.61  a_13449_363# 184.5  a_13533_47# 17.95  a_13671_260# 13.8  a_13788_47# 4.698
*     a_13883_47# 7.979  a_13979_47# 0.6106  a_13991_413# 4.182  a_14101_289# 7.202  a_14145_47# 0.3004  a_14187_21# 4.569
*     a_14448_47# 8.117  a_14557_47# 0.1213  a_14610_413# 0.1827  a_14623_21# 7.247  a_14802_47# 0.2473  a_15101_47# 3.12
*     a_19347_1501# 57.23  a_19429_1501# 16.7  a_19430_1141# 188  a_19513_1501# 16.71  a_19619_1501# 14.2  a_19660_1301# 7.937
*     a_19787_1135# 1.948  a_19806_1501# 0.1195  a_19834_1295# 3.2  a_19879_1135# 7.616  a_19963_1135# 0.9862  a_19980_1501# 0.1163
*     a_20026_1109# 3.726  a_20259_1135# 6.998  a_20352_1135# 0.8596  a_20356_1513# 0.2214  a_20418_1109# 5.042  a_20675_1135# 6.879
*     a_20759_1135# 0.893  a_20804_1513# 0.3828  a_20846_1109# 10.15  a_21178_1135# 3.316  a_25327_47# 72.96  a_25409_47# 10.89
*     a_25409_363# 163.2  a_25493_47# 13.05  a_25598_175# 3.38  a_25599_47# 9.572  a_25765_47# 0.4482  a_25765_369# 2.545
*     a_25860_47# 8.36  a_25944_413# 0.7775  a_25959_47# 0.1688  a_26013_21# 9.859  a_26320_47# 3.972  a_31307_1141# 54.49
*     a_31389_1141# 184.5  a_31389_1501# 13.61  a_31473_1141# 17.95  a_31611_1306# 13.8  a_31728_1501# 4.698  a_31823_1513# 7.979
*     a_31919_1513# 0.6106  a_31931_1135# 4.182  a_32041_1109# 7.202  a_32085_1501# 0.3004  a_32127_1413# 4.569  a_32388_1513# 8.117
*     a_32497_1513# 0.1213  a_32550_1135# 0.1827  a_32563_1439# 7.247  a_32742_1501# 0.2473  a_33041_1135# 3.12  a_37287_47# 58.4
*     a_37369_47# 15.53  a_37369_363# 181.1  a_37453_47# 20.23  a_37546_267# 6.985  a_37641_47# 5.317  a_37726_413# 8.749
*     a_37821_413# 1.246  a_37852_47# 0.3703  a_37894_159# 6.154  a_38151_413# 7.905  a_38235_413# 0.9659  a_38277_47# 0.2458
*     a_38319_315# 12.49  a_38644_297# 3.654  a_38750_369# 6.145  a_38929_47# 3.416  a_43359_1501# 57.23  a_43441_1501# 16.7
*     a_43442_1141# 188  a_43525_1501# 16.71  a_43631_1501# 14.2  a_43672_1301# 7.937  a_43799_1135# 1.948  a_43818_1501# 0.1195
*     a_43846_1295# 3.2  a_43891_1135# 7.616  a_43975_1135# 0.9862  a_43992_1501# 0.1163  a_44038_1109# 3.726  a_44271_1135# 6.998
*     a_44364_1135# 0.8596  a_44368_1513# 0.2214  a_44430_1109# 5.042  a_44687_1135# 6.879  a_44771_1135# 0.893  a_44816_1513# 0.3828
*     a_44858_1109# 10.15  a_45190_1135# 3.316  a_49339_47# 46.59  a_49421_47# 7.79  a_49421_363# 132  a_49505_47# 9.718
*     a_49643_260# 9.347  a_49760_47# 1.979  a_49855_47# 1.919  a_49963_413# 1.07  a_50073_289# 1.75  a_50159_21# 0.5323
*     a_50420_47# 0.7643  a_50582_413# 0.02536  a_50595_21# 0.3056  w_7230_1050# 34.47  w_13302_261# 58.64  w_19282_1050# 40.18
*     w_25262_261# 41.04  w_31242_1050# 58.64  w_37222_261# 34.47  w_43294_1050# 40.18  w_49274_261# 40.02  w_n38_261# 41.85
* min: the route adds 19.0467 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 105  a_109_47# 7.613  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 25.38  a_7295_1141# 38.52  a_7377_1141# 122.2  a_7377_1501# 17.76  a_7461_1141# 19.39  a_7554_1299# 5.566
*     a_7649_1135# 4.719  a_7734_1135# 7.9  a_7829_1135# 0.8472  a_7860_1513# 0.3237  a_7902_1109# 5.659  a_8159_1135# 7.454
*     a_8243_1135# 0.6623  a_8285_1513# 0.2156  a_8327_1109# 11.39  a_8652_1135# 3.543  a_8758_1135# 5.736  a_8937_1135# 3.224
*     a_13367_47# 32.13  a_13449_47# 16.14  a_13449_363# 126.3  a_13533_47# 18.74  a_13671_260# 11.32  a_13788_47# 4.28
*     a_13883_47# 7.366  a_13979_47# 0.5326  a_13991_413# 3.417  a_14101_289# 6.668  a_14145_47# 0.262  a_14187_21# 4.779
*     a_14448_47# 7.478  a_14557_47# 0.1046  a_14610_413# 0.1271  a_14623_21# 6.681  a_14802_47# 0.2147  a_15101_47# 2.812
*     a_19347_1501# 38.38  a_19429_1501# 19.35  a_19430_1141# 132  a_19513_1501# 14.17  a_19619_1501# 12.3  a_19660_1301# 6.415
*     a_19787_1135# 1.28  a_19806_1501# 0.105  a_19834_1295# 2.765  a_19879_1135# 6.959  a_19963_1135# 0.6894  a_19980_1501# 0.101
*     a_20026_1109# 3.703  a_20259_1135# 6.344  a_20352_1135# 0.5939  a_20356_1513# 0.1944  a_20418_1109# 4.551  a_20675_1135# 6.314
*     a_20759_1135# 0.5932  a_20804_1513# 0.3343  a_20846_1109# 8.692  a_21178_1135# 3.095  a_25327_47# 53.76  a_25409_47# 12.49
*     a_25409_363# 97.25  a_25493_47# 12.56  a_25598_175# 2.461  a_25599_47# 7.78  a_25765_47# 0.3911  a_25765_369# 1.683
*     a_25860_47# 7.456  a_25944_413# 0.5379  a_25959_47# 0.1486  a_26013_21# 8.813  a_26320_47# 3.686  a_31307_1141# 32.13
*     a_31389_1141# 126.3  a_31389_1501# 16.14  a_31473_1141# 18.74  a_31611_1306# 11.32  a_31728_1501# 4.28  a_31823_1513# 7.366
*     a_31919_1513# 0.5326  a_31931_1135# 3.417  a_32041_1109# 6.668  a_32085_1501# 0.262  a_32127_1413# 4.779  a_32388_1513# 7.478
*     a_32497_1513# 0.1046  a_32550_1135# 0.1271  a_32563_1439# 6.681  a_32742_1501# 0.2147  a_33041_1135# 2.812  a_37287_47# 38.52
*     a_37369_47# 17.76  a_37369_363# 122.2  a_37453_47# 19.39  a_37546_267# 5.566  a_37641_47# 4.719  a_37726_413# 7.9
*     a_37821_413# 0.8472  a_37852_47# 0.3237  a_37894_159# 5.659  a_38151_413# 7.454  a_38235_413# 0.6623  a_38277_47# 0.2156
*     a_38319_315# 11.39  a_38644_297# 3.543  a_38750_369# 5.736  a_38929_47# 3.224  a_43359_1501# 38.38  a_43441_1501# 19.35
*     a_43442_1141# 132  a_43525_1501# 14.17  a_43631_1501# 12.3  a_43672_1301# 6.415  a_43799_1135# 1.28  a_43818_1501# 0.105
*     a_43846_1295# 2.765  a_43891_1135# 6.959  a_43975_1135# 0.6894  a_43992_1501# 0.101  a_44038_1109# 3.703  a_44271_1135# 6.344
*     a_44364_1135# 0.5939  a_44368_1513# 0.1944  a_44430_1109# 4.551  a_44687_1135# 6.314  a_44771_1135# 0.5932  a_44816_1513# 0.3343
*     a_44858_1109# 8.692  a_45190_1135# 3.095  a_49339_47# 24.18  a_49421_47# 7.735  a_49421_363# 55.79  a_49505_47# 9.521
*     a_49643_260# 7.352  a_49760_47# 1.841  a_49855_47# 2.056  a_49963_413# 1.058  a_50073_289# 2.017  a_50159_21# 0.5902
*     a_50420_47# 0.9627  a_50582_413# 0.02627  a_50595_21# 0.377  w_7230_1050# 19.72  w_13302_261# 34.98  w_19282_1050# 23.61
*     w_25262_261# 22.86  w_31242_1050# 34.98  w_37222_261# 19.72  w_43294_1050# 23.61  w_49274_261# 23.32  w_n38_261# 23.73
.subckt sdlclkp4_fan8_240um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 10.8091
R2 n1 s1_CLK 6.95192
R3 n1 trunk_5 4.33482
R4 n1 trunk_6 4.59375
R5 n2 s2_CLK 6.64835
R6 n2 trunk_10 4.66071
R7 n2 trunk_11 4.26786
R8 n3 s3_CLK 6.95192
R9 n3 trunk_15 4.56696
R10 n3 trunk_16 4.36161
R11 n4 s4_GATE 6.64835
R12 n4 trunk_20 4.48214
R13 n4 trunk_21 4.44643
R14 n5 s5_CLK 6.64835
R15 n5 trunk_25 4.39286
R16 n5 trunk_26 4.53571
R17 n6 s6_CLK 6.95192
R18 n6 trunk_30 4.29911
R19 n6 trunk_31 4.62946
R20 n7 s7_CLK 6.95192
R21 n7 trunk_35 4.62054
R22 n7 trunk_36 4.30804
R23 s8_CLK trunk_40 11.1841
R24 trunk_1 trunk_2 4.46429
R25 trunk_2 trunk_3 4.46429
R26 trunk_3 trunk_4 4.46429
R27 trunk_4 trunk_5 4.46429
R28 trunk_6 trunk_7 4.46429
R29 trunk_7 trunk_8 4.46429
R30 trunk_8 trunk_9 4.46429
R31 trunk_9 trunk_10 4.46429
R32 trunk_11 trunk_12 4.46429
R33 trunk_12 trunk_13 4.46429
R34 trunk_13 trunk_14 4.46429
R35 trunk_14 trunk_15 4.46429
R36 trunk_16 trunk_17 4.46429
R37 trunk_17 trunk_18 4.46429
R38 trunk_18 trunk_19 4.46429
R39 trunk_19 trunk_20 4.46429
R40 trunk_21 trunk_22 4.46429
R41 trunk_22 trunk_23 4.46429
R42 trunk_23 trunk_24 4.46429
R43 trunk_24 trunk_25 4.46429
R44 trunk_26 trunk_27 4.46429
R45 trunk_27 trunk_28 4.46429
R46 trunk_28 trunk_29 4.46429
R47 trunk_29 trunk_30 4.46429
R48 trunk_31 trunk_32 4.46429
R49 trunk_32 trunk_33 4.46429
R50 trunk_33 trunk_34 4.46429
R51 trunk_34 trunk_35 4.46429
R52 trunk_36 trunk_37 4.46429
R53 trunk_37 trunk_38 4.46429
R54 trunk_38 trunk_39 4.46429
R55 trunk_39 trunk_40 4.46429
C1 drv_GCLK 0 2.275265e-16
C2 n1 0 5.903348e-16
C3 n2 0 5.724948e-16
C4 n3 0 5.903348e-16
C5 n4 0 5.724948e-16
C6 n5 0 5.724948e-16
C7 n6 0 5.903348e-16
C8 n7 0 5.903348e-16
C9 s1_CLK 0 2.010183e-16
C10 s2_CLK 0 1.876295e-16
C11 s3_CLK 0 2.010183e-16
C12 s4_GATE 0 1.496821e-16
C13 s5_CLK 0 1.876295e-16
C14 s6_CLK 0 2.010183e-16
C15 s7_CLK 0 2.010183e-16
C16 s8_CLK 0 3.444380e-16
C17 trunk_1 0 6.031938e-16
C18 trunk_2 0 3.887898e-16
C19 trunk_3 0 3.887898e-16
C20 trunk_4 0 3.887898e-16
C21 trunk_5 0 3.831521e-16
C22 trunk_6 0 3.944271e-16
C23 trunk_7 0 3.887898e-16
C24 trunk_8 0 3.887898e-16
C25 trunk_9 0 3.887898e-16
C26 trunk_10 0 3.973429e-16
C27 trunk_11 0 3.802363e-16
C28 trunk_12 0 3.887898e-16
C29 trunk_13 0 3.887898e-16
C30 trunk_14 0 3.887898e-16
C31 trunk_15 0 3.932607e-16
C32 trunk_16 0 3.843185e-16
C33 trunk_17 0 3.887898e-16
C34 trunk_18 0 3.887898e-16
C35 trunk_19 0 3.887898e-16
C36 trunk_20 0 3.895672e-16
C37 trunk_21 0 3.880121e-16
C38 trunk_22 0 3.887898e-16
C39 trunk_23 0 3.887898e-16
C40 trunk_24 0 3.887898e-16
C41 trunk_25 0 3.856793e-16
C42 trunk_26 0 3.919000e-16
C43 trunk_27 0 3.887898e-16
C44 trunk_28 0 3.887898e-16
C45 trunk_29 0 3.887898e-16
C46 trunk_30 0 3.815971e-16
C47 trunk_31 0 3.959822e-16
C48 trunk_32 0 3.887898e-16
C49 trunk_33 0 3.887898e-16
C50 trunk_34 0 3.887898e-16
C51 trunk_35 0 3.955935e-16
C52 trunk_36 0 3.819857e-16
C53 trunk_37 0 3.887898e-16
C54 trunk_38 0 3.887898e-16
C55 trunk_39 0 3.887898e-16
C56 trunk_40 0 6.217460e-16
.ends sdlclkp4_fan8_240um__nom
.subckt sdlclkp4_fan8_240um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 22.3185
R2 n1 s1_CLK 17.8442
R3 n1 trunk_5 5.02839
R4 n1 trunk_6 5.32875
R5 n2 s2_CLK 17.4921
R6 n2 trunk_10 5.40643
R7 n2 trunk_11 4.95071
R8 n3 s3_CLK 17.8442
R9 n3 trunk_15 5.29768
R10 n3 trunk_16 5.05946
R11 n4 s4_GATE 17.4921
R12 n4 trunk_20 5.19929
R13 n4 trunk_21 5.15786
R14 n5 s5_CLK 17.4921
R15 n5 trunk_25 5.09571
R16 n5 trunk_26 5.26143
R17 n6 s6_CLK 17.8442
R18 n6 trunk_30 4.98696
R19 n6 trunk_31 5.37018
R20 n7 s7_CLK 17.8442
R21 n7 trunk_35 5.35982
R22 n7 trunk_36 4.99732
R23 s8_CLK trunk_40 22.7535
R24 trunk_1 trunk_2 5.17857
R25 trunk_2 trunk_3 5.17857
R26 trunk_3 trunk_4 5.17857
R27 trunk_4 trunk_5 5.17857
R28 trunk_6 trunk_7 5.17857
R29 trunk_7 trunk_8 5.17857
R30 trunk_8 trunk_9 5.17857
R31 trunk_9 trunk_10 5.17857
R32 trunk_11 trunk_12 5.17857
R33 trunk_12 trunk_13 5.17857
R34 trunk_13 trunk_14 5.17857
R35 trunk_14 trunk_15 5.17857
R36 trunk_16 trunk_17 5.17857
R37 trunk_17 trunk_18 5.17857
R38 trunk_18 trunk_19 5.17857
R39 trunk_19 trunk_20 5.17857
R40 trunk_21 trunk_22 5.17857
R41 trunk_22 trunk_23 5.17857
R42 trunk_23 trunk_24 5.17857
R43 trunk_24 trunk_25 5.17857
R44 trunk_26 trunk_27 5.17857
R45 trunk_27 trunk_28 5.17857
R46 trunk_28 trunk_29 5.17857
R47 trunk_29 trunk_30 5.17857
R48 trunk_31 trunk_32 5.17857
R49 trunk_32 trunk_33 5.17857
R50 trunk_33 trunk_34 5.17857
R51 trunk_34 trunk_35 5.17857
R52 trunk_36 trunk_37 5.17857
R53 trunk_37 trunk_38 5.17857
R54 trunk_38 trunk_39 5.17857
R55 trunk_39 trunk_40 5.17857
C1 drv_GCLK 0 1.726982e-16
C2 n1 0 7.555880e-16
C3 n2 0 7.286168e-16
C4 n3 0 7.555880e-16
C5 n4 0 7.286168e-16
C6 n5 0 7.286168e-16
C7 n6 0 7.555880e-16
C8 n7 0 7.555880e-16
C9 s1_CLK 0 2.071372e-16
C10 s2_CLK 0 1.973969e-16
C11 s3_CLK 0 2.071372e-16
C12 s4_GATE 0 1.520947e-16
C13 s5_CLK 0 1.973969e-16
C14 s6_CLK 0 2.071372e-16
C15 s7_CLK 0 2.071372e-16
C16 s8_CLK 0 3.133866e-16
C17 trunk_1 0 8.361668e-16
C18 trunk_2 0 4.749152e-16
C19 trunk_3 0 4.749152e-16
C20 trunk_4 0 4.749152e-16
C21 trunk_5 0 4.680313e-16
C22 trunk_6 0 4.818032e-16
C23 trunk_7 0 4.749152e-16
C24 trunk_8 0 4.749152e-16
C25 trunk_9 0 4.749152e-16
C26 trunk_10 0 4.853641e-16
C27 trunk_11 0 4.644663e-16
C28 trunk_12 0 4.749152e-16
C29 trunk_13 0 4.749152e-16
C30 trunk_14 0 4.749152e-16
C31 trunk_15 0 4.803756e-16
C32 trunk_16 0 4.694549e-16
C33 trunk_17 0 4.749152e-16
C34 trunk_18 0 4.749152e-16
C35 trunk_19 0 4.749152e-16
C36 trunk_20 0 4.758670e-16
C37 trunk_21 0 4.739675e-16
C38 trunk_22 0 4.749152e-16
C39 trunk_23 0 4.749152e-16
C40 trunk_24 0 4.749152e-16
C41 trunk_25 0 4.711164e-16
C42 trunk_26 0 4.787141e-16
C43 trunk_27 0 4.749152e-16
C44 trunk_28 0 4.749152e-16
C45 trunk_29 0 4.749152e-16
C46 trunk_30 0 4.661319e-16
C47 trunk_31 0 4.837026e-16
C48 trunk_32 0 4.749152e-16
C49 trunk_33 0 4.749152e-16
C50 trunk_34 0 4.749152e-16
C51 trunk_35 0 4.832268e-16
C52 trunk_36 0 4.666037e-16
C53 trunk_37 0 4.749152e-16
C54 trunk_38 0 4.749152e-16
C55 trunk_39 0 4.749152e-16
C56 trunk_40 0 8.643357e-16
.ends sdlclkp4_fan8_240um__max
.subckt sdlclkp4_fan8_240um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 7.29962
R2 n1 s1_CLK 4.05962
R3 n1 trunk_5 3.64125
R4 n1 trunk_6 3.85875
R5 n2 s2_CLK 3.80462
R6 n2 trunk_10 3.915
R7 n2 trunk_11 3.585
R8 n3 s3_CLK 4.05962
R9 n3 trunk_15 3.83625
R10 n3 trunk_16 3.66375
R11 n4 s4_GATE 3.80462
R12 n4 trunk_20 3.765
R13 n4 trunk_21 3.735
R14 n5 s5_CLK 3.80462
R15 n5 trunk_25 3.69
R16 n5 trunk_26 3.81
R17 n6 s6_CLK 4.05962
R18 n6 trunk_30 3.61125
R19 n6 trunk_31 3.88875
R20 n7 s7_CLK 4.05962
R21 n7 trunk_35 3.88125
R22 n7 trunk_36 3.61875
R23 s8_CLK trunk_40 7.61462
R24 trunk_1 trunk_2 3.75
R25 trunk_2 trunk_3 3.75
R26 trunk_3 trunk_4 3.75
R27 trunk_4 trunk_5 3.75
R28 trunk_6 trunk_7 3.75
R29 trunk_7 trunk_8 3.75
R30 trunk_8 trunk_9 3.75
R31 trunk_9 trunk_10 3.75
R32 trunk_11 trunk_12 3.75
R33 trunk_12 trunk_13 3.75
R34 trunk_13 trunk_14 3.75
R35 trunk_14 trunk_15 3.75
R36 trunk_16 trunk_17 3.75
R37 trunk_17 trunk_18 3.75
R38 trunk_18 trunk_19 3.75
R39 trunk_19 trunk_20 3.75
R40 trunk_21 trunk_22 3.75
R41 trunk_22 trunk_23 3.75
R42 trunk_23 trunk_24 3.75
R43 trunk_24 trunk_25 3.75
R44 trunk_26 trunk_27 3.75
R45 trunk_27 trunk_28 3.75
R46 trunk_28 trunk_29 3.75
R47 trunk_29 trunk_30 3.75
R48 trunk_31 trunk_32 3.75
R49 trunk_32 trunk_33 3.75
R50 trunk_33 trunk_34 3.75
R51 trunk_34 trunk_35 3.75
R52 trunk_36 trunk_37 3.75
R53 trunk_37 trunk_38 3.75
R54 trunk_38 trunk_39 3.75
R55 trunk_39 trunk_40 3.75
C1 drv_GCLK 0 2.572371e-16
C2 n1 0 4.914706e-16
C3 n2 0 4.781983e-16
C4 n3 0 4.914706e-16
C5 n4 0 4.781983e-16
C6 n5 0 4.781983e-16
C7 n6 0 4.914706e-16
C8 n7 0 4.914706e-16
C9 s1_CLK 0 1.962808e-16
C10 s2_CLK 0 1.770446e-16
C11 s3_CLK 0 1.962808e-16
C12 s4_GATE 0 1.442233e-16
C13 s5_CLK 0 1.770446e-16
C14 s6_CLK 0 1.962808e-16
C15 s7_CLK 0 1.962808e-16
C16 s8_CLK 0 3.358210e-16
C17 trunk_1 0 4.829682e-16
C18 trunk_2 0 3.365510e-16
C19 trunk_3 0 3.365510e-16
C20 trunk_4 0 3.365510e-16
C21 trunk_5 0 3.316710e-16
C22 trunk_6 0 3.414310e-16
C23 trunk_7 0 3.365510e-16
C24 trunk_8 0 3.365510e-16
C25 trunk_9 0 3.365510e-16
C26 trunk_10 0 3.439552e-16
C27 trunk_11 0 3.291469e-16
C28 trunk_12 0 3.365510e-16
C29 trunk_13 0 3.365510e-16
C30 trunk_14 0 3.365510e-16
C31 trunk_15 0 3.404214e-16
C32 trunk_16 0 3.326807e-16
C33 trunk_17 0 3.365510e-16
C34 trunk_18 0 3.365510e-16
C35 trunk_19 0 3.365510e-16
C36 trunk_20 0 3.372241e-16
C37 trunk_21 0 3.358779e-16
C38 trunk_22 0 3.365510e-16
C39 trunk_23 0 3.365510e-16
C40 trunk_24 0 3.365510e-16
C41 trunk_25 0 3.338586e-16
C42 trunk_26 0 3.392434e-16
C43 trunk_27 0 3.365510e-16
C44 trunk_28 0 3.365510e-16
C45 trunk_29 0 3.365510e-16
C46 trunk_30 0 3.303248e-16
C47 trunk_31 0 3.427772e-16
C48 trunk_32 0 3.365510e-16
C49 trunk_33 0 3.365510e-16
C50 trunk_34 0 3.365510e-16
C51 trunk_35 0 3.424407e-16
C52 trunk_36 0 3.306614e-16
C53 trunk_37 0 3.365510e-16
C54 trunk_38 0 3.365510e-16
C55 trunk_39 0 3.365510e-16
C56 trunk_40 0 4.977967e-16
.ends sdlclkp4_fan8_240um__min
.end
