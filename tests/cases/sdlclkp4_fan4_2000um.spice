* sdlclkp4_fan4_2000um: sky130_fd_sc_hd__sdlclkp_4 driving 4 sink(s) over 2013.1 um of route
* trunk met2 2000.035 um long, 0.140 um wide, labelled every 20 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
* nom: the route adds 157.7398 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 133.1  a_109_47# 8.293  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 34.59  a_101319_1141# 41.14  a_101401_1141# 141.3  a_101401_1501# 15.8  a_101485_1141# 18.92  a_101623_1306# 12.86
*     a_101740_1501# 4.605  a_101835_1513# 7.884  a_101931_1513# 0.5812  a_101943_1135# 3.837  a_102053_1109# 7.09  a_102097_1501# 0.2859
*     a_102139_1413# 4.773  a_102400_1513# 8.005  a_102509_1513# 0.1148  a_102562_1135# 0.1525  a_102575_1439# 7.131  a_102754_1501# 0.2348
*     a_103053_1135# 3.027  a_201323_47# 46.78  a_201405_47# 18.92  a_201406_363# 146.3  a_201489_47# 15.6  a_201595_47# 13.6
*     a_201636_277# 7.293  a_201763_369# 1.585  a_201782_47# 0.1142  a_201810_271# 3.07  a_201855_369# 7.446  a_201939_369# 0.8289
*     a_201956_47# 0.1105  a_202002_21# 3.82  a_202235_413# 6.819  a_202328_413# 0.714  a_202332_47# 0.2114  a_202394_183# 4.901
*     a_202651_413# 6.749  a_202735_413# 0.7253  a_202780_47# 0.3645  a_202822_315# 9.647  a_203154_47# 3.294  a_301327_1141# 59.39
*     a_301409_1141# 114.7  a_301409_1501# 12.57  a_301493_1141# 13.13  a_301598_1391# 2.939  a_301599_1135# 8.865  a_301765_1135# 2.078
*     a_301765_1501# 0.4267  a_301860_1135# 8.102  a_301944_1135# 0.6495  a_301959_1513# 0.1614  a_302013_1109# 9.578  a_302320_1135# 3.916
*     a_401331_47# 38.27  a_401413_47# 10.66  a_401413_363# 75.55  a_401497_47# 12.33  a_401590_267# 4.373  a_401685_47# 2.67
*     a_401770_413# 3.21  a_401865_413# 0.4166  a_401938_159# 1.577  a_402195_413# 1.792  a_402279_413# 0.1861  a_402363_315# 2.188
*     a_402688_297# 0.372  a_402794_369# 0.698  w_101254_1050# 44.29  w_201258_261# 30.14  w_301262_1050# 29.75  w_401266_261# 14.67
*     w_n38_261# 30.68
* max: the route adds 192.9142 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 197.9  a_109_47# 7.456  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 48.84  a_101319_1141# 54.49  a_101401_1141# 184.5  a_101401_1501# 13.61  a_101485_1141# 17.95  a_101623_1306# 13.8
*     a_101740_1501# 4.698  a_101835_1513# 7.979  a_101931_1513# 0.6106  a_101943_1135# 4.182  a_102053_1109# 7.202  a_102097_1501# 0.3004
*     a_102139_1413# 4.569  a_102400_1513# 8.117  a_102509_1513# 0.1213  a_102562_1135# 0.1827  a_102575_1439# 7.247  a_102754_1501# 0.2473
*     a_103053_1135# 3.12  a_201323_47# 57.23  a_201405_47# 16.7  a_201406_363# 188  a_201489_47# 16.71  a_201595_47# 14.2
*     a_201636_277# 7.937  a_201763_369# 1.948  a_201782_47# 0.1195  a_201810_271# 3.2  a_201855_369# 7.616  a_201939_369# 0.9862
*     a_201956_47# 0.1163  a_202002_21# 3.726  a_202235_413# 6.998  a_202328_413# 0.8596  a_202332_47# 0.2214  a_202394_183# 5.042
*     a_202651_413# 6.879  a_202735_413# 0.893  a_202780_47# 0.3828  a_202822_315# 10.15  a_203154_47# 3.316  a_301327_1141# 72.96
*     a_301409_1141# 163.2  a_301409_1501# 10.89  a_301493_1141# 13.05  a_301598_1391# 3.38  a_301599_1135# 9.572  a_301765_1135# 2.545
*     a_301765_1501# 0.4482  a_301860_1135# 8.36  a_301944_1135# 0.7775  a_301959_1513# 0.1688  a_302013_1109# 9.859  a_302320_1135# 3.972
*     a_401331_47# 49.62  a_401413_47# 10.06  a_401413_363# 131.1  a_401497_47# 12.47  a_401590_267# 4.873  a_401685_47# 2.776
*     a_401770_413# 3.125  a_401865_413# 0.468  a_401938_159# 1.492  a_402195_413# 1.582  a_402279_413# 0.1855  a_402363_315# 1.919
*     a_402688_297# 0.3247  a_402794_369# 0.599  w_101254_1050# 58.64  w_201258_261# 40.18  w_301262_1050# 41.04  w_401266_261# 20.74
*     w_n38_261# 41.85
* min: the route adds 135.9090 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 105  a_109_47# 7.613  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 25.38  a_101319_1141# 32.13  a_101401_1141# 126.3  a_101401_1501# 16.14  a_101485_1141# 18.74  a_101623_1306# 11.32
*     a_101740_1501# 4.28  a_101835_1513# 7.366  a_101931_1513# 0.5326  a_101943_1135# 3.417  a_102053_1109# 6.668  a_102097_1501# 0.262
*     a_102139_1413# 4.779  a_102400_1513# 7.478  a_102509_1513# 0.1046  a_102562_1135# 0.1271  a_102575_1439# 6.681  a_102754_1501# 0.2147
*     a_103053_1135# 2.812  a_201323_47# 38.38  a_201405_47# 19.35  a_201406_363# 132  a_201489_47# 14.17  a_201595_47# 12.3
*     a_201636_277# 6.415  a_201763_369# 1.28  a_201782_47# 0.105  a_201810_271# 2.765  a_201855_369# 6.959  a_201939_369# 0.6894
*     a_201956_47# 0.101  a_202002_21# 3.703  a_202235_413# 6.344  a_202328_413# 0.5939  a_202332_47# 0.1944  a_202394_183# 4.551
*     a_202651_413# 6.314  a_202735_413# 0.5932  a_202780_47# 0.3343  a_202822_315# 8.692  a_203154_47# 3.095  a_301327_1141# 53.76
*     a_301409_1141# 97.25  a_301409_1501# 12.49  a_301493_1141# 12.56  a_301598_1391# 2.461  a_301599_1135# 7.78  a_301765_1135# 1.683
*     a_301765_1501# 0.3911  a_301860_1135# 7.456  a_301944_1135# 0.5379  a_301959_1513# 0.1486  a_302013_1109# 8.813  a_302320_1135# 3.686
*     a_401331_47# 29.48  a_401413_47# 9.727  a_401413_363# 55.21  a_401497_47# 11.46  a_401590_267# 3.738  a_401685_47# 2.409
*     a_401770_413# 3.117  a_401865_413# 0.3601  a_401938_159# 1.569  a_402195_413# 1.913  a_402279_413# 0.1795  a_402363_315# 2.339
*     a_402688_297# 0.4088  a_402794_369# 0.7694  w_101254_1050# 34.98  w_201258_261# 23.61  w_301262_1050# 22.86  w_401266_261# 11.2
*     w_n38_261# 23.73
.subckt sdlclkp4_fan4_2000um__nom drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 24.2019
R2 n1 s1_CLK 6.64835
R3 n1 trunk_24 17.8393
R4 n1 trunk_25 17.875
R5 n2 s2_CLK 6.95192
R6 n2 trunk_48 17.8527
R7 n2 trunk_49 17.8616
R8 n3 s3_GATE 6.64835
R9 n3 trunk_72 17.875
R10 n3 trunk_73 17.8393
R11 s4_CLK trunk_96 24.8403
R12 trunk_1 trunk_2 17.8571
R13 trunk_2 trunk_3 17.8571
R14 trunk_3 trunk_4 17.8571
R15 trunk_4 trunk_5 17.8571
R16 trunk_5 trunk_6 17.8571
R17 trunk_6 trunk_7 17.8571
R18 trunk_7 trunk_8 17.8571
R19 trunk_8 trunk_9 17.8571
R20 trunk_9 trunk_10 17.8571
R21 trunk_10 trunk_11 17.8571
R22 trunk_11 trunk_12 17.8571
R23 trunk_12 trunk_13 17.8571
R24 trunk_13 trunk_14 17.8571
R25 trunk_14 trunk_15 17.8571
R26 trunk_15 trunk_16 17.8571
R27 trunk_16 trunk_17 17.8571
R28 trunk_17 trunk_18 17.8571
R29 trunk_18 trunk_19 17.8571
R30 trunk_19 trunk_20 17.8571
R31 trunk_20 trunk_21 17.8571
R32 trunk_21 trunk_22 17.8571
R33 trunk_22 trunk_23 17.8571
R34 trunk_23 trunk_24 17.8571
R35 trunk_25 trunk_26 17.8571
R36 trunk_26 trunk_27 17.8571
R37 trunk_27 trunk_28 17.8571
R38 trunk_28 trunk_29 17.8571
R39 trunk_29 trunk_30 17.8571
R40 trunk_30 trunk_31 17.8571
R41 trunk_31 trunk_32 17.8571
R42 trunk_32 trunk_33 17.8571
R43 trunk_33 trunk_34 17.8571
R44 trunk_34 trunk_35 17.8571
R45 trunk_35 trunk_36 17.8571
R46 trunk_36 trunk_37 17.8571
R47 trunk_37 trunk_38 17.8571
R48 trunk_38 trunk_39 17.8571
R49 trunk_39 trunk_40 17.8571
R50 trunk_40 trunk_41 17.8571
R51 trunk_41 trunk_42 17.8571
R52 trunk_42 trunk_43 17.8571
R53 trunk_43 trunk_44 17.8571
R54 trunk_44 trunk_45 17.8571
R55 trunk_45 trunk_46 17.8571
R56 trunk_46 trunk_47 17.8571
R57 trunk_47 trunk_48 17.8571
R58 trunk_49 trunk_50 17.8571
R59 trunk_50 trunk_51 17.8571
R60 trunk_51 trunk_52 17.8571
R61 trunk_52 trunk_53 17.8571
R62 trunk_53 trunk_54 17.8571
R63 trunk_54 trunk_55 17.8571
R64 trunk_55 trunk_56 17.8571
R65 trunk_56 trunk_57 17.8571
R66 trunk_57 trunk_58 17.8571
R67 trunk_58 trunk_59 17.8571
R68 trunk_59 trunk_60 17.8571
R69 trunk_60 trunk_61 17.8571
R70 trunk_61 trunk_62 17.8571
R71 trunk_62 trunk_63 17.8571
R72 trunk_63 trunk_64 17.8571
R73 trunk_64 trunk_65 17.8571
R74 trunk_65 trunk_66 17.8571
R75 trunk_66 trunk_67 17.8571
R76 trunk_67 trunk_68 17.8571
R77 trunk_68 trunk_69 17.8571
R78 trunk_69 trunk_70 17.8571
R79 trunk_70 trunk_71 17.8571
R80 trunk_71 trunk_72 17.8571
R81 trunk_73 trunk_74 17.8571
R82 trunk_74 trunk_75 17.8571
R83 trunk_75 trunk_76 17.8571
R84 trunk_76 trunk_77 17.8571
R85 trunk_77 trunk_78 17.8571
R86 trunk_78 trunk_79 17.8571
R87 trunk_79 trunk_80 17.8571
R88 trunk_80 trunk_81 17.8571
R89 trunk_81 trunk_82 17.8571
R90 trunk_82 trunk_83 17.8571
R91 trunk_83 trunk_84 17.8571
R92 trunk_84 trunk_85 17.8571
R93 trunk_85 trunk_86 17.8571
R94 trunk_86 trunk_87 17.8571
R95 trunk_87 trunk_88 17.8571
R96 trunk_88 trunk_89 17.8571
R97 trunk_89 trunk_90 17.8571
R98 trunk_90 trunk_91 17.8571
R99 trunk_91 trunk_92 17.8571
R100 trunk_92 trunk_93 17.8571
R101 trunk_93 trunk_94 17.8571
R102 trunk_94 trunk_95 17.8571
R103 trunk_95 trunk_96 17.8571
C1 drv_GCLK 0 7.787347e-16
C2 n1 0 1.743932e-15
C3 n2 0 1.761826e-15
C4 n3 0 1.743932e-15
C5 s1_CLK 0 1.881763e-16
C6 s2_CLK 0 2.016043e-16
C7 s3_GATE 0 1.501181e-16
C8 s4_CLK 0 9.136749e-16
C9 trunk_1 0 1.809061e-15
C10 trunk_2 0 1.559691e-15
C11 trunk_3 0 1.559691e-15
C12 trunk_4 0 1.559691e-15
C13 trunk_5 0 1.559691e-15
C14 trunk_6 0 1.559691e-15
C15 trunk_7 0 1.559691e-15
C16 trunk_8 0 1.559691e-15
C17 trunk_9 0 1.559691e-15
C18 trunk_10 0 1.559691e-15
C19 trunk_11 0 1.559691e-15
C20 trunk_12 0 1.559691e-15
C21 trunk_13 0 1.559691e-15
C22 trunk_14 0 1.559691e-15
C23 trunk_15 0 1.559691e-15
C24 trunk_16 0 1.559691e-15
C25 trunk_17 0 1.559691e-15
C26 trunk_18 0 1.559691e-15
C27 trunk_19 0 1.559691e-15
C28 trunk_20 0 1.559691e-15
C29 trunk_21 0 1.559691e-15
C30 trunk_22 0 1.559691e-15
C31 trunk_23 0 1.559691e-15
C32 trunk_24 0 1.558910e-15
C33 trunk_25 0 1.560471e-15
C34 trunk_26 0 1.559691e-15
C35 trunk_27 0 1.559691e-15
C36 trunk_28 0 1.559691e-15
C37 trunk_29 0 1.559691e-15
C38 trunk_30 0 1.559691e-15
C39 trunk_31 0 1.559691e-15
C40 trunk_32 0 1.559691e-15
C41 trunk_33 0 1.559691e-15
C42 trunk_34 0 1.559691e-15
C43 trunk_35 0 1.559691e-15
C44 trunk_36 0 1.559691e-15
C45 trunk_37 0 1.559691e-15
C46 trunk_38 0 1.559691e-15
C47 trunk_39 0 1.559691e-15
C48 trunk_40 0 1.559691e-15
C49 trunk_41 0 1.559691e-15
C50 trunk_42 0 1.559691e-15
C51 trunk_43 0 1.559691e-15
C52 trunk_44 0 1.559691e-15
C53 trunk_45 0 1.559691e-15
C54 trunk_46 0 1.559691e-15
C55 trunk_47 0 1.559691e-15
C56 trunk_48 0 1.559496e-15
C57 trunk_49 0 1.559886e-15
C58 trunk_50 0 1.559691e-15
C59 trunk_51 0 1.559691e-15
C60 trunk_52 0 1.559691e-15
C61 trunk_53 0 1.559691e-15
C62 trunk_54 0 1.559691e-15
C63 trunk_55 0 1.559691e-15
C64 trunk_56 0 1.559691e-15
C65 trunk_57 0 1.559691e-15
C66 trunk_58 0 1.559691e-15
C67 trunk_59 0 1.559691e-15
C68 trunk_60 0 1.559691e-15
C69 trunk_61 0 1.559691e-15
C70 trunk_62 0 1.559691e-15
C71 trunk_63 0 1.559691e-15
C72 trunk_64 0 1.559691e-15
C73 trunk_65 0 1.559691e-15
C74 trunk_66 0 1.559691e-15
C75 trunk_67 0 1.559691e-15
C76 trunk_68 0 1.559691e-15
C77 trunk_69 0 1.559691e-15
C78 trunk_70 0 1.559691e-15
C79 trunk_71 0 1.559691e-15
C80 trunk_72 0 1.560471e-15
C81 trunk_73 0 1.558910e-15
C82 trunk_74 0 1.559691e-15
C83 trunk_75 0 1.559691e-15
C84 trunk_76 0 1.559691e-15
C85 trunk_77 0 1.559691e-15
C86 trunk_78 0 1.559691e-15
C87 trunk_79 0 1.559691e-15
C88 trunk_80 0 1.559691e-15
C89 trunk_81 0 1.559691e-15
C90 trunk_82 0 1.559691e-15
C91 trunk_83 0 1.559691e-15
C92 trunk_84 0 1.559691e-15
C93 trunk_85 0 1.559691e-15
C94 trunk_86 0 1.559691e-15
C95 trunk_87 0 1.559691e-15
C96 trunk_88 0 1.559691e-15
C97 trunk_89 0 1.559691e-15
C98 trunk_90 0 1.559691e-15
C99 trunk_91 0 1.559691e-15
C100 trunk_92 0 1.559691e-15
C101 trunk_93 0 1.559691e-15
C102 trunk_94 0 1.559691e-15
C103 trunk_95 0 1.559691e-15
C104 trunk_96 0 1.837786e-15
.ends sdlclkp4_fan4_2000um__nom
.subckt sdlclkp4_fan4_2000um__max drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 37.8542
R2 n1 s1_CLK 17.4921
R3 n1 trunk_24 20.6936
R4 n1 trunk_25 20.735
R5 n2 s2_CLK 17.8442
R6 n2 trunk_48 20.7091
R7 n2 trunk_49 20.7195
R8 n3 s3_GATE 17.4921
R9 n3 trunk_72 20.735
R10 n3 trunk_73 20.6936
R11 s4_CLK trunk_96 38.5948
R12 trunk_1 trunk_2 20.7143
R13 trunk_2 trunk_3 20.7143
R14 trunk_3 trunk_4 20.7143
R15 trunk_4 trunk_5 20.7143
R16 trunk_5 trunk_6 20.7143
R17 trunk_6 trunk_7 20.7143
R18 trunk_7 trunk_8 20.7143
R19 trunk_8 trunk_9 20.7143
R20 trunk_9 trunk_10 20.7143
R21 trunk_10 trunk_11 20.7143
R22 trunk_11 trunk_12 20.7143
R23 trunk_12 trunk_13 20.7143
R24 trunk_13 trunk_14 20.7143
R25 trunk_14 trunk_15 20.7143
R26 trunk_15 trunk_16 20.7143
R27 trunk_16 trunk_17 20.7143
R28 trunk_17 trunk_18 20.7143
R29 trunk_18 trunk_19 20.7143
R30 trunk_19 trunk_20 20.7143
R31 trunk_20 trunk_21 20.7143
R32 trunk_21 trunk_22 20.7143
R33 trunk_22 trunk_23 20.7143
R34 trunk_23 trunk_24 20.7143
R35 trunk_25 trunk_26 20.7143
R36 trunk_26 trunk_27 20.7143
R37 trunk_27 trunk_28 20.7143
R38 trunk_28 trunk_29 20.7143
R39 trunk_29 trunk_30 20.7143
R40 trunk_30 trunk_31 20.7143
R41 trunk_31 trunk_32 20.7143
R42 trunk_32 trunk_33 20.7143
R43 trunk_33 trunk_34 20.7143
R44 trunk_34 trunk_35 20.7143
R45 trunk_35 trunk_36 20.7143
R46 trunk_36 trunk_37 20.7143
R47 trunk_37 trunk_38 20.7143
R48 trunk_38 trunk_39 20.7143
R49 trunk_39 trunk_40 20.7143
R50 trunk_40 trunk_41 20.7143
R51 trunk_41 trunk_42 20.7143
R52 trunk_42 trunk_43 20.7143
R53 trunk_43 trunk_44 20.7143
R54 trunk_44 trunk_45 20.7143
R55 trunk_45 trunk_46 20.7143
R56 trunk_46 trunk_47 20.7143
R57 trunk_47 trunk_48 20.7143
R58 trunk_49 trunk_50 20.7143
R59 trunk_50 trunk_51 20.7143
R60 trunk_51 trunk_52 20.7143
R61 trunk_52 trunk_53 20.7143
R62 trunk_53 trunk_54 20.7143
R63 trunk_54 trunk_55 20.7143
R64 trunk_55 trunk_56 20.7143
R65 trunk_56 trunk_57 20.7143
R66 trunk_57 trunk_58 20.7143
R67 trunk_58 trunk_59 20.7143
R68 trunk_59 trunk_60 20.7143
R69 trunk_60 trunk_61 20.7143
R70 trunk_61 trunk_62 20.7143
R71 trunk_62 trunk_63 20.7143
R72 trunk_63 trunk_64 20.7143
R73 trunk_64 trunk_65 20.7143
R74 trunk_65 trunk_66 20.7143
R75 trunk_66 trunk_67 20.7143
R76 trunk_67 trunk_68 20.7143
R77 trunk_68 trunk_69 20.7143
R78 trunk_69 trunk_70 20.7143
R79 trunk_70 trunk_71 20.7143
R80 trunk_71 trunk_72 20.7143
R81 trunk_73 trunk_74 20.7143
R82 trunk_74 trunk_75 20.7143
R83 trunk_75 trunk_76 20.7143
R84 trunk_76 trunk_77 20.7143
R85 trunk_77 trunk_78 20.7143
R86 trunk_78 trunk_79 20.7143
R87 trunk_79 trunk_80 20.7143
R88 trunk_80 trunk_81 20.7143
R89 trunk_81 trunk_82 20.7143
R90 trunk_82 trunk_83 20.7143
R91 trunk_83 trunk_84 20.7143
R92 trunk_84 trunk_85 20.7143
R93 trunk_85 trunk_86 20.7143
R94 trunk_86 trunk_87 20.7143
R95 trunk_87 trunk_88 20.7143
R96 trunk_88 trunk_89 20.7143
R97 trunk_89 trunk_90 20.7143
R98 trunk_90 trunk_91 20.7143
R99 trunk_91 trunk_92 20.7143
R100 trunk_92 trunk_93 20.7143
R101 trunk_93 trunk_94 20.7143
R102 trunk_94 trunk_95 20.7143
R103 trunk_95 trunk_96 20.7143
C1 drv_GCLK 0 7.137723e-16
C2 n1 0 2.162433e-15
C3 n2 0 2.189515e-15
C4 n3 0 2.162433e-15
C5 s1_CLK 0 1.982279e-16
C6 s2_CLK 0 2.080096e-16
C7 s3_GATE 0 1.527355e-16
C8 s4_CLK 0 8.768650e-16
C9 trunk_1 0 2.445464e-15
C10 trunk_2 0 1.907662e-15
C11 trunk_3 0 1.907662e-15
C12 trunk_4 0 1.907662e-15
C13 trunk_5 0 1.907662e-15
C14 trunk_6 0 1.907662e-15
C15 trunk_7 0 1.907662e-15
C16 trunk_8 0 1.907662e-15
C17 trunk_9 0 1.907662e-15
C18 trunk_10 0 1.907662e-15
C19 trunk_11 0 1.907662e-15
C20 trunk_12 0 1.907662e-15
C21 trunk_13 0 1.907662e-15
C22 trunk_14 0 1.907662e-15
C23 trunk_15 0 1.907662e-15
C24 trunk_16 0 1.907662e-15
C25 trunk_17 0 1.907662e-15
C26 trunk_18 0 1.907662e-15
C27 trunk_19 0 1.907662e-15
C28 trunk_20 0 1.907662e-15
C29 trunk_21 0 1.907662e-15
C30 trunk_22 0 1.907662e-15
C31 trunk_23 0 1.907662e-15
C32 trunk_24 0 1.906708e-15
C33 trunk_25 0 1.908615e-15
C34 trunk_26 0 1.907662e-15
C35 trunk_27 0 1.907662e-15
C36 trunk_28 0 1.907662e-15
C37 trunk_29 0 1.907662e-15
C38 trunk_30 0 1.907662e-15
C39 trunk_31 0 1.907662e-15
C40 trunk_32 0 1.907662e-15
C41 trunk_33 0 1.907662e-15
C42 trunk_34 0 1.907662e-15
C43 trunk_35 0 1.907662e-15
C44 trunk_36 0 1.907662e-15
C45 trunk_37 0 1.907662e-15
C46 trunk_38 0 1.907662e-15
C47 trunk_39 0 1.907662e-15
C48 trunk_40 0 1.907662e-15
C49 trunk_41 0 1.907662e-15
C50 trunk_42 0 1.907662e-15
C51 trunk_43 0 1.907662e-15
C52 trunk_44 0 1.907662e-15
C53 trunk_45 0 1.907662e-15
C54 trunk_46 0 1.907662e-15
C55 trunk_47 0 1.907662e-15
C56 trunk_48 0 1.907425e-15
C57 trunk_49 0 1.907899e-15
C58 trunk_50 0 1.907662e-15
C59 trunk_51 0 1.907662e-15
C60 trunk_52 0 1.907662e-15
C61 trunk_53 0 1.907662e-15
C62 trunk_54 0 1.907662e-15
C63 trunk_55 0 1.907662e-15
C64 trunk_56 0 1.907662e-15
C65 trunk_57 0 1.907662e-15
C66 trunk_58 0 1.907662e-15
C67 trunk_59 0 1.907662e-15
C68 trunk_60 0 1.907662e-15
C69 trunk_61 0 1.907662e-15
C70 trunk_62 0 1.907662e-15
C71 trunk_63 0 1.907662e-15
C72 trunk_64 0 1.907662e-15
C73 trunk_65 0 1.907662e-15
C74 trunk_66 0 1.907662e-15
C75 trunk_67 0 1.907662e-15
C76 trunk_68 0 1.907662e-15
C77 trunk_69 0 1.907662e-15
C78 trunk_70 0 1.907662e-15
C79 trunk_71 0 1.907662e-15
C80 trunk_72 0 1.908615e-15
C81 trunk_73 0 1.906708e-15
C82 trunk_74 0 1.907662e-15
C83 trunk_75 0 1.907662e-15
C84 trunk_76 0 1.907662e-15
C85 trunk_77 0 1.907662e-15
C86 trunk_78 0 1.907662e-15
C87 trunk_79 0 1.907662e-15
C88 trunk_80 0 1.907662e-15
C89 trunk_81 0 1.907662e-15
C90 trunk_82 0 1.907662e-15
C91 trunk_83 0 1.907662e-15
C92 trunk_84 0 1.907662e-15
C93 trunk_85 0 1.907662e-15
C94 trunk_86 0 1.907662e-15
C95 trunk_87 0 1.907662e-15
C96 trunk_88 0 1.907662e-15
C97 trunk_89 0 1.907662e-15
C98 trunk_90 0 1.907662e-15
C99 trunk_91 0 1.907662e-15
C100 trunk_92 0 1.907662e-15
C101 trunk_93 0 1.907662e-15
C102 trunk_94 0 1.907662e-15
C103 trunk_95 0 1.907662e-15
C104 trunk_96 0 2.484506e-15
.ends sdlclkp4_fan4_2000um__max
.subckt sdlclkp4_fan4_2000um__min drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 18.5496
R2 n1 s1_CLK 3.80462
R3 n1 trunk_24 14.985
R4 n1 trunk_25 15.015
R5 n2 s2_CLK 4.05962
R6 n2 trunk_48 14.9963
R7 n2 trunk_49 15.0037
R8 n3 s3_GATE 3.80462
R9 n3 trunk_72 15.015
R10 n3 trunk_73 14.985
R11 s4_CLK trunk_96 19.0859
R12 trunk_1 trunk_2 15
R13 trunk_2 trunk_3 15
R14 trunk_3 trunk_4 15
R15 trunk_4 trunk_5 15
R16 trunk_5 trunk_6 15
R17 trunk_6 trunk_7 15
R18 trunk_7 trunk_8 15
R19 trunk_8 trunk_9 15
R20 trunk_9 trunk_10 15
R21 trunk_10 trunk_11 15
R22 trunk_11 trunk_12 15
R23 trunk_12 trunk_13 15
R24 trunk_13 trunk_14 15
R25 trunk_14 trunk_15 15
R26 trunk_15 trunk_16 15
R27 trunk_16 trunk_17 15
R28 trunk_17 trunk_18 15
R29 trunk_18 trunk_19 15
R30 trunk_19 trunk_20 15
R31 trunk_20 trunk_21 15
R32 trunk_21 trunk_22 15
R33 trunk_22 trunk_23 15
R34 trunk_23 trunk_24 15
R35 trunk_25 trunk_26 15
R36 trunk_26 trunk_27 15
R37 trunk_27 trunk_28 15
R38 trunk_28 trunk_29 15
R39 trunk_29 trunk_30 15
R40 trunk_30 trunk_31 15
R41 trunk_31 trunk_32 15
R42 trunk_32 trunk_33 15
R43 trunk_33 trunk_34 15
R44 trunk_34 trunk_35 15
R45 trunk_35 trunk_36 15
R46 trunk_36 trunk_37 15
R47 trunk_37 trunk_38 15
R48 trunk_38 trunk_39 15
R49 trunk_39 trunk_40 15
R50 trunk_40 trunk_41 15
R51 trunk_41 trunk_42 15
R52 trunk_42 trunk_43 15
R53 trunk_43 trunk_44 15
R54 trunk_44 trunk_45 15
R55 trunk_45 trunk_46 15
R56 trunk_46 trunk_47 15
R57 trunk_47 trunk_48 15
R58 trunk_49 trunk_50 15
R59 trunk_50 trunk_51 15
R60 trunk_51 trunk_52 15
R61 trunk_52 trunk_53 15
R62 trunk_53 trunk_54 15
R63 trunk_54 trunk_55 15
R64 trunk_55 trunk_56 15
R65 trunk_56 trunk_57 15
R66 trunk_57 trunk_58 15
R67 trunk_58 trunk_59 15
R68 trunk_59 trunk_60 15
R69 trunk_60 trunk_61 15
R70 trunk_61 trunk_62 15
R71 trunk_62 trunk_63 15
R72 trunk_63 trunk_64 15
R73 trunk_64 trunk_65 15
R74 trunk_65 trunk_66 15
R75 trunk_66 trunk_67 15
R76 trunk_67 trunk_68 15
R77 trunk_68 trunk_69 15
R78 trunk_69 trunk_70 15
R79 trunk_70 trunk_71 15
R80 trunk_71 trunk_72 15
R81 trunk_73 trunk_74 15
R82 trunk_74 trunk_75 15
R83 trunk_75 trunk_76 15
R84 trunk_76 trunk_77 15
R85 trunk_77 trunk_78 15
R86 trunk_78 trunk_79 15
R87 trunk_79 trunk_80 15
R88 trunk_80 trunk_81 15
R89 trunk_81 trunk_82 15
R90 trunk_82 trunk_83 15
R91 trunk_83 trunk_84 15
R92 trunk_84 trunk_85 15
R93 trunk_85 trunk_86 15
R94 trunk_86 trunk_87 15
R95 trunk_87 trunk_88 15
R96 trunk_88 trunk_89 15
R97 trunk_89 trunk_90 15
R98 trunk_90 trunk_91 15
R99 trunk_91 trunk_92 15
R100 trunk_92 trunk_93 15
R101 trunk_93 trunk_94 15
R102 trunk_94 trunk_95 15
R103 trunk_95 trunk_96 15
C1 drv_GCLK 0 7.528161e-16
C2 n1 0 1.485003e-15
C3 n2 0 1.498247e-15
C4 n3 0 1.485003e-15
C5 s1_CLK 0 1.767055e-16
C6 s2_CLK 0 1.959046e-16
C7 s3_GATE 0 1.439472e-16
C8 s4_CLK 0 8.511806e-16
C9 trunk_1 0 1.497550e-15
C10 trunk_2 0 1.343626e-15
C11 trunk_3 0 1.343626e-15
C12 trunk_4 0 1.343626e-15
C13 trunk_5 0 1.343626e-15
C14 trunk_6 0 1.343626e-15
C15 trunk_7 0 1.343626e-15
C16 trunk_8 0 1.343626e-15
C17 trunk_9 0 1.343626e-15
C18 trunk_10 0 1.343626e-15
C19 trunk_11 0 1.343626e-15
C20 trunk_12 0 1.343626e-15
C21 trunk_13 0 1.343626e-15
C22 trunk_14 0 1.343626e-15
C23 trunk_15 0 1.343626e-15
C24 trunk_16 0 1.343626e-15
C25 trunk_17 0 1.343626e-15
C26 trunk_18 0 1.343626e-15
C27 trunk_19 0 1.343626e-15
C28 trunk_20 0 1.343626e-15
C29 trunk_21 0 1.343626e-15
C30 trunk_22 0 1.343626e-15
C31 trunk_23 0 1.343626e-15
C32 trunk_24 0 1.342952e-15
C33 trunk_25 0 1.344295e-15
C34 trunk_26 0 1.343626e-15
C35 trunk_27 0 1.343626e-15
C36 trunk_28 0 1.343626e-15
C37 trunk_29 0 1.343626e-15
C38 trunk_30 0 1.343626e-15
C39 trunk_31 0 1.343626e-15
C40 trunk_32 0 1.343626e-15
C41 trunk_33 0 1.343626e-15
C42 trunk_34 0 1.343626e-15
C43 trunk_35 0 1.343626e-15
C44 trunk_36 0 1.343626e-15
C45 trunk_37 0 1.343626e-15
C46 trunk_38 0 1.343626e-15
C47 trunk_39 0 1.343626e-15
C48 trunk_40 0 1.343626e-15
C49 trunk_41 0 1.343626e-15
C50 trunk_42 0 1.343626e-15
C51 trunk_43 0 1.343626e-15
C52 trunk_44 0 1.343626e-15
C53 trunk_45 0 1.343626e-15
C54 trunk_46 0 1.343626e-15
C55 trunk_47 0 1.343626e-15
C56 trunk_48 0 1.343455e-15
C57 trunk_49 0 1.343792e-15
C58 trunk_50 0 1.343626e-15
C59 trunk_51 0 1.343626e-15
C60 trunk_52 0 1.343626e-15
C61 trunk_53 0 1.343626e-15
C62 trunk_54 0 1.343626e-15
C63 trunk_55 0 1.343626e-15
C64 trunk_56 0 1.343626e-15
C65 trunk_57 0 1.343626e-15
C66 trunk_58 0 1.343626e-15
C67 trunk_59 0 1.343626e-15
C68 trunk_60 0 1.343626e-15
C69 trunk_61 0 1.343626e-15
C70 trunk_62 0 1.343626e-15
C71 trunk_63 0 1.343626e-15
C72 trunk_64 0 1.343626e-15
C73 trunk_65 0 1.343626e-15
C74 trunk_66 0 1.343626e-15
C75 trunk_67 0 1.343626e-15
C76 trunk_68 0 1.343626e-15
C77 trunk_69 0 1.343626e-15
C78 trunk_70 0 1.343626e-15
C79 trunk_71 0 1.343626e-15
C80 trunk_72 0 1.344295e-15
C81 trunk_73 0 1.342952e-15
C82 trunk_74 0 1.343626e-15
C83 trunk_75 0 1.343626e-15
C84 trunk_76 0 1.343626e-15
C85 trunk_77 0 1.343626e-15
C86 trunk_78 0 1.343626e-15
C87 trunk_79 0 1.343626e-15
C88 trunk_80 0 1.343626e-15
C89 trunk_81 0 1.343626e-15
C90 trunk_82 0 1.343626e-15
C91 trunk_83 0 1.343626e-15
C92 trunk_84 0 1.343626e-15
C93 trunk_85 0 1.343626e-15
C94 trunk_86 0 1.343626e-15
C95 trunk_87 0 1.343626e-15
C96 trunk_88 0 1.343626e-15
C97 trunk_89 0 1.343626e-15
C98 trunk_90 0 1.343626e-15
C99 trunk_91 0 1.343626e-15
C100 trunk_92 0 1.343626e-15
C101 trunk_93 0 1.343626e-15
C102 trunk_94 0 1.343626e-15
C103 trunk_95 0 1.343626e-15
C104 trunk_96 0 1.521838e-15
.ends sdlclkp4_fan4_2000um__min
.end
