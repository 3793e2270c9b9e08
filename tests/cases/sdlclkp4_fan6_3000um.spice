* sdlclkp4_fan6_3000um: sky130_fd_sc_hd__sdlclkp_4 driving 6 sink(s) over 3018.6 um of route
* trunk met2 3000.075 um long, 0.140 um wide, labelled every 20 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
* nom: the route adds 236.4415 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 133.1  a_109_47# 8.293  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 34.59  a_101319_1501# 46.78  a_101401_1501# 18.92  a_101402_1141# 146.3  a_101485_1501# 15.6  a_101591_1501# 13.6
*     a_101632_1301# 7.293  a_101759_1135# 1.585  a_101778_1501# 0.1142  a_101806_1295# 3.07  a_101851_1135# 7.446  a_101935_1135# 0.8289
*     a_101952_1501# 0.1105  a_101998_1109# 3.82  a_102231_1135# 6.819  a_102324_1135# 0.714  a_102328_1513# 0.2114  a_102390_1109# 4.901
*     a_102647_1135# 6.749  a_102731_1135# 0.7253  a_102776_1513# 0.3645  a_102818_1109# 9.647  a_103150_1135# 3.294  a_201323_47# 41.14
*     a_201405_47# 15.8  a_201405_363# 141.3  a_201489_47# 18.92  a_201627_260# 12.86  a_201744_47# 4.605  a_201839_47# 7.884
*     a_201935_47# 0.5812  a_201947_413# 3.837  a_202057_289# 7.09  a_202101_47# 0.2859  a_202143_21# 4.773  a_202404_47# 8.005
*     a_202513_47# 0.1148  a_202566_413# 0.1525  a_202579_21# 7.131  a_202758_47# 0.2348  a_203057_47# 3.027  a_301327_1141# 47.42
*     a_301409_1141# 137.5  a_301409_1501# 17.51  a_301493_1141# 20.36  a_301586_1299# 6.39  a_301681_1135# 5.156  a_301766_1135# 8.523
*     a_301861_1135# 1.032  a_301892_1513# 0.3528  a_301934_1109# 6.045  a_302191_1135# 7.864  a_302275_1135# 0.7987  a_302317_1513# 0.2346
*     a_302359_1109# 12.25  a_302684_1135# 3.696  a_302790_1135# 6.098  a_302969_1135# 3.421  a_401331_47# 59.39  a_401413_47# 12.57
*     a_401413_363# 114.7  a_401497_47# 13.13  a_401602_175# 2.939  a_401603_47# 8.865  a_401769_47# 0.4267  a_401769_369# 2.078
*     a_401864_47# 8.102  a_401948_413# 0.6495  a_401963_47# 0.1614  a_402017_21# 9.578  a_402324_47# 3.916  a_501335_1141# 41.14
*     a_501417_1141# 141.3  a_501417_1501# 15.8  a_501501_1141# 18.92  a_501639_1306# 12.86  a_501756_1501# 4.605  a_501851_1513# 7.884
*     a_501947_1513# 0.5812  a_501959_1135# 3.837  a_502069_1109# 7.09  a_502113_1501# 0.2859  a_502155_1413# 4.773  a_502416_1513# 8.005
*     a_502525_1513# 0.1148  a_502578_1135# 0.1525  a_502591_1439# 7.131  a_502770_1501# 0.2348  a_503069_1135# 3.027  a_601339_47# 36.97
*     a_601421_47# 10.66  a_601422_363# 74.6  a_601505_47# 7.403  a_601611_47# 7.836  a_601652_277# 3.87  a_601779_369# 0.7188
*     a_601826_271# 1.498  a_601871_369# 1.901  a_601955_369# 0.3127  a_602018_21# 1.697  a_602251_413# 1.246  a_602344_413# 0.1578
*     a_602410_183# 0.6782  a_602667_413# 0.6757  a_602751_413# 0.09683  a_602838_315# 0.3268  w_101254_1050# 30.14  w_201258_261# 44.29
*     w_301262_1050# 25.42  w_401266_261# 29.75  w_501270_1050# 44.29  w_601274_261# 16.19  w_n38_261# 30.68
* max: the route adds 289.1251 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 197.9  a_109_47# 7.456  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 48.84  a_101319_1501# 57.23  a_101401_1501# 16.7  a_101402_1141# 188  a_101485_1501# 16.71  a_101591_1501# 14.2
*     a_101632_1301# 7.937  a_101759_1135# 1.948  a_101778_1501# 0.1195  a_101806_1295# 3.2  a_101851_1135# 7.616  a_101935_1135# 0.9862
*     a_101952_1501# 0.1163  a_101998_1109# 3.726  a_102231_1135# 6.998  a_102324_1135# 0.8596  a_102328_1513# 0.2214  a_102390_1109# 5.042
*     a_102647_1135# 6.879  a_102731_1135# 0.893  a_102776_1513# 0.3828  a_102818_1109# 10.15  a_103150_1135# 3.316  a_201323_47# 54.49
*     a_201405_47# 13.61  a_201405_363# 184.5  a_201489_47# 17.95  a_201627_260# 13.8  a_201744_47# 4.698  a_201839_47# 7.979
*     a_201935_47# 0.6106  a_201947_413# 4.182  a_202057_289# 7.202  a_202101_47# 0.3004  a_202143_21# 4.569  a_202404_47# 8.117
*     a_202513_47# 0.1213  a_202566_413# 0.1827  a_202579_21# 7.247  a_202758_47# 0.2473  a_203057_47# 3.12  a_301327_1141# 58.4
*     a_301409_1141# 181.1  a_301409_1501# 15.53  a_301493_1141# 20.23  a_301586_1299# 6.985  a_301681_1135# 5.317  a_301766_1135# 8.749
*     a_301861_1135# 1.246  a_301892_1513# 0.3703  a_301934_1109# 6.154  a_302191_1135# 7.905  a_302275_1135# 0.9659  a_302317_1513# 0.2458
*     a_302359_1109# 12.49  a_302684_1135# 3.654  a_302790_1135# 6.145  a_302969_1135# 3.416  a_401331_47# 72.96  a_401413_47# 10.89
*     a_401413_363# 163.2  a_401497_47# 13.05  a_401602_175# 3.38  a_401603_47# 9.572  a_401769_47# 0.4482  a_401769_369# 2.545
*     a_401864_47# 8.36  a_401948_413# 0.7775  a_401963_47# 0.1688  a_402017_21# 9.859  a_402324_47# 3.972  a_501335_1141# 54.49
*     a_501417_1141# 184.5  a_501417_1501# 13.61  a_501501_1141# 17.95  a_501639_1306# 13.8  a_501756_1501# 4.698  a_501851_1513# 7.979
*     a_501947_1513# 0.6106  a_501959_1135# 4.182  a_502069_1109# 7.202  a_502113_1501# 0.3004  a_502155_1413# 4.569  a_502416_1513# 8.117
*     a_502525_1513# 0.1213  a_502578_1135# 0.1827  a_502591_1439# 7.247  a_502770_1501# 0.2473  a_503069_1135# 3.12  a_601339_47# 48.06
*     a_601421_47# 10.07  a_601422_363# 130  a_601505_47# 8.783  a_601611_47# 8.319  a_601652_277# 4.341  a_601779_369# 0.8528
*     a_601826_271# 1.526  a_601871_369# 1.825  a_601955_369# 0.3406  a_602018_21# 1.545  a_602251_413# 1.12  a_602344_413# 0.1561
*     a_602410_183# 0.6041  a_602667_413# 0.5823  a_602751_413# 0.09225  a_602838_315# 0.2871  w_101254_1050# 40.18  w_201258_261# 58.64
*     w_301262_1050# 34.47  w_401266_261# 41.04  w_501270_1050# 58.64  w_601274_261# 22.53  w_n38_261# 41.85
* min: the route adds 203.7356 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 105  a_109_47# 7.613  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 25.38  a_101319_1501# 38.38  a_101401_1501# 19.35  a_101402_1141# 132  a_101485_1501# 14.17  a_101591_1501# 12.3
*     a_101632_1301# 6.415  a_101759_1135# 1.28  a_101778_1501# 0.105  a_101806_1295# 2.765  a_101851_1135# 6.959  a_101935_1135# 0.6894
*     a_101952_1501# 0.101  a_101998_1109# 3.703  a_102231_1135# 6.344  a_102324_1135# 0.5939  a_102328_1513# 0.1944  a_102390_1109# 4.551
*     a_102647_1135# 6.314  a_102731_1135# 0.5932  a_102776_1513# 0.3343  a_102818_1109# 8.692  a_103150_1135# 3.095  a_201323_47# 32.13
*     a_201405_47# 16.14  a_201405_363# 126.3  a_201489_47# 18.74  a_201627_260# 11.32  a_201744_47# 4.28  a_201839_47# 7.366
*     a_201935_47# 0.5326  a_201947_413# 3.417  a_202057_289# 6.668  a_202101_47# 0.262  a_202143_21# 4.779  a_202404_47# 7.478
*     a_202513_47# 0.1046  a_202566_413# 0.1271  a_202579_21# 6.681  a_202758_47# 0.2147  a_203057_47# 2.812  a_301327_1141# 38.52
*     a_301409_1141# 122.2  a_301409_1501# 17.76  a_301493_1141# 19.39  a_301586_1299# 5.566  a_301681_1135# 4.719  a_301766_1135# 7.9
*     a_301861_1135# 0.8472  a_301892_1513# 0.3237  a_301934_1109# 5.659  a_302191_1135# 7.454  a_302275_1135# 0.6623  a_302317_1513# 0.2156
*     a_302359_1109# 11.39  a_302684_1135# 3.543  a_302790_1135# 5.736  a_302969_1135# 3.224  a_401331_47# 53.76  a_401413_47# 12.49
*     a_401413_363# 97.25  a_401497_47# 12.56  a_401602_175# 2.461  a_401603_47# 7.78  a_401769_47# 0.3911  a_401769_369# 1.683
*     a_401864_47# 7.456  a_401948_413# 0.5379  a_401963_47# 0.1486  a_402017_21# 8.813  a_402324_47# 3.686  a_501335_1141# 32.13
*     a_501417_1141# 126.3  a_501417_1501# 16.14  a_501501_1141# 18.74  a_501639_1306# 11.32  a_501756_1501# 4.28  a_501851_1513# 7.366
*     a_501947_1513# 0.5326  a_501959_1135# 3.417  a_502069_1109# 6.668  a_502113_1501# 0.262  a_502155_1413# 4.779  a_502416_1513# 7.478
*     a_502525_1513# 0.1046  a_502578_1135# 0.1271  a_502591_1439# 6.681  a_502770_1501# 0.2147  a_503069_1135# 2.812  a_601339_47# 28.43
*     a_601421_47# 9.732  a_601422_363# 54.36  a_601505_47# 6.075  a_601611_47# 6.966  a_601652_277# 3.301  a_601779_369# 0.5953
*     a_601826_271# 1.372  a_601871_369# 1.891  a_601955_369# 0.2774  a_602018_21# 1.741  a_602251_413# 1.316  a_602344_413# 0.1535
*     a_602410_183# 0.7189  a_602667_413# 0.7466  a_602751_413# 0.09817  a_602838_315# 0.3487  w_101254_1050# 23.61  w_201258_261# 34.98
*     w_301262_1050# 19.72  w_401266_261# 22.86  w_501270_1050# 34.98  w_601274_261# 12.48  w_n38_261# 23.73
.subckt sdlclkp4_fan6_3000um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 24.2019
R2 n1 s1_CLK 6.95192
R3 n1 trunk_24 17.8348
R4 n1 trunk_25 17.8795
R5 n2 s2_CLK 6.64835
R6 n2 trunk_48 17.8571
R7 n2 trunk_49 17.8571
R8 n3 s3_CLK 6.95192
R9 n3 trunk_72 17.8705
R10 n3 trunk_73 17.8438
R11 n4 s4_GATE 6.64835
R12 n4 trunk_96 17.8929
R13 n4 trunk_97 17.8214
R14 n5 s5_CLK 6.64835
R15 n5 trunk_120 17.9107
R16 n5 trunk_121 17.8036
R17 s6_CLK trunk_144 24.876
R18 trunk_1 trunk_2 17.8571
R19 trunk_2 trunk_3 17.8571
R20 trunk_3 trunk_4 17.8571
R21 trunk_4 trunk_5 17.8571
R22 trunk_5 trunk_6 17.8571
R23 trunk_6 trunk_7 17.8571
R24 trunk_7 trunk_8 17.8571
R25 trunk_8 trunk_9 17.8571
R26 trunk_9 trunk_10 17.8571
R27 trunk_10 trunk_11 17.8571
R28 trunk_11 trunk_12 17.8571
R29 trunk_12 trunk_13 17.8571
R30 trunk_13 trunk_14 17.8571
R31 trunk_14 trunk_15 17.8571
R32 trunk_15 trunk_16 17.8571
R33 trunk_16 trunk_17 17.8571
R34 trunk_17 trunk_18 17.8571
R35 trunk_18 trunk_19 17.8571
R36 trunk_19 trunk_20 17.8571
R37 trunk_20 trunk_21 17.8571
R38 trunk_21 trunk_22 17.8571
R39 trunk_22 trunk_23 17.8571
R40 trunk_23 trunk_24 17.8571
R41 trunk_25 trunk_26 17.8571
R42 trunk_26 trunk_27 17.8571
R43 trunk_27 trunk_28 17.8571
R44 trunk_28 trunk_29 17.8571
R45 trunk_29 trunk_30 17.8571
R46 trunk_30 trunk_31 17.8571
R47 trunk_31 trunk_32 17.8571
R48 trunk_32 trunk_33 17.8571
R49 trunk_33 trunk_34 17.8571
R50 trunk_34 trunk_35 17.8571
R51 trunk_35 trunk_36 17.8571
R52 trunk_36 trunk_37 17.8571
R53 trunk_37 trunk_38 17.8571
R54 trunk_38 trunk_39 17.8571
R55 trunk_39 trunk_40 17.8571
R56 trunk_40 trunk_41 17.8571
R57 trunk_41 trunk_42 17.8571
R58 trunk_42 trunk_43 17.8571
R59 trunk_43 trunk_44 17.8571
R60 trunk_44 trunk_45 17.8571
R61 trunk_45 trunk_46 17.8571
R62 trunk_46 trunk_47 17.8571
R63 trunk_47 trunk_48 17.8571
R64 trunk_49 trunk_50 17.8571
R65 trunk_50 trunk_51 17.8571
R66 trunk_51 trunk_52 17.8571
R67 trunk_52 trunk_53 17.8571
R68 trunk_53 trunk_54 17.8571
R69 trunk_54 trunk_55 17.8571
R70 trunk_55 trunk_56 17.8571
R71 trunk_56 trunk_57 17.8571
R72 trunk_57 trunk_58 17.8571
R73 trunk_58 trunk_59 17.8571
R74 trunk_59 trunk_60 17.8571
R75 trunk_60 trunk_61 17.8571
R76 trunk_61 trunk_62 17.8571
R77 trunk_62 trunk_63 17.8571
R78 trunk_63 trunk_64 17.8571
R79 trunk_64 trunk_65 17.8571
R80 trunk_65 trunk_66 17.8571
R81 trunk_66 trunk_67 17.8571
R82 trunk_67 trunk_68 17.8571
R83 trunk_68 trunk_69 17.8571
R84 trunk_69 trunk_70 17.8571
R85 trunk_70 trunk_71 17.8571
R86 trunk_71 trunk_72 17.8571
R87 trunk_73 trunk_74 17.8571
R88 trunk_74 trunk_75 17.8571
R89 trunk_75 trunk_76 17.8571
R90 trunk_76 trunk_77 17.8571
R91 trunk_77 trunk_78 17.8571
R92 trunk_78 trunk_79 17.8571
R93 trunk_79 trunk_80 17.8571
R94 trunk_80 trunk_81 17.8571
R95 trunk_81 trunk_82 17.8571
R96 trunk_82 trunk_83 17.8571
R97 trunk_83 trunk_84 17.8571
R98 trunk_84 trunk_85 17.8571
R99 trunk_85 trunk_86 17.8571
R100 trunk_86 trunk_87 17.8571
R101 trunk_87 trunk_88 17.8571
R102 trunk_88 trunk_89 17.8571
R103 trunk_89 trunk_90 17.8571
R104 trunk_90 trunk_91 17.8571
R105 trunk_91 trunk_92 17.8571
R106 trunk_92 trunk_93 17.8571
R107 trunk_93 trunk_94 17.8571
R108 trunk_94 trunk_95 17.8571
R109 trunk_95 trunk_96 17.8571
R110 trunk_97 trunk_98 17.8571
R111 trunk_98 trunk_99 17.8571
R112 trunk_99 trunk_100 17.8571
R113 trunk_100 trunk_101 17.8571
R114 trunk_101 trunk_102 17.8571
R115 trunk_102 trunk_103 17.8571
R116 trunk_103 trunk_104 17.8571
R117 trunk_104 trunk_105 17.8571
R118 trunk_105 trunk_106 17.8571
R119 trunk_106 trunk_107 17.8571
R120 trunk_107 trunk_108 17.8571
R121 trunk_108 trunk_109 17.8571
R122 trunk_109 trunk_110 17.8571
R123 trunk_110 trunk_111 17.8571
R124 trunk_111 trunk_112 17.8571
R125 trunk_112 trunk_113 17.8571
R126 trunk_113 trunk_114 17.8571
R127 trunk_114 trunk_115 17.8571
R128 trunk_115 trunk_116 17.8571
R129 trunk_116 trunk_117 17.8571
R130 trunk_117 trunk_118 17.8571
R131 trunk_118 trunk_119 17.8571
R132 trunk_119 trunk_120 17.8571
R133 trunk_121 trunk_122 17.8571
R134 trunk_122 trunk_123 17.8571
R135 trunk_123 trunk_124 17.8571
R136 trunk_124 trunk_125 17.8571
R137 trunk_125 trunk_126 17.8571
R138 trunk_126 trunk_127 17.8571
R139 trunk_127 trunk_128 17.8571
R140 trunk_128 trunk_129 17.8571
R141 trunk_129 trunk_130 17.8571
R142 trunk_130 trunk_131 17.8571
R143 trunk_131 trunk_132 17.8571
R144 trunk_132 trunk_133 17.8571
R145 trunk_133 trunk_134 17.8571
R146 trunk_134 trunk_135 17.8571
R147 trunk_135 trunk_136 17.8571
R148 trunk_136 trunk_137 17.8571
R149 trunk_137 trunk_138 17.8571
R150 trunk_138 trunk_139 17.8571
R151 trunk_139 trunk_140 17.8571
R152 trunk_140 trunk_141 17.8571
R153 trunk_141 trunk_142 17.8571
R154 trunk_142 trunk_143 17.8571
R155 trunk_143 trunk_144 17.8571
C1 drv_GCLK 0 7.785274e-16
C2 n1 0 1.761360e-15
C3 n2 0 1.743477e-15
C4 n3 0 1.761360e-15
C5 n4 0 1.743477e-15
C6 n5 0 1.743477e-15
C7 s1_CLK 0 2.015512e-16
C8 s2_CLK 0 1.881265e-16
C9 s3_CLK 0 2.015512e-16
C10 s4_GATE 0 1.500787e-16
C11 s5_CLK 0 1.881265e-16
C12 s6_CLK 0 9.149564e-16
C13 trunk_1 0 1.808586e-15
C14 trunk_2 0 1.559281e-15
C15 trunk_3 0 1.559281e-15
C16 trunk_4 0 1.559281e-15
C17 trunk_5 0 1.559281e-15
C18 trunk_6 0 1.559281e-15
C19 trunk_7 0 1.559281e-15
C20 trunk_8 0 1.559281e-15
C21 trunk_9 0 1.559281e-15
C22 trunk_10 0 1.559281e-15
C23 trunk_11 0 1.559281e-15
C24 trunk_12 0 1.559281e-15
C25 trunk_13 0 1.559281e-15
C26 trunk_14 0 1.559281e-15
C27 trunk_15 0 1.559281e-15
C28 trunk_16 0 1.559281e-15
C29 trunk_17 0 1.559281e-15
C30 trunk_18 0 1.559281e-15
C31 trunk_19 0 1.559281e-15
C32 trunk_20 0 1.559281e-15
C33 trunk_21 0 1.559281e-15
C34 trunk_22 0 1.559281e-15
C35 trunk_23 0 1.559281e-15
C36 trunk_24 0 1.558307e-15
C37 trunk_25 0 1.560255e-15
C38 trunk_26 0 1.559281e-15
C39 trunk_27 0 1.559281e-15
C40 trunk_28 0 1.559281e-15
C41 trunk_29 0 1.559281e-15
C42 trunk_30 0 1.559281e-15
C43 trunk_31 0 1.559281e-15
C44 trunk_32 0 1.559281e-15
C45 trunk_33 0 1.559281e-15
C46 trunk_34 0 1.559281e-15
C47 trunk_35 0 1.559281e-15
C48 trunk_36 0 1.559281e-15
C49 trunk_37 0 1.559281e-15
C50 trunk_38 0 1.559281e-15
C51 trunk_39 0 1.559281e-15
C52 trunk_40 0 1.559281e-15
C53 trunk_41 0 1.559281e-15
C54 trunk_42 0 1.559281e-15
C55 trunk_43 0 1.559281e-15
C56 trunk_44 0 1.559281e-15
C57 trunk_45 0 1.559281e-15
C58 trunk_46 0 1.559281e-15
C59 trunk_47 0 1.559281e-15
C60 trunk_48 0 1.559281e-15
C61 trunk_49 0 1.559281e-15
C62 trunk_50 0 1.559281e-15
C63 trunk_51 0 1.559281e-15
C64 trunk_52 0 1.559281e-15
C65 trunk_53 0 1.559281e-15
C66 trunk_54 0 1.559281e-15
C67 trunk_55 0 1.559281e-15
C68 trunk_56 0 1.559281e-15
C69 trunk_57 0 1.559281e-15
C70 trunk_58 0 1.559281e-15
C71 trunk_59 0 1.559281e-15
C72 trunk_60 0 1.559281e-15
C73 trunk_61 0 1.559281e-15
C74 trunk_62 0 1.559281e-15
C75 trunk_63 0 1.559281e-15
C76 trunk_64 0 1.559281e-15
C77 trunk_65 0 1.559281e-15
C78 trunk_66 0 1.559281e-15
C79 trunk_67 0 1.559281e-15
C80 trunk_68 0 1.559281e-15
C81 trunk_69 0 1.559281e-15
C82 trunk_70 0 1.559281e-15
C83 trunk_71 0 1.559281e-15
C84 trunk_72 0 1.559866e-15
C85 trunk_73 0 1.558696e-15
C86 trunk_74 0 1.559281e-15
C87 trunk_75 0 1.559281e-15
C88 trunk_76 0 1.559281e-15
C89 trunk_77 0 1.559281e-15
C90 trunk_78 0 1.559281e-15
C91 trunk_79 0 1.559281e-15
C92 trunk_80 0 1.559281e-15
C93 trunk_81 0 1.559281e-15
C94 trunk_82 0 1.559281e-15
C95 trunk_83 0 1.559281e-15
C96 trunk_84 0 1.559281e-15
C97 trunk_85 0 1.559281e-15
C98 trunk_86 0 1.559281e-15
C99 trunk_87 0 1.559281e-15
C100 trunk_88 0 1.559281e-15
C101 trunk_89 0 1.559281e-15
C102 trunk_90 0 1.559281e-15
C103 trunk_91 0 1.559281e-15
C104 trunk_92 0 1.559281e-15
C105 trunk_93 0 1.559281e-15
C106 trunk_94 0 1.559281e-15
C107 trunk_95 0 1.559281e-15
C108 trunk_96 0 1.560840e-15
C109 trunk_97 0 1.557722e-15
C110 trunk_98 0 1.559281e-15
C111 trunk_99 0 1.559281e-15
C112 trunk_100 0 1.559281e-15
C113 trunk_101 0 1.559281e-15
C114 trunk_102 0 1.559281e-15
C115 trunk_103 0 1.559281e-15
C116 trunk_104 0 1.559281e-15
C117 trunk_105 0 1.559281e-15
C118 trunk_106 0 1.559281e-15
C119 trunk_107 0 1.559281e-15
C120 trunk_108 0 1.559281e-15
C121 trunk_109 0 1.559281e-15
C122 trunk_110 0 1.559281e-15
C123 trunk_111 0 1.559281e-15
C124 trunk_112 0 1.559281e-15
C125 trunk_113 0 1.559281e-15
C126 trunk_114 0 1.559281e-15
C127 trunk_115 0 1.559281e-15
C128 trunk_116 0 1.559281e-15
C129 trunk_117 0 1.559281e-15
C130 trunk_118 0 1.559281e-15
C131 trunk_119 0 1.559281e-15
C132 trunk_120 0 1.561619e-15
C133 trunk_121 0 1.556943e-15
C134 trunk_122 0 1.559281e-15
C135 trunk_123 0 1.559281e-15
C136 trunk_124 0 1.559281e-15
C137 trunk_125 0 1.559281e-15
C138 trunk_126 0 1.559281e-15
C139 trunk_127 0 1.559281e-15
C140 trunk_128 0 1.559281e-15
C141 trunk_129 0 1.559281e-15
C142 trunk_130 0 1.559281e-15
C143 trunk_131 0 1.559281e-15
C144 trunk_132 0 1.559281e-15
C145 trunk_133 0 1.559281e-15
C146 trunk_134 0 1.559281e-15
C147 trunk_135 0 1.559281e-15
C148 trunk_136 0 1.559281e-15
C149 trunk_137 0 1.559281e-15
C150 trunk_138 0 1.559281e-15
C151 trunk_139 0 1.559281e-15
C152 trunk_140 0 1.559281e-15
C153 trunk_141 0 1.559281e-15
C154 trunk_142 0 1.559281e-15
C155 trunk_143 0 1.559281e-15
C156 trunk_144 0 1.838900e-15
.ends sdlclkp4_fan6_3000um__nom
.subckt sdlclkp4_fan6_3000um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 37.8542
R2 n1 s1_CLK 17.8442
R3 n1 trunk_24 20.6884
R4 n1 trunk_25 20.7402
R5 n2 s2_CLK 17.4921
R6 n2 trunk_48 20.7143
R7 n2 trunk_49 20.7143
R8 n3 s3_CLK 17.8442
R9 n3 trunk_72 20.7298
R10 n3 trunk_73 20.6987
R11 n4 s4_GATE 17.4921
R12 n4 trunk_96 20.7557
R13 n4 trunk_97 20.6729
R14 n5 s5_CLK 17.4921
R15 n5 trunk_120 20.7764
R16 n5 trunk_121 20.6521
R17 s6_CLK trunk_144 38.6362
R18 trunk_1 trunk_2 20.7143
R19 trunk_2 trunk_3 20.7143
R20 trunk_3 trunk_4 20.7143
R21 trunk_4 trunk_5 20.7143
R22 trunk_5 trunk_6 20.7143
R23 trunk_6 trunk_7 20.7143
R24 trunk_7 trunk_8 20.7143
R25 trunk_8 trunk_9 20.7143
R26 trunk_9 trunk_10 20.7143
R27 trunk_10 trunk_11 20.7143
R28 trunk_11 trunk_12 20.7143
R29 trunk_12 trunk_13 20.7143
R30 trunk_13 trunk_14 20.7143
R31 trunk_14 trunk_15 20.7143
R32 trunk_15 trunk_16 20.7143
R33 trunk_16 trunk_17 20.7143
R34 trunk_17 trunk_18 20.7143
R35 trunk_18 trunk_19 20.7143
R36 trunk_19 trunk_20 20.7143
R37 trunk_20 trunk_21 20.7143
R38 trunk_21 trunk_22 20.7143
R39 trunk_22 trunk_23 20.7143
R40 trunk_23 trunk_24 20.7143
R41 trunk_25 trunk_26 20.7143
R42 trunk_26 trunk_27 20.7143
R43 trunk_27 trunk_28 20.7143
R44 trunk_28 trunk_29 20.7143
R45 trunk_29 trunk_30 20.7143
R46 trunk_30 trunk_31 20.7143
R47 trunk_31 trunk_32 20.7143
R48 trunk_32 trunk_33 20.7143
R49 trunk_33 trunk_34 20.7143
R50 trunk_34 trunk_35 20.7143
R51 trunk_35 trunk_36 20.7143
R52 trunk_36 trunk_37 20.7143
R53 trunk_37 trunk_38 20.7143
R54 trunk_38 trunk_39 20.7143
R55 trunk_39 trunk_40 20.7143
R56 trunk_40 trunk_41 20.7143
R57 trunk_41 trunk_42 20.7143
R58 trunk_42 trunk_43 20.7143
R59 trunk_43 trunk_44 20.7143
R60 trunk_44 trunk_45 20.7143
R61 trunk_45 trunk_46 20.7143
R62 trunk_46 trunk_47 20.7143
R63 trunk_47 trunk_48 20.7143
R64 trunk_49 trunk_50 20.7143
R65 trunk_50 trunk_51 20.7143
R66 trunk_51 trunk_52 20.7143
R67 trunk_52 trunk_53 20.7143
R68 trunk_53 trunk_54 20.7143
R69 trunk_54 trunk_55 20.7143
R70 trunk_55 trunk_56 20.7143
R71 trunk_56 trunk_57 20.7143
R72 trunk_57 trunk_58 20.7143
R73 trunk_58 trunk_59 20.7143
R74 trunk_59 trunk_60 20.7143
R75 trunk_60 trunk_61 20.7143
R76 trunk_61 trunk_62 20.7143
R77 trunk_62 trunk_63 20.7143
R78 trunk_63 trunk_64 20.7143
R79 trunk_64 trunk_65 20.7143
R80 trunk_65 trunk_66 20.7143
R81 trunk_66 trunk_67 20.7143
R82 trunk_67 trunk_68 20.7143
R83 trunk_68 trunk_69 20.7143
R84 trunk_69 trunk_70 20.7143
R85 trunk_70 trunk_71 20.7143
R86 trunk_71 trunk_72 20.7143
R87 trunk_73 trunk_74 20.7143
R88 trunk_74 trunk_75 20.7143
R89 trunk_75 trunk_76 20.7143
R90 trunk_76 trunk_77 20.7143
R91 trunk_77 trunk_78 20.7143
R92 trunk_78 trunk_79 20.7143
R93 trunk_79 trunk_80 20.7143
R94 trunk_80 trunk_81 20.7143
R95 trunk_81 trunk_82 20.7143
R96 trunk_82 trunk_83 20.7143
R97 trunk_83 trunk_84 20.7143
R98 trunk_84 trunk_85 20.7143
R99 trunk_85 trunk_86 20.7143
R100 trunk_86 trunk_87 20.7143
R101 trunk_87 trunk_88 20.7143
R102 trunk_88 trunk_89 20.7143
R103 trunk_89 trunk_90 20.7143
R104 trunk_90 trunk_91 20.7143
R105 trunk_91 trunk_92 20.7143
R106 trunk_92 trunk_93 20.7143
R107 trunk_93 trunk_94 20.7143
R108 trunk_94 trunk_95 20.7143
R109 trunk_95 trunk_96 20.7143
R110 trunk_97 trunk_98 20.7143
R111 trunk_98 trunk_99 20.7143
R112 trunk_99 trunk_100 20.7143
R113 trunk_100 trunk_101 20.7143
R114 trunk_101 trunk_102 20.7143
R115 trunk_102 trunk_103 20.7143
R116 trunk_103 trunk_104 20.7143
R117 trunk_104 trunk_105 20.7143
R118 trunk_105 trunk_106 20.7143
R119 trunk_106 trunk_107 20.7143
R120 trunk_107 trunk_108 20.7143
R121 trunk_108 trunk_109 20.7143
R122 trunk_109 trunk_110 20.7143
R123 trunk_110 trunk_111 20.7143
R124 trunk_111 trunk_112 20.7143
R125 trunk_112 trunk_113 20.7143
R126 trunk_113 trunk_114 20.7143
R127 trunk_114 trunk_115 20.7143
R128 trunk_115 trunk_116 20.7143
R129 trunk_116 trunk_117 20.7143
R130 trunk_117 trunk_118 20.7143
R131 trunk_118 trunk_119 20.7143
R132 trunk_119 trunk_120 20.7143
R133 trunk_121 trunk_122 20.7143
R134 trunk_122 trunk_123 20.7143
R135 trunk_123 trunk_124 20.7143
R136 trunk_124 trunk_125 20.7143
R137 trunk_125 trunk_126 20.7143
R138 trunk_126 trunk_127 20.7143
R139 trunk_127 trunk_128 20.7143
R140 trunk_128 trunk_129 20.7143
R141 trunk_129 trunk_130 20.7143
R142 trunk_130 trunk_131 20.7143
R143 trunk_131 trunk_132 20.7143
R144 trunk_132 trunk_133 20.7143
R145 trunk_133 trunk_134 20.7143
R146 trunk_134 trunk_135 20.7143
R147 trunk_135 trunk_136 20.7143
R148 trunk_136 trunk_137 20.7143
R149 trunk_137 trunk_138 20.7143
R150 trunk_138 trunk_139 20.7143
R151 trunk_139 trunk_140 20.7143
R152 trunk_140 trunk_141 20.7143
R153 trunk_141 trunk_142 20.7143
R154 trunk_142 trunk_143 20.7143
R155 trunk_143 trunk_144 20.7143
C1 drv_GCLK 0 7.134788e-16
C2 n1 0 2.188617e-15
C3 n2 0 2.161546e-15
C4 n3 0 2.188617e-15
C5 n4 0 2.161546e-15
C6 n5 0 2.161546e-15
C7 s1_CLK 0 2.079243e-16
C8 s2_CLK 0 1.981468e-16
C9 s3_CLK 0 2.079243e-16
C10 s4_GATE 0 1.526727e-16
C11 s5_CLK 0 1.981468e-16
C12 s6_CLK 0 8.781465e-16
C13 trunk_1 0 2.444456e-15
C14 trunk_2 0 1.906878e-15
C15 trunk_3 0 1.906878e-15
C16 trunk_4 0 1.906878e-15
C17 trunk_5 0 1.906878e-15
C18 trunk_6 0 1.906878e-15
C19 trunk_7 0 1.906878e-15
C20 trunk_8 0 1.906878e-15
C21 trunk_9 0 1.906878e-15
C22 trunk_10 0 1.906878e-15
C23 trunk_11 0 1.906878e-15
C24 trunk_12 0 1.906878e-15
C25 trunk_13 0 1.906878e-15
C26 trunk_14 0 1.906878e-15
C27 trunk_15 0 1.906878e-15
C28 trunk_16 0 1.906878e-15
C29 trunk_17 0 1.906878e-15
C30 trunk_18 0 1.906878e-15
C31 trunk_19 0 1.906878e-15
C32 trunk_20 0 1.906878e-15
C33 trunk_21 0 1.906878e-15
C34 trunk_22 0 1.906878e-15
C35 trunk_23 0 1.906878e-15
C36 trunk_24 0 1.905687e-15
C37 trunk_25 0 1.908069e-15
C38 trunk_26 0 1.906878e-15
C39 trunk_27 0 1.906878e-15
C40 trunk_28 0 1.906878e-15
C41 trunk_29 0 1.906878e-15
C42 trunk_30 0 1.906878e-15
C43 trunk_31 0 1.906878e-15
C44 trunk_32 0 1.906878e-15
C45 trunk_33 0 1.906878e-15
C46 trunk_34 0 1.906878e-15
C47 trunk_35 0 1.906878e-15
C48 trunk_36 0 1.906878e-15
C49 trunk_37 0 1.906878e-15
C50 trunk_38 0 1.906878e-15
C51 trunk_39 0 1.906878e-15
C52 trunk_40 0 1.906878e-15
C53 trunk_41 0 1.906878e-15
C54 trunk_42 0 1.906878e-15
C55 trunk_43 0 1.906878e-15
C56 trunk_44 0 1.906878e-15
C57 trunk_45 0 1.906878e-15
C58 trunk_46 0 1.906878e-15
C59 trunk_47 0 1.906878e-15
C60 trunk_48 0 1.906878e-15
C61 trunk_49 0 1.906878e-15
C62 trunk_50 0 1.906878e-15
C63 trunk_51 0 1.906878e-15
C64 trunk_52 0 1.906878e-15
C65 trunk_53 0 1.906878e-15
C66 trunk_54 0 1.906878e-15
C67 trunk_55 0 1.906878e-15
C68 trunk_56 0 1.906878e-15
C69 trunk_57 0 1.906878e-15
C70 trunk_58 0 1.906878e-15
C71 trunk_59 0 1.906878e-15
C72 trunk_60 0 1.906878e-15
C73 trunk_61 0 1.906878e-15
C74 trunk_62 0 1.906878e-15
C75 trunk_63 0 1.906878e-15
C76 trunk_64 0 1.906878e-15
C77 trunk_65 0 1.906878e-15
C78 trunk_66 0 1.906878e-15
C79 trunk_67 0 1.906878e-15
C80 trunk_68 0 1.906878e-15
C81 trunk_69 0 1.906878e-15
C82 trunk_70 0 1.906878e-15
C83 trunk_71 0 1.906878e-15
C84 trunk_72 0 1.907593e-15
C85 trunk_73 0 1.906163e-15
C86 trunk_74 0 1.906878e-15
C87 trunk_75 0 1.906878e-15
C88 trunk_76 0 1.906878e-15
C89 trunk_77 0 1.906878e-15
C90 trunk_78 0 1.906878e-15
C91 trunk_79 0 1.906878e-15
C92 trunk_80 0 1.906878e-15
C93 trunk_81 0 1.906878e-15
C94 trunk_82 0 1.906878e-15
C95 trunk_83 0 1.906878e-15
C96 trunk_84 0 1.906878e-15
C97 trunk_85 0 1.906878e-15
C98 trunk_86 0 1.906878e-15
C99 trunk_87 0 1.906878e-15
C100 trunk_88 0 1.906878e-15
C101 trunk_89 0 1.906878e-15
C102 trunk_90 0 1.906878e-15
C103 trunk_91 0 1.906878e-15
C104 trunk_92 0 1.906878e-15
C105 trunk_93 0 1.906878e-15
C106 trunk_94 0 1.906878e-15
C107 trunk_95 0 1.906878e-15
C108 trunk_96 0 1.908784e-15
C109 trunk_97 0 1.904972e-15
C110 trunk_98 0 1.906878e-15
C111 trunk_99 0 1.906878e-15
C112 trunk_100 0 1.906878e-15
C113 trunk_101 0 1.906878e-15
C114 trunk_102 0 1.906878e-15
C115 trunk_103 0 1.906878e-15
C116 trunk_104 0 1.906878e-15
C117 trunk_105 0 1.906878e-15
C118 trunk_106 0 1.906878e-15
C119 trunk_107 0 1.906878e-15
C120 trunk_108 0 1.906878e-15
C121 trunk_109 0 1.906878e-15
C122 trunk_110 0 1.906878e-15
C123 trunk_111 0 1.906878e-15
C124 trunk_112 0 1.906878e-15
C125 trunk_113 0 1.906878e-15
C126 trunk_114 0 1.906878e-15
C127 trunk_115 0 1.906878e-15
C128 trunk_116 0 1.906878e-15
C129 trunk_117 0 1.906878e-15
C130 trunk_118 0 1.906878e-15
C131 trunk_119 0 1.906878e-15
C132 trunk_120 0 1.909737e-15
C133 trunk_121 0 1.904019e-15
C134 trunk_122 0 1.906878e-15
C135 trunk_123 0 1.906878e-15
C136 trunk_124 0 1.906878e-15
C137 trunk_125 0 1.906878e-15
C138 trunk_126 0 1.906878e-15
C139 trunk_127 0 1.906878e-15
C140 trunk_128 0 1.906878e-15
C141 trunk_129 0 1.906878e-15
C142 trunk_130 0 1.906878e-15
C143 trunk_131 0 1.906878e-15
C144 trunk_132 0 1.906878e-15
C145 trunk_133 0 1.906878e-15
C146 trunk_134 0 1.906878e-15
C147 trunk_135 0 1.906878e-15
C148 trunk_136 0 1.906878e-15
C149 trunk_137 0 1.906878e-15
C150 trunk_138 0 1.906878e-15
C151 trunk_139 0 1.906878e-15
C152 trunk_140 0 1.906878e-15
C153 trunk_141 0 1.906878e-15
C154 trunk_142 0 1.906878e-15
C155 trunk_143 0 1.906878e-15
C156 trunk_144 0 2.485658e-15
.ends sdlclkp4_fan6_3000um__max
.subckt sdlclkp4_fan6_3000um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 18.5496
R2 n1 s1_CLK 4.05962
R3 n1 trunk_24 14.9812
R4 n1 trunk_25 15.0188
R5 n2 s2_CLK 3.80462
R6 n2 trunk_48 15
R7 n2 trunk_49 15
R8 n3 s3_CLK 4.05962
R9 n3 trunk_72 15.0112
R10 n3 trunk_73 14.9888
R11 n4 s4_GATE 3.80462
R12 n4 trunk_96 15.03
R13 n4 trunk_97 14.97
R14 n5 s5_CLK 3.80462
R15 n5 trunk_120 15.045
R16 n5 trunk_121 14.955
R17 s6_CLK trunk_144 19.1159
R18 trunk_1 trunk_2 15
R19 trunk_2 trunk_3 15
R20 trunk_3 trunk_4 15
R21 trunk_4 trunk_5 15
R22 trunk_5 trunk_6 15
R23 trunk_6 trunk_7 15
R24 trunk_7 trunk_8 15
R25 trunk_8 trunk_9 15
R26 trunk_9 trunk_10 15
R27 trunk_10 trunk_11 15
R28 trunk_11 trunk_12 15
R29 trunk_12 trunk_13 15
R30 trunk_13 trunk_14 15
R31 trunk_14 trunk_15 15
R32 trunk_15 trunk_16 15
R33 trunk_16 trunk_17 15
R34 trunk_17 trunk_18 15
R35 trunk_18 trunk_19 15
R36 trunk_19 trunk_20 15
R37 trunk_20 trunk_21 15
R38 trunk_21 trunk_22 15
R39 trunk_22 trunk_23 15
R40 trunk_23 trunk_24 15
R41 trunk_25 trunk_26 15
R42 trunk_26 trunk_27 15
R43 trunk_27 trunk_28 15
R44 trunk_28 trunk_29 15
R45 trunk_29 trunk_30 15
R46 trunk_30 trunk_31 15
R47 trunk_31 trunk_32 15
R48 trunk_32 trunk_33 15
R49 trunk_33 trunk_34 15
R50 trunk_34 trunk_35 15
R51 trunk_35 trunk_36 15
R52 trunk_36 trunk_37 15
R53 trunk_37 trunk_38 15
R54 trunk_38 trunk_39 15
R55 trunk_39 trunk_40 15
R56 trunk_40 trunk_41 15
R57 trunk_41 trunk_42 15
R58 trunk_42 trunk_43 15
R59 trunk_43 trunk_44 15
R60 trunk_44 trunk_45 15
R61 trunk_45 trunk_46 15
R62 trunk_46 trunk_47 15
R63 trunk_47 trunk_48 15
R64 trunk_49 trunk_50 15
R65 trunk_50 trunk_51 15
R66 trunk_51 trunk_52 15
R67 trunk_52 trunk_53 15
R68 trunk_53 trunk_54 15
R69 trunk_54 trunk_55 15
R70 trunk_55 trunk_56 15
R71 trunk_56 trunk_57 15
R72 trunk_57 trunk_58 15
R73 trunk_58 trunk_59 15
R74 trunk_59 trunk_60 15
R75 trunk_60 trunk_61 15
R76 trunk_61 trunk_62 15
R77 trunk_62 trunk_63 15
R78 trunk_63 trunk_64 15
R79 trunk_64 trunk_65 15
R80 trunk_65 trunk_66 15
R81 trunk_66 trunk_67 15
R82 trunk_67 trunk_68 15
R83 trunk_68 trunk_69 15
R84 trunk_69 trunk_70 15
R85 trunk_70 trunk_71 15
R86 trunk_71 trunk_72 15
R87 trunk_73 trunk_74 15
R88 trunk_74 trunk_75 15
R89 trunk_75 trunk_76 15
R90 trunk_76 trunk_77 15
R91 trunk_77 trunk_78 15
R92 trunk_78 trunk_79 15
R93 trunk_79 trunk_80 15
R94 trunk_80 trunk_81 15
R95 trunk_81 trunk_82 15
R96 trunk_82 trunk_83 15
R97 trunk_83 trunk_84 15
R98 trunk_84 trunk_85 15
R99 trunk_85 trunk_86 15
R100 trunk_86 trunk_87 15
R101 trunk_87 trunk_88 15
R102 trunk_88 trunk_89 15
R103 trunk_89 trunk_90 15
R104 trunk_90 trunk_91 15
R105 trunk_91 trunk_92 15
R106 trunk_92 trunk_93 15
R107 trunk_93 trunk_94 15
R108 trunk_94 trunk_95 15
R109 trunk_95 trunk_96 15
R110 trunk_97 trunk_98 15
R111 trunk_98 trunk_99 15
R112 trunk_99 trunk_100 15
R113 trunk_100 trunk_101 15
R114 trunk_101 trunk_102 15
R115 trunk_102 trunk_103 15
R116 trunk_103 trunk_104 15
R117 trunk_104 trunk_105 15
R118 trunk_105 trunk_106 15
R119 trunk_106 trunk_107 15
R120 trunk_107 trunk_108 15
R121 trunk_108 trunk_109 15
R122 trunk_109 trunk_110 15
R123 trunk_110 trunk_111 15
R124 trunk_111 trunk_112 15
R125 trunk_112 trunk_113 15
R126 trunk_113 trunk_114 15
R127 trunk_114 trunk_115 15
R128 trunk_115 trunk_116 15
R129 trunk_116 trunk_117 15
R130 trunk_117 trunk_118 15
R131 trunk_118 trunk_119 15
R132 trunk_119 trunk_120 15
R133 trunk_121 trunk_122 15
R134 trunk_122 trunk_123 15
R135 trunk_123 trunk_124 15
R136 trunk_124 trunk_125 15
R137 trunk_125 trunk_126 15
R138 trunk_126 trunk_127 15
R139 trunk_127 trunk_128 15
R140 trunk_128 trunk_129 15
R141 trunk_129 trunk_130 15
R142 trunk_130 trunk_131 15
R143 trunk_131 trunk_132 15
R144 trunk_132 trunk_133 15
R145 trunk_133 trunk_134 15
R146 trunk_134 trunk_135 15
R147 trunk_135 trunk_136 15
R148 trunk_136 trunk_137 15
R149 trunk_137 trunk_138 15
R150 trunk_138 trunk_139 15
R151 trunk_139 trunk_140 15
R152 trunk_140 trunk_141 15
R153 trunk_141 trunk_142 15
R154 trunk_142 trunk_143 15
R155 trunk_143 trunk_144 15
C1 drv_GCLK 0 7.527182e-16
C2 n1 0 1.498056e-15
C3 n2 0 1.484813e-15
C4 n3 0 1.498056e-15
C5 n4 0 1.484813e-15
C6 n5 0 1.484813e-15
C7 s1_CLK 0 1.958797e-16
C8 s2_CLK 0 1.766829e-16
C9 s3_CLK 0 1.958797e-16
C10 s4_GATE 0 1.439288e-16
C11 s5_CLK 0 1.766829e-16
C12 s6_CLK 0 8.524078e-16
C13 trunk_1 0 1.497360e-15
C14 trunk_2 0 1.343454e-15
C15 trunk_3 0 1.343454e-15
C16 trunk_4 0 1.343454e-15
C17 trunk_5 0 1.343454e-15
C18 trunk_6 0 1.343454e-15
C19 trunk_7 0 1.343454e-15
C20 trunk_8 0 1.343454e-15
C21 trunk_9 0 1.343454e-15
C22 trunk_10 0 1.343454e-15
C23 trunk_11 0 1.343454e-15
C24 trunk_12 0 1.343454e-15
C25 trunk_13 0 1.343454e-15
C26 trunk_14 0 1.343454e-15
C27 trunk_15 0 1.343454e-15
C28 trunk_16 0 1.343454e-15
C29 trunk_17 0 1.343454e-15
C30 trunk_18 0 1.343454e-15
C31 trunk_19 0 1.343454e-15
C32 trunk_20 0 1.343454e-15
C33 trunk_21 0 1.343454e-15
C34 trunk_22 0 1.343454e-15
C35 trunk_23 0 1.343454e-15
C36 trunk_24 0 1.342611e-15
C37 trunk_25 0 1.344292e-15
C38 trunk_26 0 1.343454e-15
C39 trunk_27 0 1.343454e-15
C40 trunk_28 0 1.343454e-15
C41 trunk_29 0 1.343454e-15
C42 trunk_30 0 1.343454e-15
C43 trunk_31 0 1.343454e-15
C44 trunk_32 0 1.343454e-15
C45 trunk_33 0 1.343454e-15
C46 trunk_34 0 1.343454e-15
C47 trunk_35 0 1.343454e-15
C48 trunk_36 0 1.343454e-15
C49 trunk_37 0 1.343454e-15
C50 trunk_38 0 1.343454e-15
C51 trunk_39 0 1.343454e-15
C52 trunk_40 0 1.343454e-15
C53 trunk_41 0 1.343454e-15
C54 trunk_42 0 1.343454e-15
C55 trunk_43 0 1.343454e-15
C56 trunk_44 0 1.343454e-15
C57 trunk_45 0 1.343454e-15
C58 trunk_46 0 1.343454e-15
C59 trunk_47 0 1.343454e-15
C60 trunk_48 0 1.343454e-15
C61 trunk_49 0 1.343454e-15
C62 trunk_50 0 1.343454e-15
C63 trunk_51 0 1.343454e-15
C64 trunk_52 0 1.343454e-15
C65 trunk_53 0 1.343454e-15
C66 trunk_54 0 1.343454e-15
C67 trunk_55 0 1.343454e-15
C68 trunk_56 0 1.343454e-15
C69 trunk_57 0 1.343454e-15
C70 trunk_58 0 1.343454e-15
C71 trunk_59 0 1.343454e-15
C72 trunk_60 0 1.343454e-15
C73 trunk_61 0 1.343454e-15
C74 trunk_62 0 1.343454e-15
C75 trunk_63 0 1.343454e-15
C76 trunk_64 0 1.343454e-15
C77 trunk_65 0 1.343454e-15
C78 trunk_66 0 1.343454e-15
C79 trunk_67 0 1.343454e-15
C80 trunk_68 0 1.343454e-15
C81 trunk_69 0 1.343454e-15
C82 trunk_70 0 1.343454e-15
C83 trunk_71 0 1.343454e-15
C84 trunk_72 0 1.343957e-15
C85 trunk_73 0 1.342951e-15
C86 trunk_74 0 1.343454e-15
C87 trunk_75 0 1.343454e-15
C88 trunk_76 0 1.343454e-15
C89 trunk_77 0 1.343454e-15
C90 trunk_78 0 1.343454e-15
C91 trunk_79 0 1.343454e-15
C92 trunk_80 0 1.343454e-15
C93 trunk_81 0 1.343454e-15
C94 trunk_82 0 1.343454e-15
C95 trunk_83 0 1.343454e-15
C96 trunk_84 0 1.343454e-15
C97 trunk_85 0 1.343454e-15
C98 trunk_86 0 1.343454e-15
C99 trunk_87 0 1.343454e-15
C100 trunk_88 0 1.343454e-15
C101 trunk_89 0 1.343454e-15
C102 trunk_90 0 1.343454e-15
C103 trunk_91 0 1.343454e-15
C104 trunk_92 0 1.343454e-15
C105 trunk_93 0 1.343454e-15
C106 trunk_94 0 1.343454e-15
C107 trunk_95 0 1.343454e-15
C108 trunk_96 0 1.344795e-15
C109 trunk_97 0 1.342108e-15
C110 trunk_98 0 1.343454e-15
C111 trunk_99 0 1.343454e-15
C112 trunk_100 0 1.343454e-15
C113 trunk_101 0 1.343454e-15
C114 trunk_102 0 1.343454e-15
C115 trunk_103 0 1.343454e-15
C116 trunk_104 0 1.343454e-15
C117 trunk_105 0 1.343454e-15
C118 trunk_106 0 1.343454e-15
C119 trunk_107 0 1.343454e-15
C120 trunk_108 0 1.343454e-15
C121 trunk_109 0 1.343454e-15
C122 trunk_110 0 1.343454e-15
C123 trunk_111 0 1.343454e-15
C124 trunk_112 0 1.343454e-15
C125 trunk_113 0 1.343454e-15
C126 trunk_114 0 1.343454e-15
C127 trunk_115 0 1.343454e-15
C128 trunk_116 0 1.343454e-15
C129 trunk_117 0 1.343454e-15
C130 trunk_118 0 1.343454e-15
C131 trunk_119 0 1.343454e-15
C132 trunk_120 0 1.345466e-15
C133 trunk_121 0 1.341438e-15
C134 trunk_122 0 1.343454e-15
C135 trunk_123 0 1.343454e-15
C136 trunk_124 0 1.343454e-15
C137 trunk_125 0 1.343454e-15
C138 trunk_126 0 1.343454e-15
C139 trunk_127 0 1.343454e-15
C140 trunk_128 0 1.343454e-15
C141 trunk_129 0 1.343454e-15
C142 trunk_130 0 1.343454e-15
C143 trunk_131 0 1.343454e-15
C144 trunk_132 0 1.343454e-15
C145 trunk_133 0 1.343454e-15
C146 trunk_134 0 1.343454e-15
C147 trunk_135 0 1.343454e-15
C148 trunk_136 0 1.343454e-15
C149 trunk_137 0 1.343454e-15
C150 trunk_138 0 1.343454e-15
C151 trunk_139 0 1.343454e-15
C152 trunk_140 0 1.343454e-15
C153 trunk_141 0 1.343454e-15
C154 trunk_142 0 1.343454e-15
C155 trunk_143 0 1.343454e-15
C156 trunk_144 0 1.522992e-15
.ends sdlclkp4_fan6_3000um__min
.end
