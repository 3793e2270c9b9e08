* dlclkp2_fan8_500um: sky130_fd_sc_hd__dlclkp_2 driving 8 sink(s) over 524.0 um of route
* trunk met1 500.020 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_GATE
* nom: the route adds 46.4301 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_13183_1501# 37.7
*     a_13265_1501# 10.61  a_13266_1141# 425  a_13349_1501# 7.647  a_13455_1501# 7.959  a_13496_1301# 4.098  a_13623_1135# 0.7188
*     a_13670_1295# 1.6  a_13715_1135# 1.901  a_13799_1135# 0.3127  a_13862_1109# 1.796  a_14095_1135# 1.401  a_14188_1135# 0.1578
*     a_14254_1109# 0.7854  a_14511_1135# 0.845  a_14595_1135# 0.09683  a_14682_1109# 0.6825  a_25235_47# 33.63  a_25317_47# 8.523
*     a_25317_363# 394.7  a_25401_47# 10.24  a_25539_260# 8.715  a_25656_47# 1.969  a_25751_47# 2.24  a_25859_413# 1.085
*     a_25969_289# 2.045  a_26055_21# 0.7719  a_26316_47# 0.9854  a_26478_413# 0.02628  a_26491_21# 0.5789  a_37195_1141# 38.96
*     a_37277_1141# 378.2  a_37277_1501# 10.61  a_37361_1141# 12.6  a_37454_1299# 4.522  a_37549_1135# 2.67  a_37634_1135# 3.359
*     a_37729_1135# 0.4166  a_37802_1109# 1.685  a_38059_1135# 1.97  a_38143_1135# 0.1861  a_38227_1109# 2.64  a_38552_1135# 0.372
*     a_38658_1135# 0.8035  a_49247_47# 53.99  a_49329_47# 8.502  a_49329_363# 267.6  a_49413_47# 7.807  a_49518_175# 1.288
*     a_49519_47# 4.842  a_49685_369# 0.9569  a_49780_47# 1.974  a_49864_413# 0.2409  a_49933_21# 2.5  a_50240_47# 0.6294
*     a_61207_1501# 37.7  a_61289_1501# 10.61  a_61290_1141# 425  a_61373_1501# 7.647  a_61479_1501# 7.959  a_61520_1301# 4.098
*     a_61647_1135# 0.7188  a_61694_1295# 1.6  a_61739_1135# 1.901  a_61823_1135# 0.3127  a_61886_1109# 1.796  a_62119_1135# 1.401
*     a_62212_1135# 0.1578  a_62278_1109# 0.7854  a_62535_1135# 0.845  a_62619_1135# 0.09683  a_62706_1109# 0.6825  a_73259_47# 38.96
*     a_73341_47# 10.61  a_73341_363# 378.2  a_73425_47# 12.6  a_73518_267# 4.522  a_73613_47# 2.67  a_73698_413# 3.359
*     a_73793_413# 0.4166  a_73866_159# 1.685  a_74123_413# 1.97  a_74207_413# 0.1861  a_74291_315# 2.64  a_74616_297# 0.372
*     a_74722_369# 0.8035  a_85219_1141# 33.63  a_85301_1141# 394.7  a_85301_1501# 8.523  a_85385_1141# 10.24  a_85523_1306# 8.715
*     a_85640_1501# 1.969  a_85735_1513# 2.24  a_85843_1135# 1.085  a_85953_1109# 2.045  a_86039_1413# 0.7719  a_86300_1513# 0.9854
*     a_86462_1135# 0.02628  a_86475_1439# 0.5789  a_101227_47# 53.73  a_101309_47# 8.502  a_101309_363# 89.28  a_101393_47# 7.685
*     a_101498_175# 1.168  a_101499_47# 4.749  a_101665_369# 0.9569  a_101760_47# 1.815  a_101844_413# 0.2409  a_101913_21# 2.238
*     a_102220_47# 0.6294  w_13118_1050# 18.05  w_25170_261# 31.53  w_37130_1050# 16.54  w_49182_261# 23.49  w_61142_1050# 18.05
*     w_73194_261# 16.54  w_85154_1050# 31.53  w_101162_261# 21.36  w_n38_261# 26.03
* max: the route adds 56.9726 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_13183_1501# 48.79
*     a_13265_1501# 10.03  a_13266_1141# 456  a_13349_1501# 9.02  a_13455_1501# 8.437  a_13496_1301# 4.562  a_13623_1135# 0.8528
*     a_13670_1295# 1.626  a_13715_1135# 1.825  a_13799_1135# 0.3406  a_13862_1109# 1.642  a_14095_1135# 1.265  a_14188_1135# 0.1561
*     a_14254_1109# 0.7074  a_14511_1135# 0.7394  a_14595_1135# 0.09225  a_14682_1109# 0.6305  a_25235_47# 47.2  a_25317_47# 7.757
*     a_25317_363# 428.5  a_25401_47# 9.982  a_25539_260# 9.522  a_25656_47# 1.979  a_25751_47# 2.096  a_25859_413# 1.07
*     a_25969_289# 1.853  a_26055_21# 0.7173  a_26316_47# 0.8672  a_26478_413# 0.02536  a_26491_21# 0.5269  a_37195_1141# 50.32
*     a_37277_1141# 412.7  a_37277_1501# 10.03  a_37361_1141# 12.73  a_37454_1299# 5.014  a_37549_1135# 2.776  a_37634_1135# 3.266
*     a_37729_1135# 0.468  a_37802_1109# 1.595  a_38059_1135# 1.747  a_38143_1135# 0.1855  a_38227_1109# 2.346  a_38552_1135# 0.3247
*     a_38658_1135# 0.7012  a_49247_47# 67.51  a_49329_47# 7.709  a_49329_363# 310.4  a_49413_47# 8.015  a_49518_175# 1.597
*     a_49519_47# 5.442  a_49685_369# 1.137  a_49780_47# 1.908  a_49864_413# 0.2622  a_49933_21# 2.37  a_50240_47# 0.5798
*     a_61207_1501# 48.79  a_61289_1501# 10.03  a_61290_1141# 456  a_61373_1501# 9.02  a_61479_1501# 8.437  a_61520_1301# 4.562
*     a_61647_1135# 0.8528  a_61694_1295# 1.626  a_61739_1135# 1.825  a_61823_1135# 0.3406  a_61886_1109# 1.642  a_62119_1135# 1.265
*     a_62212_1135# 0.1561  a_62278_1109# 0.7074  a_62535_1135# 0.7394  a_62619_1135# 0.09225  a_62706_1109# 0.6305  a_73259_47# 50.32
*     a_73341_47# 10.03  a_73341_363# 412.7  a_73425_47# 12.73  a_73518_267# 5.014  a_73613_47# 2.776  a_73698_413# 3.266
*     a_73793_413# 0.468  a_73866_159# 1.595  a_74123_413# 1.747  a_74207_413# 0.1855  a_74291_315# 2.346  a_74616_297# 0.3247
*     a_74722_369# 0.7012  a_85219_1141# 47.2  a_85301_1141# 428.5  a_85301_1501# 7.757  a_85385_1141# 9.982  a_85523_1306# 9.522
*     a_85640_1501# 1.979  a_85735_1513# 2.096  a_85843_1135# 1.07  a_85953_1109# 1.853  a_86039_1413# 0.7173  a_86300_1513# 0.8672
*     a_86462_1135# 0.02536  a_86475_1439# 0.5269  a_101227_47# 67.26  a_101309_47# 7.709  a_101309_363# 144.5  a_101393_47# 7.896
*     a_101498_175# 1.483  a_101499_47# 5.35  a_101665_369# 1.137  a_101760_47# 1.76  a_101844_413# 0.2622  a_101913_21# 2.117
*     a_102220_47# 0.5798  w_13118_1050# 24.51  w_25170_261# 42.04  w_37130_1050# 22.73  w_49182_261# 32.63  w_61142_1050# 24.51
*     w_73194_261# 22.73  w_85154_1050# 42.04  w_101162_261# 30.07  w_n38_261# 35.46
* min: the route adds 39.1957 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_13183_1501# 29.1
*     a_13265_1501# 9.669  a_13266_1141# 365.6  a_13349_1501# 6.305  a_13455_1501# 7.084  a_13496_1301# 3.516  a_13623_1135# 0.5953
*     a_13670_1295# 1.467  a_13715_1135# 1.891  a_13799_1135# 0.2774  a_13862_1109# 1.834  a_14095_1135# 1.467  a_14188_1135# 0.1535
*     a_14254_1109# 0.821  a_14511_1135# 0.9139  a_14595_1135# 0.09817  a_14682_1109# 0.6854  a_25235_47# 24.72  a_25317_47# 7.669
*     a_25317_363# 338.7  a_25401_47# 9.787  a_25539_260# 7.535  a_25656_47# 1.841  a_25751_47# 2.245  a_25859_413# 1.058
*     a_25969_289# 2.115  a_26055_21# 0.7661  a_26316_47# 1.06  a_26478_413# 0.02627  a_26491_21# 0.5989  a_37195_1141# 30.11
*     a_37277_1141# 324  a_37277_1501# 9.665  a_37361_1141# 11.72  a_37454_1299# 3.882  a_37549_1135# 2.409  a_37634_1135# 3.263
*     a_37729_1135# 0.3601  a_37802_1109# 1.671  a_38059_1135# 2.09  a_38143_1135# 0.1795  a_38227_1109# 2.778  a_38552_1135# 0.4088
*     a_38658_1135# 0.8689  a_49247_47# 48.64  a_49329_47# 7.672  a_49329_363# 225.6  a_49413_47# 7.221  a_49518_175# 1.011
*     a_49519_47# 4.071  a_49685_369# 0.7913  a_49780_47# 1.926  a_49864_413# 0.2138  a_49933_21# 2.465  a_50240_47# 0.6558
*     a_61207_1501# 29.1  a_61289_1501# 9.669  a_61290_1141# 365.6  a_61373_1501# 6.305  a_61479_1501# 7.084  a_61520_1301# 3.516
*     a_61647_1135# 0.5953  a_61694_1295# 1.467  a_61739_1135# 1.891  a_61823_1135# 0.2774  a_61886_1109# 1.834  a_62119_1135# 1.467
*     a_62212_1135# 0.1535  a_62278_1109# 0.821  a_62535_1135# 0.9139  a_62619_1135# 0.09817  a_62706_1109# 0.6854  a_73259_47# 30.11
*     a_73341_47# 9.665  a_73341_363# 324  a_73425_47# 11.72  a_73518_267# 3.882  a_73613_47# 2.409  a_73698_413# 3.263
*     a_73793_413# 0.3601  a_73866_159# 1.671  a_74123_413# 2.09  a_74207_413# 0.1795  a_74291_315# 2.778  a_74616_297# 0.4088
*     a_74722_369# 0.8689  a_85219_1141# 24.72  a_85301_1141# 338.7  a_85301_1501# 7.669  a_85385_1141# 9.787  a_85523_1306# 7.535
*     a_85640_1501# 1.841  a_85735_1513# 2.245  a_85843_1135# 1.058  a_85953_1109# 2.115  a_86039_1413# 0.7661  a_86300_1513# 1.06
*     a_86462_1135# 0.02627  a_86475_1439# 0.5989  a_101227_47# 48.39  a_101309_47# 7.672  a_101309_363# 67.21  a_101393_47# 7.106
*     a_101498_175# 0.8958  a_101499_47# 3.984  a_101665_369# 0.7913  a_101760_47# 1.77  a_101844_413# 0.2138  a_101913_21# 2.216
*     a_102220_47# 0.6558  w_13118_1050# 14.05  w_25170_261# 24.92  w_37130_1050# 12.78  w_49182_261# 17.99  w_61142_1050# 14.05
*     w_73194_261# 12.78  w_85154_1050# 24.92  w_101162_261# 16.28  w_n38_261# 20.23
.subckt dlclkp2_fan8_500um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_GATE
R1 drv_GCLK trunk_1 19.7046
R2 n1 s1_CLK 11.4485
R3 n1 trunk_5 8.68025
R4 n1 trunk_6 9.04632
R5 n2 s2_CLK 11.1449
R6 n2 trunk_10 8.91685
R7 n2 trunk_11 8.80971
R8 n3 s3_CLK 11.4485
R9 n3 trunk_15 8.73382
R10 n3 trunk_16 8.99275
R11 n4 s4_GATE 11.1449
R12 n4 trunk_20 8.97042
R13 n4 trunk_21 8.75614
R14 n5 s5_CLK 11.4485
R15 n5 trunk_25 8.78739
R16 n5 trunk_26 8.93917
R17 n6 s6_CLK 11.4485
R18 n6 trunk_30 9.01953
R19 n6 trunk_31 8.70703
R20 n7 s7_CLK 11.1449
R21 n7 trunk_35 8.84542
R22 n7 trunk_36 8.88114
R23 s8_GATE trunk_42 20.0261
R24 trunk_1 trunk_2 8.92857
R25 trunk_2 trunk_3 8.92857
R26 trunk_3 trunk_4 8.92857
R27 trunk_4 trunk_5 8.92857
R28 trunk_6 trunk_7 8.92857
R29 trunk_7 trunk_8 8.92857
R30 trunk_8 trunk_9 8.92857
R31 trunk_9 trunk_10 8.92857
R32 trunk_11 trunk_12 8.92857
R33 trunk_12 trunk_13 8.92857
R34 trunk_13 trunk_14 8.92857
R35 trunk_14 trunk_15 8.92857
R36 trunk_16 trunk_17 8.92857
R37 trunk_17 trunk_18 8.92857
R38 trunk_18 trunk_19 8.92857
R39 trunk_19 trunk_20 8.92857
R40 trunk_21 trunk_22 8.92857
R41 trunk_22 trunk_23 8.92857
R42 trunk_23 trunk_24 8.92857
R43 trunk_24 trunk_25 8.92857
R44 trunk_26 trunk_27 8.92857
R45 trunk_27 trunk_28 8.92857
R46 trunk_28 trunk_29 8.92857
R47 trunk_29 trunk_30 8.92857
R48 trunk_31 trunk_32 8.92857
R49 trunk_32 trunk_33 8.92857
R50 trunk_33 trunk_34 8.92857
R51 trunk_34 trunk_35 8.92857
R52 trunk_36 trunk_37 8.92857
R53 trunk_37 trunk_38 8.92857
R54 trunk_38 trunk_39 8.92857
R55 trunk_39 trunk_40 8.92857
R56 trunk_40 trunk_41 8.92857
R57 trunk_41 trunk_42 8.92857
C1 drv_GCLK 0 4.688684e-16
C2 n1 0 1.036943e-15
C3 n2 0 1.022598e-15
C4 n3 0 1.036943e-15
C5 n4 0 1.022598e-15
C6 n5 0 1.036943e-15
C7 n6 0 1.036943e-15
C8 n7 0 1.022598e-15
C9 s1_CLK 0 3.209203e-16
C10 s2_CLK 0 3.013717e-16
C11 s3_CLK 0 3.209203e-16
C12 s4_GATE 0 2.601809e-16
C13 s5_CLK 0 3.209203e-16
C14 s6_CLK 0 3.209203e-16
C15 s7_CLK 0 3.013717e-16
C16 s8_GATE 0 5.304185e-16
C17 trunk_1 0 1.167930e-15
C18 trunk_2 0 8.440538e-16
C19 trunk_3 0 8.440538e-16
C20 trunk_4 0 8.440538e-16
C21 trunk_5 0 8.323773e-16
C22 trunk_6 0 8.496721e-16
C23 trunk_7 0 8.440538e-16
C24 trunk_8 0 8.440538e-16
C25 trunk_9 0 8.440538e-16
C26 trunk_10 0 8.435561e-16
C27 trunk_11 0 8.384932e-16
C28 trunk_12 0 8.440538e-16
C29 trunk_13 0 8.440538e-16
C30 trunk_14 0 8.440538e-16
C31 trunk_15 0 8.349088e-16
C32 trunk_16 0 8.471406e-16
C33 trunk_17 0 8.440538e-16
C34 trunk_18 0 8.440538e-16
C35 trunk_19 0 8.440538e-16
C36 trunk_20 0 8.460876e-16
C37 trunk_21 0 8.359617e-16
C38 trunk_22 0 8.440538e-16
C39 trunk_23 0 8.440538e-16
C40 trunk_24 0 8.440538e-16
C41 trunk_25 0 8.374402e-16
C42 trunk_26 0 8.446091e-16
C43 trunk_27 0 8.440538e-16
C44 trunk_28 0 8.440538e-16
C45 trunk_29 0 8.440538e-16
C46 trunk_30 0 8.484099e-16
C47 trunk_31 0 8.336394e-16
C48 trunk_32 0 8.440538e-16
C49 trunk_33 0 8.440538e-16
C50 trunk_34 0 8.440538e-16
C51 trunk_35 0 8.401809e-16
C52 trunk_36 0 8.418685e-16
C53 trunk_37 0 8.440538e-16
C54 trunk_38 0 8.440538e-16
C55 trunk_39 0 8.440538e-16
C56 trunk_40 0 8.440538e-16
C57 trunk_41 0 8.440538e-16
C58 trunk_42 0 1.180992e-15
.ends dlclkp2_fan8_500um__nom
.subckt dlclkp2_fan8_500um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_GATE
R1 drv_GCLK trunk_1 42.4174
R2 n1 s1_CLK 32.8402
R3 n1 trunk_5 10.0691
R4 n1 trunk_6 10.4937
R5 n2 s2_CLK 32.4881
R6 n2 trunk_10 10.3435
R7 n2 trunk_11 10.2193
R8 n3 s3_CLK 32.8402
R9 n3 trunk_15 10.1312
R10 n3 trunk_16 10.4316
R11 n4 s4_GATE 32.4881
R12 n4 trunk_20 10.4057
R13 n4 trunk_21 10.1571
R14 n5 s5_CLK 32.8402
R15 n5 trunk_25 10.1934
R16 n5 trunk_26 10.3694
R17 n6 s6_CLK 32.8402
R18 n6 trunk_30 10.4627
R19 n6 trunk_31 10.1002
R20 n7 s7_CLK 32.4881
R21 n7 trunk_35 10.2607
R22 n7 trunk_36 10.3021
R23 s8_GATE trunk_42 42.7902
R24 trunk_1 trunk_2 10.3571
R25 trunk_2 trunk_3 10.3571
R26 trunk_3 trunk_4 10.3571
R27 trunk_4 trunk_5 10.3571
R28 trunk_6 trunk_7 10.3571
R29 trunk_7 trunk_8 10.3571
R30 trunk_8 trunk_9 10.3571
R31 trunk_9 trunk_10 10.3571
R32 trunk_11 trunk_12 10.3571
R33 trunk_12 trunk_13 10.3571
R34 trunk_13 trunk_14 10.3571
R35 trunk_14 trunk_15 10.3571
R36 trunk_16 trunk_17 10.3571
R37 trunk_17 trunk_18 10.3571
R38 trunk_18 trunk_19 10.3571
R39 trunk_19 trunk_20 10.3571
R40 trunk_21 trunk_22 10.3571
R41 trunk_22 trunk_23 10.3571
R42 trunk_23 trunk_24 10.3571
R43 trunk_24 trunk_25 10.3571
R44 trunk_26 trunk_27 10.3571
R45 trunk_27 trunk_28 10.3571
R46 trunk_28 trunk_29 10.3571
R47 trunk_29 trunk_30 10.3571
R48 trunk_31 trunk_32 10.3571
R49 trunk_32 trunk_33 10.3571
R50 trunk_33 trunk_34 10.3571
R51 trunk_34 trunk_35 10.3571
R52 trunk_36 trunk_37 10.3571
R53 trunk_37 trunk_38 10.3571
R54 trunk_38 trunk_39 10.3571
R55 trunk_39 trunk_40 10.3571
R56 trunk_40 trunk_41 10.3571
R57 trunk_41 trunk_42 10.3571
C1 drv_GCLK 0 4.075930e-16
C2 n1 0 1.273348e-15
C3 n2 0 1.255729e-15
C4 n3 0 1.273348e-15
C5 n4 0 1.255729e-15
C6 n5 0 1.273348e-15
C7 n6 0 1.273348e-15
C8 n7 0 1.255729e-15
C9 s1_CLK 0 3.897942e-16
C10 s2_CLK 0 3.673554e-16
C11 s3_CLK 0 3.897942e-16
C12 s4_GATE 0 3.179213e-16
C13 s5_CLK 0 3.897942e-16
C14 s6_CLK 0 3.897942e-16
C15 s7_CLK 0 3.673554e-16
C16 s8_GATE 0 4.980767e-16
C17 trunk_1 0 1.585536e-15
C18 trunk_2 0 1.036478e-15
C19 trunk_3 0 1.036478e-15
C20 trunk_4 0 1.036478e-15
C21 trunk_5 0 1.022137e-15
C22 trunk_6 0 1.043383e-15
C23 trunk_7 0 1.036478e-15
C24 trunk_8 0 1.036478e-15
C25 trunk_9 0 1.036478e-15
C26 trunk_10 0 1.035871e-15
C27 trunk_11 0 1.029657e-15
C28 trunk_12 0 1.036478e-15
C29 trunk_13 0 1.036478e-15
C30 trunk_14 0 1.036478e-15
C31 trunk_15 0 1.025248e-15
C32 trunk_16 0 1.040280e-15
C33 trunk_17 0 1.036478e-15
C34 trunk_18 0 1.036478e-15
C35 trunk_19 0 1.036478e-15
C36 trunk_20 0 1.038982e-15
C37 trunk_21 0 1.026546e-15
C38 trunk_22 0 1.036478e-15
C39 trunk_23 0 1.036478e-15
C40 trunk_24 0 1.036478e-15
C41 trunk_25 0 1.028359e-15
C42 trunk_26 0 1.037169e-15
C43 trunk_27 0 1.036478e-15
C44 trunk_28 0 1.036478e-15
C45 trunk_29 0 1.036478e-15
C46 trunk_30 0 1.041828e-15
C47 trunk_31 0 1.023693e-15
C48 trunk_32 0 1.036478e-15
C49 trunk_33 0 1.036478e-15
C50 trunk_34 0 1.036478e-15
C51 trunk_35 0 1.031728e-15
C52 trunk_36 0 1.033800e-15
C53 trunk_37 0 1.036478e-15
C54 trunk_38 0 1.036478e-15
C55 trunk_39 0 1.036478e-15
C56 trunk_40 0 1.036478e-15
C57 trunk_41 0 1.036478e-15
C58 trunk_42 0 1.601925e-15
.ends dlclkp2_fan8_500um__max
.subckt dlclkp2_fan8_500um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_GATE
R1 drv_GCLK trunk_1 12.9919
R2 n1 s1_CLK 6.05673
R3 n1 trunk_5 7.29141
R4 n1 trunk_6 7.59891
R5 n2 s2_CLK 5.80173
R6 n2 trunk_10 7.49016
R7 n2 trunk_11 7.40016
R8 n3 s3_CLK 6.05673
R9 n3 trunk_15 7.33641
R10 n3 trunk_16 7.55391
R11 n4 s4_GATE 5.80173
R12 n4 trunk_20 7.53516
R13 n4 trunk_21 7.35516
R14 n5 s5_CLK 6.05673
R15 n5 trunk_25 7.38141
R16 n5 trunk_26 7.50891
R17 n6 s6_CLK 6.05673
R18 n6 trunk_30 7.57641
R19 n6 trunk_31 7.31391
R20 n7 s7_CLK 5.80173
R21 n7 trunk_35 7.43016
R22 n7 trunk_36 7.46016
R23 s8_GATE trunk_42 13.2619
R24 trunk_1 trunk_2 7.5
R25 trunk_2 trunk_3 7.5
R26 trunk_3 trunk_4 7.5
R27 trunk_4 trunk_5 7.5
R28 trunk_6 trunk_7 7.5
R29 trunk_7 trunk_8 7.5
R30 trunk_8 trunk_9 7.5
R31 trunk_9 trunk_10 7.5
R32 trunk_11 trunk_12 7.5
R33 trunk_12 trunk_13 7.5
R34 trunk_13 trunk_14 7.5
R35 trunk_14 trunk_15 7.5
R36 trunk_16 trunk_17 7.5
R37 trunk_17 trunk_18 7.5
R38 trunk_18 trunk_19 7.5
R39 trunk_19 trunk_20 7.5
R40 trunk_21 trunk_22 7.5
R41 trunk_22 trunk_23 7.5
R42 trunk_23 trunk_24 7.5
R43 trunk_24 trunk_25 7.5
R44 trunk_26 trunk_27 7.5
R45 trunk_27 trunk_28 7.5
R46 trunk_28 trunk_29 7.5
R47 trunk_29 trunk_30 7.5
R48 trunk_31 trunk_32 7.5
R49 trunk_32 trunk_33 7.5
R50 trunk_33 trunk_34 7.5
R51 trunk_34 trunk_35 7.5
R52 trunk_36 trunk_37 7.5
R53 trunk_37 trunk_38 7.5
R54 trunk_38 trunk_39 7.5
R55 trunk_39 trunk_40 7.5
R56 trunk_40 trunk_41 7.5
R57 trunk_41 trunk_42 7.5
C1 drv_GCLK 0 4.905435e-16
C2 n1 0 8.746345e-16
C3 n2 0 8.625307e-16
C4 n3 0 8.746345e-16
C5 n4 0 8.625307e-16
C6 n5 0 8.746345e-16
C7 n6 0 8.746345e-16
C8 n7 0 8.625307e-16
C9 s1_CLK 0 2.735685e-16
C10 s2_CLK 0 2.512905e-16
C11 s3_CLK 0 2.735685e-16
C12 s4_GATE 0 2.165762e-16
C13 s5_CLK 0 2.735685e-16
C14 s6_CLK 0 2.735685e-16
C15 s7_CLK 0 2.512905e-16
C16 s8_GATE 0 5.057015e-16
C17 trunk_1 0 9.233479e-16
C18 trunk_2 0 7.119344e-16
C19 trunk_3 0 7.119344e-16
C20 trunk_4 0 7.119344e-16
C21 trunk_5 0 7.020836e-16
C22 trunk_6 0 7.166760e-16
C23 trunk_7 0 7.119344e-16
C24 trunk_8 0 7.119344e-16
C25 trunk_9 0 7.119344e-16
C26 trunk_10 0 7.115155e-16
C27 trunk_11 0 7.072449e-16
C28 trunk_12 0 7.119344e-16
C29 trunk_13 0 7.119344e-16
C30 trunk_14 0 7.119344e-16
C31 trunk_15 0 7.042189e-16
C32 trunk_16 0 7.145407e-16
C33 trunk_17 0 7.119344e-16
C34 trunk_18 0 7.119344e-16
C35 trunk_19 0 7.119344e-16
C36 trunk_20 0 7.136508e-16
C37 trunk_21 0 7.051088e-16
C38 trunk_22 0 7.119344e-16
C39 trunk_23 0 7.119344e-16
C40 trunk_24 0 7.119344e-16
C41 trunk_25 0 7.063550e-16
C42 trunk_26 0 7.124054e-16
C43 trunk_27 0 7.119344e-16
C44 trunk_28 0 7.119344e-16
C45 trunk_29 0 7.119344e-16
C46 trunk_30 0 7.156088e-16
C47 trunk_31 0 7.031517e-16
C48 trunk_32 0 7.119344e-16
C49 trunk_33 0 7.119344e-16
C50 trunk_34 0 7.119344e-16
C51 trunk_35 0 7.086684e-16
C52 trunk_36 0 7.100920e-16
C53 trunk_37 0 7.119344e-16
C54 trunk_38 0 7.119344e-16
C55 trunk_39 0 7.119344e-16
C56 trunk_40 0 7.119344e-16
C57 trunk_41 0 7.119344e-16
C58 trunk_42 0 9.349449e-16
.ends dlclkp2_fan8_500um__min
.end
