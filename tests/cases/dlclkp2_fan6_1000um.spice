* dlclkp2_fan6_1000um: sky130_fd_sc_hd__dlclkp_2 driving 6 sink(s) over 1018.6 um of route
* trunk met2 1000.035 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
* nom: the route adds 80.4900 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 7.261  a_109_363# 112.3  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 22.64  a_31215_1141# 47.42
*     a_31297_1141# 137.5  a_31297_1501# 17.51  a_31381_1141# 20.36  a_31474_1299# 6.39  a_31569_1135# 5.156  a_31654_1135# 8.523
*     a_31749_1135# 1.032  a_31780_1513# 0.3528  a_31822_1109# 6.045  a_32079_1135# 7.864  a_32163_1135# 0.7987  a_32205_1513# 0.2346
*     a_32247_1109# 12.25  a_32572_1135# 3.696  a_32678_1135# 6.098  a_32857_1135# 3.421  a_61207_47# 41.14  a_61289_47# 15.8
*     a_61289_363# 141.3  a_61373_47# 18.92  a_61511_260# 12.86  a_61628_47# 4.605  a_61723_47# 7.884  a_61819_47# 0.5812
*     a_61831_413# 3.837  a_61941_289# 7.09  a_61985_47# 0.2859  a_62027_21# 4.773  a_62288_47# 8.005  a_62397_47# 0.1148
*     a_62450_413# 0.1525  a_62463_21# 7.131  a_62642_47# 0.2348  a_62941_47# 3.027  a_101227_1501# 46.78  a_101309_1501# 18.92
*     a_101310_1141# 146.3  a_101393_1501# 15.6  a_101499_1501# 13.6  a_101540_1301# 7.293  a_101667_1135# 1.585  a_101686_1501# 0.1142
*     a_101714_1295# 3.07  a_101759_1135# 7.446  a_101843_1135# 0.8289  a_101860_1501# 0.1105  a_101906_1109# 3.82  a_102139_1135# 6.819
*     a_102232_1135# 0.714  a_102236_1513# 0.2114  a_102298_1109# 4.901  a_102555_1135# 6.749  a_102639_1135# 0.7253  a_102684_1513# 0.3645
*     a_102726_1109# 9.647  a_103058_1135# 3.294  a_131219_47# 59.39  a_131301_47# 12.57  a_131301_363# 114.7  a_131385_47# 13.13
*     a_131490_175# 2.939  a_131491_47# 8.865  a_131657_47# 0.4267  a_131657_369# 2.078  a_131752_47# 8.102  a_131836_413# 0.6495
*     a_131851_47# 0.1614  a_131905_21# 9.578  a_132212_47# 3.916  a_171239_1141# 41.14  a_171321_1141# 141.3  a_171321_1501# 15.8
*     a_171405_1141# 18.92  a_171543_1306# 12.86  a_171660_1501# 4.605  a_171755_1513# 7.884  a_171851_1513# 0.5812  a_171863_1135# 3.837
*     a_171973_1109# 7.09  a_172017_1501# 0.2859  a_172059_1413# 4.773  a_172320_1513# 8.005  a_172429_1513# 0.1148  a_172482_1135# 0.1525
*     a_172495_1439# 7.131  a_172674_1501# 0.2348  a_172973_1135# 3.027  a_201231_47# 38.27  a_201313_47# 10.66  a_201313_363# 75.55
*     a_201397_47# 12.33  a_201490_267# 4.373  a_201585_47# 2.67  a_201670_413# 3.21  a_201765_413# 0.4166  a_201838_159# 1.577
*     a_202095_413# 1.792  a_202179_413# 0.1861  a_202263_315# 2.188  a_202588_297# 0.372  a_202694_369# 0.698  w_31150_1050# 25.42
*     w_61142_261# 44.29  w_101162_1050# 30.14  w_131154_261# 29.75  w_171174_1050# 44.29  w_201166_261# 14.67  w_n38_261# 26.55
* max: the route adds 98.4178 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 6.567  a_109_363# 180.1  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 32.31  a_31215_1141# 58.4
*     a_31297_1141# 181.1  a_31297_1501# 15.53  a_31381_1141# 20.23  a_31474_1299# 6.985  a_31569_1135# 5.317  a_31654_1135# 8.749
*     a_31749_1135# 1.246  a_31780_1513# 0.3703  a_31822_1109# 6.154  a_32079_1135# 7.905  a_32163_1135# 0.9659  a_32205_1513# 0.2458
*     a_32247_1109# 12.49  a_32572_1135# 3.654  a_32678_1135# 6.145  a_32857_1135# 3.416  a_61207_47# 54.49  a_61289_47# 13.61
*     a_61289_363# 184.5  a_61373_47# 17.95  a_61511_260# 13.8  a_61628_47# 4.698  a_61723_47# 7.979  a_61819_47# 0.6106
*     a_61831_413# 4.182  a_61941_289# 7.202  a_61985_47# 0.3004  a_62027_21# 4.569  a_62288_47# 8.117  a_62397_47# 0.1213
*     a_62450_413# 0.1827  a_62463_21# 7.247  a_62642_47# 0.2473  a_62941_47# 3.12  a_101227_1501# 57.23  a_101309_1501# 16.7
*     a_101310_1141# 188  a_101393_1501# 16.71  a_101499_1501# 14.2  a_101540_1301# 7.937  a_101667_1135# 1.948  a_101686_1501# 0.1195
*     a_101714_1295# 3.2  a_101759_1135# 7.616  a_101843_1135# 0.9862  a_101860_1501# 0.1163  a_101906_1109# 3.726  a_102139_1135# 6.998
*     a_102232_1135# 0.8596  a_102236_1513# 0.2214  a_102298_1109# 5.042  a_102555_1135# 6.879  a_102639_1135# 0.893  a_102684_1513# 0.3828
*     a_102726_1109# 10.15  a_103058_1135# 3.316  a_131219_47# 72.96  a_131301_47# 10.89  a_131301_363# 163.2  a_131385_47# 13.05
*     a_131490_175# 3.38  a_131491_47# 9.572  a_131657_47# 0.4482  a_131657_369# 2.545  a_131752_47# 8.36  a_131836_413# 0.7775
*     a_131851_47# 0.1688  a_131905_21# 9.859  a_132212_47# 3.972  a_171239_1141# 54.49  a_171321_1141# 184.5  a_171321_1501# 13.61
*     a_171405_1141# 17.95  a_171543_1306# 13.8  a_171660_1501# 4.698  a_171755_1513# 7.979  a_171851_1513# 0.6106  a_171863_1135# 4.182
*     a_171973_1109# 7.202  a_172017_1501# 0.3004  a_172059_1413# 4.569  a_172320_1513# 8.117  a_172429_1513# 0.1213  a_172482_1135# 0.1827
*     a_172495_1439# 7.247  a_172674_1501# 0.2473  a_172973_1135# 3.12  a_201231_47# 49.62  a_201313_47# 10.06  a_201313_363# 131.1
*     a_201397_47# 12.47  a_201490_267# 4.873  a_201585_47# 2.776  a_201670_413# 3.125  a_201765_413# 0.468  a_201838_159# 1.492
*     a_202095_413# 1.582  a_202179_413# 0.1855  a_202263_315# 1.919  a_202588_297# 0.3247  a_202694_369# 0.599  w_31150_1050# 34.47
*     w_61142_261# 58.64  w_101162_1050# 40.18  w_131154_261# 41.04  w_171174_1050# 58.64  w_201166_261# 20.74  w_n38_261# 36.36
* min: the route adds 69.4029 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 6.472  a_109_363# 83.73  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 16.75  a_31215_1141# 38.52
*     a_31297_1141# 122.2  a_31297_1501# 17.76  a_31381_1141# 19.39  a_31474_1299# 5.566  a_31569_1135# 4.719  a_31654_1135# 7.9
*     a_31749_1135# 0.8472  a_31780_1513# 0.3237  a_31822_1109# 5.659  a_32079_1135# 7.454  a_32163_1135# 0.6623  a_32205_1513# 0.2156
*     a_32247_1109# 11.39  a_32572_1135# 3.543  a_32678_1135# 5.736  a_32857_1135# 3.224  a_61207_47# 32.13  a_61289_47# 16.14
*     a_61289_363# 126.3  a_61373_47# 18.74  a_61511_260# 11.32  a_61628_47# 4.28  a_61723_47# 7.366  a_61819_47# 0.5326
*     a_61831_413# 3.417  a_61941_289# 6.668  a_61985_47# 0.262  a_62027_21# 4.779  a_62288_47# 7.478  a_62397_47# 0.1046
*     a_62450_413# 0.1271  a_62463_21# 6.681  a_62642_47# 0.2147  a_62941_47# 2.812  a_101227_1501# 38.38  a_101309_1501# 19.35
*     a_101310_1141# 132  a_101393_1501# 14.17  a_101499_1501# 12.3  a_101540_1301# 6.415  a_101667_1135# 1.28  a_101686_1501# 0.105
*     a_101714_1295# 2.765  a_101759_1135# 6.959  a_101843_1135# 0.6894  a_101860_1501# 0.101  a_101906_1109# 3.703  a_102139_1135# 6.344
*     a_102232_1135# 0.5939  a_102236_1513# 0.1944  a_102298_1109# 4.551  a_102555_1135# 6.314  a_102639_1135# 0.5932  a_102684_1513# 0.3343
*     a_102726_1109# 8.692  a_103058_1135# 3.095  a_131219_47# 53.76  a_131301_47# 12.49  a_131301_363# 97.25  a_131385_47# 12.56
*     a_131490_175# 2.461  a_131491_47# 7.78  a_131657_47# 0.3911  a_131657_369# 1.683  a_131752_47# 7.456  a_131836_413# 0.5379
*     a_131851_47# 0.1486  a_131905_21# 8.813  a_132212_47# 3.686  a_171239_1141# 32.13  a_171321_1141# 126.3  a_171321_1501# 16.14
*     a_171405_1141# 18.74  a_171543_1306# 11.32  a_171660_1501# 4.28  a_171755_1513# 7.366  a_171851_1513# 0.5326  a_171863_1135# 3.417
*     a_171973_1109# 6.668  a_172017_1501# 0.262  a_172059_1413# 4.779  a_172320_1513# 7.478  a_172429_1513# 0.1046  a_172482_1135# 0.1271
*     a_172495_1439# 6.681  a_172674_1501# 0.2147  a_172973_1135# 2.812  a_201231_47# 29.48  a_201313_47# 9.727  a_201313_363# 55.21
*     a_201397_47# 11.46  a_201490_267# 3.738  a_201585_47# 2.409  a_201670_413# 3.117  a_201765_413# 0.3601  a_201838_159# 1.569
*     a_202095_413# 1.913  a_202179_413# 0.1795  a_202263_315# 2.339  a_202588_297# 0.4088  a_202694_369# 0.7694  w_31150_1050# 19.72
*     w_61142_261# 34.98  w_101162_1050# 23.61  w_131154_261# 22.86  w_171174_1050# 34.98  w_201166_261# 11.2  w_n38_261# 20.58
.subckt dlclkp2_fan6_1000um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 15.2734
R2 n1 s1_CLK 6.95192
R3 n1 trunk_14 8.88839
R4 n1 trunk_15 8.96875
R5 n2 s2_CLK 6.64835
R6 n2 trunk_28 8.85714
R7 n2 trunk_29 9
R8 n3 s3_CLK 6.95192
R9 n3 trunk_47 8.94196
R10 n3 trunk_48 8.91518
R11 n4 s4_GATE 6.64835
R12 n4 trunk_61 8.91071
R13 n4 trunk_62 8.94643
R14 n5 s5_CLK 6.64835
R15 n5 trunk_80 9
R16 n5 trunk_81 8.85714
R17 s6_CLK trunk_94 15.9117
R18 trunk_1 trunk_2 8.92857
R19 trunk_2 trunk_3 8.92857
R20 trunk_3 trunk_4 8.92857
R21 trunk_4 trunk_5 8.92857
R22 trunk_5 trunk_6 8.92857
R23 trunk_6 trunk_7 8.92857
R24 trunk_7 trunk_8 8.92857
R25 trunk_8 trunk_9 8.92857
R26 trunk_9 trunk_10 8.92857
R27 trunk_10 trunk_11 8.92857
R28 trunk_11 trunk_12 8.92857
R29 trunk_12 trunk_13 8.92857
R30 trunk_13 trunk_14 8.92857
R31 trunk_15 trunk_16 8.92857
R32 trunk_16 trunk_17 8.92857
R33 trunk_17 trunk_18 8.92857
R34 trunk_18 trunk_19 8.92857
R35 trunk_19 trunk_20 8.92857
R36 trunk_20 trunk_21 8.92857
R37 trunk_21 trunk_22 8.92857
R38 trunk_22 trunk_23 8.92857
R39 trunk_23 trunk_24 8.92857
R40 trunk_24 trunk_25 8.92857
R41 trunk_25 trunk_26 8.92857
R42 trunk_26 trunk_27 8.92857
R43 trunk_27 trunk_28 8.92857
R44 trunk_29 trunk_30 8.92857
R45 trunk_30 trunk_31 8.92857
R46 trunk_31 trunk_32 8.92857
R47 trunk_32 trunk_33 8.92857
R48 trunk_33 trunk_34 8.92857
R49 trunk_34 trunk_35 8.92857
R50 trunk_35 trunk_36 8.92857
R51 trunk_36 trunk_37 8.92857
R52 trunk_37 trunk_38 8.92857
R53 trunk_38 trunk_39 8.92857
R54 trunk_39 trunk_40 8.92857
R55 trunk_40 trunk_41 8.92857
R56 trunk_41 trunk_42 8.92857
R57 trunk_42 trunk_43 8.92857
R58 trunk_43 trunk_44 8.92857
R59 trunk_44 trunk_45 8.92857
R60 trunk_45 trunk_46 8.92857
R61 trunk_46 trunk_47 8.92857
R62 trunk_48 trunk_49 8.92857
R63 trunk_49 trunk_50 8.92857
R64 trunk_50 trunk_51 8.92857
R65 trunk_51 trunk_52 8.92857
R66 trunk_52 trunk_53 8.92857
R67 trunk_53 trunk_54 8.92857
R68 trunk_54 trunk_55 8.92857
R69 trunk_55 trunk_56 8.92857
R70 trunk_56 trunk_57 8.92857
R71 trunk_57 trunk_58 8.92857
R72 trunk_58 trunk_59 8.92857
R73 trunk_59 trunk_60 8.92857
R74 trunk_60 trunk_61 8.92857
R75 trunk_62 trunk_63 8.92857
R76 trunk_63 trunk_64 8.92857
R77 trunk_64 trunk_65 8.92857
R78 trunk_65 trunk_66 8.92857
R79 trunk_66 trunk_67 8.92857
R80 trunk_67 trunk_68 8.92857
R81 trunk_68 trunk_69 8.92857
R82 trunk_69 trunk_70 8.92857
R83 trunk_70 trunk_71 8.92857
R84 trunk_71 trunk_72 8.92857
R85 trunk_72 trunk_73 8.92857
R86 trunk_73 trunk_74 8.92857
R87 trunk_74 trunk_75 8.92857
R88 trunk_75 trunk_76 8.92857
R89 trunk_76 trunk_77 8.92857
R90 trunk_77 trunk_78 8.92857
R91 trunk_78 trunk_79 8.92857
R92 trunk_79 trunk_80 8.92857
R93 trunk_81 trunk_82 8.92857
R94 trunk_82 trunk_83 8.92857
R95 trunk_83 trunk_84 8.92857
R96 trunk_84 trunk_85 8.92857
R97 trunk_85 trunk_86 8.92857
R98 trunk_86 trunk_87 8.92857
R99 trunk_87 trunk_88 8.92857
R100 trunk_88 trunk_89 8.92857
R101 trunk_89 trunk_90 8.92857
R102 trunk_90 trunk_91 8.92857
R103 trunk_91 trunk_92 8.92857
R104 trunk_92 trunk_93 8.92857
R105 trunk_93 trunk_94 8.92857
C1 drv_GCLK 0 4.288507e-16
C2 n1 0 9.811776e-16
C3 n2 0 9.633016e-16
C4 n3 0 9.811776e-16
C5 n4 0 9.633016e-16
C6 n5 0 9.633016e-16
C7 s1_CLK 0 2.014400e-16
C8 s2_CLK 0 1.880229e-16
C9 s3_CLK 0 2.014400e-16
C10 s4_GATE 0 1.499959e-16
C11 s5_CLK 0 1.880229e-16
C12 s6_CLK 0 5.383913e-16
C13 trunk_1 0 1.012189e-15
C14 trunk_2 0 7.792104e-16
C15 trunk_3 0 7.792104e-16
C16 trunk_4 0 7.792104e-16
C17 trunk_5 0 7.792104e-16
C18 trunk_6 0 7.792104e-16
C19 trunk_7 0 7.792104e-16
C20 trunk_8 0 7.792104e-16
C21 trunk_9 0 7.792104e-16
C22 trunk_10 0 7.792104e-16
C23 trunk_11 0 7.792104e-16
C24 trunk_12 0 7.792104e-16
C25 trunk_13 0 7.792104e-16
C26 trunk_14 0 7.774570e-16
C27 trunk_15 0 7.809639e-16
C28 trunk_16 0 7.792104e-16
C29 trunk_17 0 7.792104e-16
C30 trunk_18 0 7.792104e-16
C31 trunk_19 0 7.792104e-16
C32 trunk_20 0 7.792104e-16
C33 trunk_21 0 7.792104e-16
C34 trunk_22 0 7.792104e-16
C35 trunk_23 0 7.792104e-16
C36 trunk_24 0 7.792104e-16
C37 trunk_25 0 7.792104e-16
C38 trunk_26 0 7.792104e-16
C39 trunk_27 0 7.792104e-16
C40 trunk_28 0 7.760933e-16
C41 trunk_29 0 7.823276e-16
C42 trunk_30 0 7.792104e-16
C43 trunk_31 0 7.792104e-16
C44 trunk_32 0 7.792104e-16
C45 trunk_33 0 7.792104e-16
C46 trunk_34 0 7.792104e-16
C47 trunk_35 0 7.792104e-16
C48 trunk_36 0 7.792104e-16
C49 trunk_37 0 7.792104e-16
C50 trunk_38 0 7.792104e-16
C51 trunk_39 0 7.792104e-16
C52 trunk_40 0 7.792104e-16
C53 trunk_41 0 7.792104e-16
C54 trunk_42 0 7.792104e-16
C55 trunk_43 0 7.792104e-16
C56 trunk_44 0 7.792104e-16
C57 trunk_45 0 7.792104e-16
C58 trunk_46 0 7.792104e-16
C59 trunk_47 0 7.797949e-16
C60 trunk_48 0 7.786260e-16
C61 trunk_49 0 7.792104e-16
C62 trunk_50 0 7.792104e-16
C63 trunk_51 0 7.792104e-16
C64 trunk_52 0 7.792104e-16
C65 trunk_53 0 7.792104e-16
C66 trunk_54 0 7.792104e-16
C67 trunk_55 0 7.792104e-16
C68 trunk_56 0 7.792104e-16
C69 trunk_57 0 7.792104e-16
C70 trunk_58 0 7.792104e-16
C71 trunk_59 0 7.792104e-16
C72 trunk_60 0 7.792104e-16
C73 trunk_61 0 7.784311e-16
C74 trunk_62 0 7.799897e-16
C75 trunk_63 0 7.792104e-16
C76 trunk_64 0 7.792104e-16
C77 trunk_65 0 7.792104e-16
C78 trunk_66 0 7.792104e-16
C79 trunk_67 0 7.792104e-16
C80 trunk_68 0 7.792104e-16
C81 trunk_69 0 7.792104e-16
C82 trunk_70 0 7.792104e-16
C83 trunk_71 0 7.792104e-16
C84 trunk_72 0 7.792104e-16
C85 trunk_73 0 7.792104e-16
C86 trunk_74 0 7.792104e-16
C87 trunk_75 0 7.792104e-16
C88 trunk_76 0 7.792104e-16
C89 trunk_77 0 7.792104e-16
C90 trunk_78 0 7.792104e-16
C91 trunk_79 0 7.792104e-16
C92 trunk_80 0 7.823276e-16
C93 trunk_81 0 7.760933e-16
C94 trunk_82 0 7.792104e-16
C95 trunk_83 0 7.792104e-16
C96 trunk_84 0 7.792104e-16
C97 trunk_85 0 7.792104e-16
C98 trunk_86 0 7.792104e-16
C99 trunk_87 0 7.792104e-16
C100 trunk_88 0 7.792104e-16
C101 trunk_89 0 7.792104e-16
C102 trunk_90 0 7.792104e-16
C103 trunk_91 0 7.792104e-16
C104 trunk_92 0 7.792104e-16
C105 trunk_93 0 7.792104e-16
C106 trunk_94 0 1.042014e-15
.ends dlclkp2_fan6_1000um__nom
.subckt dlclkp2_fan6_1000um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 27.4971
R2 n1 s1_CLK 17.8442
R3 n1 trunk_14 10.3105
R4 n1 trunk_15 10.4038
R5 n2 s2_CLK 17.4921
R6 n2 trunk_28 10.2743
R7 n2 trunk_29 10.44
R8 n3 s3_CLK 17.8442
R9 n3 trunk_47 10.3727
R10 n3 trunk_48 10.3416
R11 n4 s4_GATE 17.4921
R12 n4 trunk_61 10.3364
R13 n4 trunk_62 10.3779
R14 n5 s5_CLK 17.4921
R15 n5 trunk_80 10.44
R16 n5 trunk_81 10.2743
R17 s6_CLK trunk_94 28.2376
R18 trunk_1 trunk_2 10.3571
R19 trunk_2 trunk_3 10.3571
R20 trunk_3 trunk_4 10.3571
R21 trunk_4 trunk_5 10.3571
R22 trunk_5 trunk_6 10.3571
R23 trunk_6 trunk_7 10.3571
R24 trunk_7 trunk_8 10.3571
R25 trunk_8 trunk_9 10.3571
R26 trunk_9 trunk_10 10.3571
R27 trunk_10 trunk_11 10.3571
R28 trunk_11 trunk_12 10.3571
R29 trunk_12 trunk_13 10.3571
R30 trunk_13 trunk_14 10.3571
R31 trunk_15 trunk_16 10.3571
R32 trunk_16 trunk_17 10.3571
R33 trunk_17 trunk_18 10.3571
R34 trunk_18 trunk_19 10.3571
R35 trunk_19 trunk_20 10.3571
R36 trunk_20 trunk_21 10.3571
R37 trunk_21 trunk_22 10.3571
R38 trunk_22 trunk_23 10.3571
R39 trunk_23 trunk_24 10.3571
R40 trunk_24 trunk_25 10.3571
R41 trunk_25 trunk_26 10.3571
R42 trunk_26 trunk_27 10.3571
R43 trunk_27 trunk_28 10.3571
R44 trunk_29 trunk_30 10.3571
R45 trunk_30 trunk_31 10.3571
R46 trunk_31 trunk_32 10.3571
R47 trunk_32 trunk_33 10.3571
R48 trunk_33 trunk_34 10.3571
R49 trunk_34 trunk_35 10.3571
R50 trunk_35 trunk_36 10.3571
R51 trunk_36 trunk_37 10.3571
R52 trunk_37 trunk_38 10.3571
R53 trunk_38 trunk_39 10.3571
R54 trunk_39 trunk_40 10.3571
R55 trunk_40 trunk_41 10.3571
R56 trunk_41 trunk_42 10.3571
R57 trunk_42 trunk_43 10.3571
R58 trunk_43 trunk_44 10.3571
R59 trunk_44 trunk_45 10.3571
R60 trunk_45 trunk_46 10.3571
R61 trunk_46 trunk_47 10.3571
R62 trunk_48 trunk_49 10.3571
R63 trunk_49 trunk_50 10.3571
R64 trunk_50 trunk_51 10.3571
R65 trunk_51 trunk_52 10.3571
R66 trunk_52 trunk_53 10.3571
R67 trunk_53 trunk_54 10.3571
R68 trunk_54 trunk_55 10.3571
R69 trunk_55 trunk_56 10.3571
R70 trunk_56 trunk_57 10.3571
R71 trunk_57 trunk_58 10.3571
R72 trunk_58 trunk_59 10.3571
R73 trunk_59 trunk_60 10.3571
R74 trunk_60 trunk_61 10.3571
R75 trunk_62 trunk_63 10.3571
R76 trunk_63 trunk_64 10.3571
R77 trunk_64 trunk_65 10.3571
R78 trunk_65 trunk_66 10.3571
R79 trunk_66 trunk_67 10.3571
R80 trunk_67 trunk_68 10.3571
R81 trunk_68 trunk_69 10.3571
R82 trunk_69 trunk_70 10.3571
R83 trunk_70 trunk_71 10.3571
R84 trunk_71 trunk_72 10.3571
R85 trunk_72 trunk_73 10.3571
R86 trunk_73 trunk_74 10.3571
R87 trunk_74 trunk_75 10.3571
R88 trunk_75 trunk_76 10.3571
R89 trunk_76 trunk_77 10.3571
R90 trunk_77 trunk_78 10.3571
R91 trunk_78 trunk_79 10.3571
R92 trunk_79 trunk_80 10.3571
R93 trunk_81 trunk_82 10.3571
R94 trunk_82 trunk_83 10.3571
R95 trunk_83 trunk_84 10.3571
R96 trunk_84 trunk_85 10.3571
R97 trunk_85 trunk_86 10.3571
R98 trunk_86 trunk_87 10.3571
R99 trunk_87 trunk_88 10.3571
R100 trunk_88 trunk_89 10.3571
R101 trunk_89 trunk_90 10.3571
R102 trunk_90 trunk_91 10.3571
R103 trunk_91 trunk_92 10.3571
R104 trunk_92 trunk_93 10.3571
R105 trunk_93 trunk_94 10.3571
C1 drv_GCLK 0 3.512957e-16
C2 n1 0 1.234728e-15
C3 n2 0 1.207667e-15
C4 n3 0 1.234728e-15
C5 n4 0 1.207667e-15
C6 n5 0 1.207667e-15
C7 s1_CLK 0 2.078482e-16
C8 s2_CLK 0 1.980752e-16
C9 s3_CLK 0 2.078482e-16
C10 s4_GATE 0 1.526171e-16
C11 s5_CLK 0 1.980752e-16
C12 s6_CLK 0 4.899808e-16
C13 trunk_1 0 1.395839e-15
C14 trunk_2 0 9.530934e-16
C15 trunk_3 0 9.530934e-16
C16 trunk_4 0 9.530934e-16
C17 trunk_5 0 9.530934e-16
C18 trunk_6 0 9.530934e-16
C19 trunk_7 0 9.530934e-16
C20 trunk_8 0 9.530934e-16
C21 trunk_9 0 9.530934e-16
C22 trunk_10 0 9.530934e-16
C23 trunk_11 0 9.530934e-16
C24 trunk_12 0 9.530934e-16
C25 trunk_13 0 9.530934e-16
C26 trunk_14 0 9.509479e-16
C27 trunk_15 0 9.552370e-16
C28 trunk_16 0 9.530934e-16
C29 trunk_17 0 9.530934e-16
C30 trunk_18 0 9.530934e-16
C31 trunk_19 0 9.530934e-16
C32 trunk_20 0 9.530934e-16
C33 trunk_21 0 9.530934e-16
C34 trunk_22 0 9.530934e-16
C35 trunk_23 0 9.530934e-16
C36 trunk_24 0 9.530934e-16
C37 trunk_25 0 9.530934e-16
C38 trunk_26 0 9.530934e-16
C39 trunk_27 0 9.530934e-16
C40 trunk_28 0 9.492815e-16
C41 trunk_29 0 9.569052e-16
C42 trunk_30 0 9.530934e-16
C43 trunk_31 0 9.530934e-16
C44 trunk_32 0 9.530934e-16
C45 trunk_33 0 9.530934e-16
C46 trunk_34 0 9.530934e-16
C47 trunk_35 0 9.530934e-16
C48 trunk_36 0 9.530934e-16
C49 trunk_37 0 9.530934e-16
C50 trunk_38 0 9.530934e-16
C51 trunk_39 0 9.530934e-16
C52 trunk_40 0 9.530934e-16
C53 trunk_41 0 9.530934e-16
C54 trunk_42 0 9.530934e-16
C55 trunk_43 0 9.530934e-16
C56 trunk_44 0 9.530934e-16
C57 trunk_45 0 9.530934e-16
C58 trunk_46 0 9.530934e-16
C59 trunk_47 0 9.538073e-16
C60 trunk_48 0 9.523776e-16
C61 trunk_49 0 9.530934e-16
C62 trunk_50 0 9.530934e-16
C63 trunk_51 0 9.530934e-16
C64 trunk_52 0 9.530934e-16
C65 trunk_53 0 9.530934e-16
C66 trunk_54 0 9.530934e-16
C67 trunk_55 0 9.530934e-16
C68 trunk_56 0 9.530934e-16
C69 trunk_57 0 9.530934e-16
C70 trunk_58 0 9.530934e-16
C71 trunk_59 0 9.530934e-16
C72 trunk_60 0 9.530934e-16
C73 trunk_61 0 9.521390e-16
C74 trunk_62 0 9.540459e-16
C75 trunk_63 0 9.530934e-16
C76 trunk_64 0 9.530934e-16
C77 trunk_65 0 9.530934e-16
C78 trunk_66 0 9.530934e-16
C79 trunk_67 0 9.530934e-16
C80 trunk_68 0 9.530934e-16
C81 trunk_69 0 9.530934e-16
C82 trunk_70 0 9.530934e-16
C83 trunk_71 0 9.530934e-16
C84 trunk_72 0 9.530934e-16
C85 trunk_73 0 9.530934e-16
C86 trunk_74 0 9.530934e-16
C87 trunk_75 0 9.530934e-16
C88 trunk_76 0 9.530934e-16
C89 trunk_77 0 9.530934e-16
C90 trunk_78 0 9.530934e-16
C91 trunk_79 0 9.530934e-16
C92 trunk_80 0 9.569052e-16
C93 trunk_81 0 9.492815e-16
C94 trunk_82 0 9.530934e-16
C95 trunk_83 0 9.530934e-16
C96 trunk_84 0 9.530934e-16
C97 trunk_85 0 9.530934e-16
C98 trunk_86 0 9.530934e-16
C99 trunk_87 0 9.530934e-16
C100 trunk_88 0 9.530934e-16
C101 trunk_89 0 9.530934e-16
C102 trunk_90 0 9.530934e-16
C103 trunk_91 0 9.530934e-16
C104 trunk_92 0 9.530934e-16
C105 trunk_93 0 9.530934e-16
C106 trunk_94 0 1.439150e-15
.ends dlclkp2_fan6_1000um__max
.subckt dlclkp2_fan6_1000um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 11.0496
R2 n1 s1_CLK 4.05962
R3 n1 trunk_14 7.46625
R4 n1 trunk_15 7.53375
R5 n2 s2_CLK 3.80462
R6 n2 trunk_28 7.44
R7 n2 trunk_29 7.56
R8 n3 s3_CLK 4.05962
R9 n3 trunk_47 7.51125
R10 n3 trunk_48 7.48875
R11 n4 s4_GATE 3.80462
R12 n4 trunk_61 7.485
R13 n4 trunk_62 7.515
R14 n5 s5_CLK 3.80462
R15 n5 trunk_80 7.56
R16 n5 trunk_81 7.44
R17 s6_CLK trunk_94 11.5859
R18 trunk_1 trunk_2 7.5
R19 trunk_2 trunk_3 7.5
R20 trunk_3 trunk_4 7.5
R21 trunk_4 trunk_5 7.5
R22 trunk_5 trunk_6 7.5
R23 trunk_6 trunk_7 7.5
R24 trunk_7 trunk_8 7.5
R25 trunk_8 trunk_9 7.5
R26 trunk_9 trunk_10 7.5
R27 trunk_10 trunk_11 7.5
R28 trunk_11 trunk_12 7.5
R29 trunk_12 trunk_13 7.5
R30 trunk_13 trunk_14 7.5
R31 trunk_15 trunk_16 7.5
R32 trunk_16 trunk_17 7.5
R33 trunk_17 trunk_18 7.5
R34 trunk_18 trunk_19 7.5
R35 trunk_19 trunk_20 7.5
R36 trunk_20 trunk_21 7.5
R37 trunk_21 trunk_22 7.5
R38 trunk_22 trunk_23 7.5
R39 trunk_23 trunk_24 7.5
R40 trunk_24 trunk_25 7.5
R41 trunk_25 trunk_26 7.5
R42 trunk_26 trunk_27 7.5
R43 trunk_27 trunk_28 7.5
R44 trunk_29 trunk_30 7.5
R45 trunk_30 trunk_31 7.5
R46 trunk_31 trunk_32 7.5
R47 trunk_32 trunk_33 7.5
R48 trunk_33 trunk_34 7.5
R49 trunk_34 trunk_35 7.5
R50 trunk_35 trunk_36 7.5
R51 trunk_36 trunk_37 7.5
R52 trunk_37 trunk_38 7.5
R53 trunk_38 trunk_39 7.5
R54 trunk_39 trunk_40 7.5
R55 trunk_40 trunk_41 7.5
R56 trunk_41 trunk_42 7.5
R57 trunk_42 trunk_43 7.5
R58 trunk_43 trunk_44 7.5
R59 trunk_44 trunk_45 7.5
R60 trunk_45 trunk_46 7.5
R61 trunk_46 trunk_47 7.5
R62 trunk_48 trunk_49 7.5
R63 trunk_49 trunk_50 7.5
R64 trunk_50 trunk_51 7.5
R65 trunk_51 trunk_52 7.5
R66 trunk_52 trunk_53 7.5
R67 trunk_53 trunk_54 7.5
R68 trunk_54 trunk_55 7.5
R69 trunk_55 trunk_56 7.5
R70 trunk_56 trunk_57 7.5
R71 trunk_57 trunk_58 7.5
R72 trunk_58 trunk_59 7.5
R73 trunk_59 trunk_60 7.5
R74 trunk_60 trunk_61 7.5
R75 trunk_62 trunk_63 7.5
R76 trunk_63 trunk_64 7.5
R77 trunk_64 trunk_65 7.5
R78 trunk_65 trunk_66 7.5
R79 trunk_66 trunk_67 7.5
R80 trunk_67 trunk_68 7.5
R81 trunk_68 trunk_69 7.5
R82 trunk_69 trunk_70 7.5
R83 trunk_70 trunk_71 7.5
R84 trunk_71 trunk_72 7.5
R85 trunk_72 trunk_73 7.5
R86 trunk_73 trunk_74 7.5
R87 trunk_74 trunk_75 7.5
R88 trunk_75 trunk_76 7.5
R89 trunk_76 trunk_77 7.5
R90 trunk_77 trunk_78 7.5
R91 trunk_78 trunk_79 7.5
R92 trunk_79 trunk_80 7.5
R93 trunk_81 trunk_82 7.5
R94 trunk_82 trunk_83 7.5
R95 trunk_83 trunk_84 7.5
R96 trunk_84 trunk_85 7.5
R97 trunk_85 trunk_86 7.5
R98 trunk_86 trunk_87 7.5
R99 trunk_87 trunk_88 7.5
R100 trunk_88 trunk_89 7.5
R101 trunk_89 trunk_90 7.5
R102 trunk_90 trunk_91 7.5
R103 trunk_91 trunk_92 7.5
R104 trunk_92 trunk_93 7.5
R105 trunk_93 trunk_94 7.5
C1 drv_GCLK 0 4.513726e-16
C2 n1 0 8.261405e-16
C3 n2 0 8.129026e-16
C4 n3 0 8.261405e-16
C5 n4 0 8.129026e-16
C6 n5 0 8.129026e-16
C7 s1_CLK 0 1.958353e-16
C8 s2_CLK 0 1.766430e-16
C9 s3_CLK 0 1.958353e-16
C10 s4_GATE 0 1.438963e-16
C11 s5_CLK 0 1.766430e-16
C12 s6_CLK 0 5.181887e-16
C13 trunk_1 0 8.220185e-16
C14 trunk_2 0 6.715750e-16
C15 trunk_3 0 6.715750e-16
C16 trunk_4 0 6.715750e-16
C17 trunk_5 0 6.715750e-16
C18 trunk_6 0 6.715750e-16
C19 trunk_7 0 6.715750e-16
C20 trunk_8 0 6.715750e-16
C21 trunk_9 0 6.715750e-16
C22 trunk_10 0 6.715750e-16
C23 trunk_11 0 6.715750e-16
C24 trunk_12 0 6.715750e-16
C25 trunk_13 0 6.715750e-16
C26 trunk_14 0 6.700644e-16
C27 trunk_15 0 6.730856e-16
C28 trunk_16 0 6.715750e-16
C29 trunk_17 0 6.715750e-16
C30 trunk_18 0 6.715750e-16
C31 trunk_19 0 6.715750e-16
C32 trunk_20 0 6.715750e-16
C33 trunk_21 0 6.715750e-16
C34 trunk_22 0 6.715750e-16
C35 trunk_23 0 6.715750e-16
C36 trunk_24 0 6.715750e-16
C37 trunk_25 0 6.715750e-16
C38 trunk_26 0 6.715750e-16
C39 trunk_27 0 6.715750e-16
C40 trunk_28 0 6.688893e-16
C41 trunk_29 0 6.742607e-16
C42 trunk_30 0 6.715750e-16
C43 trunk_31 0 6.715750e-16
C44 trunk_32 0 6.715750e-16
C45 trunk_33 0 6.715750e-16
C46 trunk_34 0 6.715750e-16
C47 trunk_35 0 6.715750e-16
C48 trunk_36 0 6.715750e-16
C49 trunk_37 0 6.715750e-16
C50 trunk_38 0 6.715750e-16
C51 trunk_39 0 6.715750e-16
C52 trunk_40 0 6.715750e-16
C53 trunk_41 0 6.715750e-16
C54 trunk_42 0 6.715750e-16
C55 trunk_43 0 6.715750e-16
C56 trunk_44 0 6.715750e-16
C57 trunk_45 0 6.715750e-16
C58 trunk_46 0 6.715750e-16
C59 trunk_47 0 6.720792e-16
C60 trunk_48 0 6.710708e-16
C61 trunk_49 0 6.715750e-16
C62 trunk_50 0 6.715750e-16
C63 trunk_51 0 6.715750e-16
C64 trunk_52 0 6.715750e-16
C65 trunk_53 0 6.715750e-16
C66 trunk_54 0 6.715750e-16
C67 trunk_55 0 6.715750e-16
C68 trunk_56 0 6.715750e-16
C69 trunk_57 0 6.715750e-16
C70 trunk_58 0 6.715750e-16
C71 trunk_59 0 6.715750e-16
C72 trunk_60 0 6.715750e-16
C73 trunk_61 0 6.709041e-16
C74 trunk_62 0 6.722459e-16
C75 trunk_63 0 6.715750e-16
C76 trunk_64 0 6.715750e-16
C77 trunk_65 0 6.715750e-16
C78 trunk_66 0 6.715750e-16
C79 trunk_67 0 6.715750e-16
C80 trunk_68 0 6.715750e-16
C81 trunk_69 0 6.715750e-16
C82 trunk_70 0 6.715750e-16
C83 trunk_71 0 6.715750e-16
C84 trunk_72 0 6.715750e-16
C85 trunk_73 0 6.715750e-16
C86 trunk_74 0 6.715750e-16
C87 trunk_75 0 6.715750e-16
C88 trunk_76 0 6.715750e-16
C89 trunk_77 0 6.715750e-16
C90 trunk_78 0 6.715750e-16
C91 trunk_79 0 6.715750e-16
C92 trunk_80 0 6.742607e-16
C93 trunk_81 0 6.688893e-16
C94 trunk_82 0 6.715750e-16
C95 trunk_83 0 6.715750e-16
C96 trunk_84 0 6.715750e-16
C97 trunk_85 0 6.715750e-16
C98 trunk_86 0 6.715750e-16
C99 trunk_87 0 6.715750e-16
C100 trunk_88 0 6.715750e-16
C101 trunk_89 0 6.715750e-16
C102 trunk_90 0 6.715750e-16
C103 trunk_91 0 6.715750e-16
C104 trunk_92 0 6.715750e-16
C105 trunk_93 0 6.715750e-16
C106 trunk_94 0 8.466260e-16
.ends dlclkp2_fan6_1000um__min
.end
