* sdlclkp4_fan2_1200um: sky130_fd_sc_hd__sdlclkp_4 driving 2 sink(s) over 1207.8 um of route
* trunk met1 1200.100 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK
* nom: the route adds 102.8757 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 179.2  a_109_47# 6.411  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 31.52  a_241343_47# 37.32  a_241343_1141# 33.3  a_241425_47# 10.62  a_241425_1141# 89.65  a_241425_1501# 8.525
*     a_241426_363# 88.11  a_241509_47# 7.403  a_241509_1141# 9.963  a_241615_47# 7.836  a_241647_1306# 8.528  a_241656_277# 3.87
*     a_241764_1501# 1.969  a_241783_369# 0.7188  a_241830_271# 1.498  a_241859_1513# 2.049  a_241875_369# 1.901  a_241959_369# 0.3127
*     a_241967_1135# 1.085  a_242022_21# 1.697  a_242077_1109# 1.94  a_242163_1413# 0.5833  a_242255_413# 1.246  a_242348_413# 0.1578
*     a_242414_183# 0.6782  a_242424_1513# 0.8805  a_242586_1135# 0.02628  a_242599_1439# 0.3475  a_242671_413# 0.6757  a_242755_413# 0.09683
*     a_242842_315# 0.3268  w_241278_261# 15.93  w_241278_1050# 29.41  w_n38_261# 30.04
* max: the route adds 126.5319 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 241.9  a_109_47# 5.843  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 45.32  a_241343_47# 48.44  a_241343_1141# 46.89  a_241425_47# 10.04  a_241425_1141# 144.8  a_241425_1501# 7.759
*     a_241426_363# 142.7  a_241509_47# 8.783  a_241509_1141# 9.718  a_241615_47# 8.319  a_241647_1306# 9.347  a_241656_277# 4.341
*     a_241764_1501# 1.979  a_241783_369# 0.8528  a_241830_271# 1.526  a_241859_1513# 1.919  a_241875_369# 1.825  a_241959_369# 0.3406
*     a_241967_1135# 1.07  a_242022_21# 1.545  a_242077_1109# 1.75  a_242163_1413# 0.5323  a_242255_413# 1.12  a_242348_413# 0.1561
*     a_242414_183# 0.6041  a_242424_1513# 0.7643  a_242586_1135# 0.02536  a_242599_1439# 0.3056  a_242671_413# 0.5823  a_242755_413# 0.09225
*     a_242842_315# 0.2871  w_241278_261# 21.95  w_241278_1050# 39.49  w_n38_261# 40.81
* min: the route adds 86.9599 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 144.1  a_109_47# 5.532  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 22.86  a_241343_47# 28.73  a_241343_1141# 24.4  a_241425_47# 9.673  a_241425_1141# 67.73  a_241425_1501# 7.673
*     a_241426_363# 66.34  a_241509_47# 6.075  a_241509_1141# 9.521  a_241615_47# 6.966  a_241647_1306# 7.352  a_241656_277# 3.301
*     a_241764_1501# 1.841  a_241783_369# 0.5953  a_241830_271# 1.372  a_241859_1513# 2.056  a_241875_369# 1.891  a_241959_369# 0.2774
*     a_241967_1135# 1.058  a_242022_21# 1.741  a_242077_1109# 2.017  a_242163_1413# 0.5902  a_242255_413# 1.316  a_242348_413# 0.1535
*     a_242414_183# 0.7189  a_242424_1513# 0.9627  a_242586_1135# 0.02627  a_242599_1439# 0.377  a_242671_413# 0.7466  a_242755_413# 0.09817
*     a_242842_315# 0.3487  w_241278_261# 12.34  w_241278_1050# 23.21  w_n38_261# 23.28
.subckt sdlclkp4_fan2_1200um__nom drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 19.7046
R2 n1 s1_CLK 6.94704
R3 n1 s2_CLK 6.64347
R4 n1 trunk_119 13.4481
R5 trunk_1 trunk_2 8.92857
R6 trunk_2 trunk_3 8.92857
R7 trunk_3 trunk_4 8.92857
R8 trunk_4 trunk_5 8.92857
R9 trunk_5 trunk_6 8.92857
R10 trunk_6 trunk_7 8.92857
R11 trunk_7 trunk_8 8.92857
R12 trunk_8 trunk_9 8.92857
R13 trunk_9 trunk_10 8.92857
R14 trunk_10 trunk_11 8.92857
R15 trunk_11 trunk_12 8.92857
R16 trunk_12 trunk_13 8.92857
R17 trunk_13 trunk_14 8.92857
R18 trunk_14 trunk_15 8.92857
R19 trunk_15 trunk_16 8.92857
R20 trunk_16 trunk_17 8.92857
R21 trunk_17 trunk_18 8.92857
R22 trunk_18 trunk_19 8.92857
R23 trunk_19 trunk_20 8.92857
R24 trunk_20 trunk_21 8.92857
R25 trunk_21 trunk_22 8.92857
R26 trunk_22 trunk_23 8.92857
R27 trunk_23 trunk_24 8.92857
R28 trunk_24 trunk_25 8.92857
R29 trunk_25 trunk_26 8.92857
R30 trunk_26 trunk_27 8.92857
R31 trunk_27 trunk_28 8.92857
R32 trunk_28 trunk_29 8.92857
R33 trunk_29 trunk_30 8.92857
R34 trunk_30 trunk_31 8.92857
R35 trunk_31 trunk_32 8.92857
R36 trunk_32 trunk_33 8.92857
R37 trunk_33 trunk_34 8.92857
R38 trunk_34 trunk_35 8.92857
R39 trunk_35 trunk_36 8.92857
R40 trunk_36 trunk_37 8.92857
R41 trunk_37 trunk_38 8.92857
R42 trunk_38 trunk_39 8.92857
R43 trunk_39 trunk_40 8.92857
R44 trunk_40 trunk_41 8.92857
R45 trunk_41 trunk_42 8.92857
R46 trunk_42 trunk_43 8.92857
R47 trunk_43 trunk_44 8.92857
R48 trunk_44 trunk_45 8.92857
R49 trunk_45 trunk_46 8.92857
R50 trunk_46 trunk_47 8.92857
R51 trunk_47 trunk_48 8.92857
R52 trunk_48 trunk_49 8.92857
R53 trunk_49 trunk_50 8.92857
R54 trunk_50 trunk_51 8.92857
R55 trunk_51 trunk_52 8.92857
R56 trunk_52 trunk_53 8.92857
R57 trunk_53 trunk_54 8.92857
R58 trunk_54 trunk_55 8.92857
R59 trunk_55 trunk_56 8.92857
R60 trunk_56 trunk_57 8.92857
R61 trunk_57 trunk_58 8.92857
R62 trunk_58 trunk_59 8.92857
R63 trunk_59 trunk_60 8.92857
R64 trunk_60 trunk_61 8.92857
R65 trunk_61 trunk_62 8.92857
R66 trunk_62 trunk_63 8.92857
R67 trunk_63 trunk_64 8.92857
R68 trunk_64 trunk_65 8.92857
R69 trunk_65 trunk_66 8.92857
R70 trunk_66 trunk_67 8.92857
R71 trunk_67 trunk_68 8.92857
R72 trunk_68 trunk_69 8.92857
R73 trunk_69 trunk_70 8.92857
R74 trunk_70 trunk_71 8.92857
R75 trunk_71 trunk_72 8.92857
R76 trunk_72 trunk_73 8.92857
R77 trunk_73 trunk_74 8.92857
R78 trunk_74 trunk_75 8.92857
R79 trunk_75 trunk_76 8.92857
R80 trunk_76 trunk_77 8.92857
R81 trunk_77 trunk_78 8.92857
R82 trunk_78 trunk_79 8.92857
R83 trunk_79 trunk_80 8.92857
R84 trunk_80 trunk_81 8.92857
R85 trunk_81 trunk_82 8.92857
R86 trunk_82 trunk_83 8.92857
R87 trunk_83 trunk_84 8.92857
R88 trunk_84 trunk_85 8.92857
R89 trunk_85 trunk_86 8.92857
R90 trunk_86 trunk_87 8.92857
R91 trunk_87 trunk_88 8.92857
R92 trunk_88 trunk_89 8.92857
R93 trunk_89 trunk_90 8.92857
R94 trunk_90 trunk_91 8.92857
R95 trunk_91 trunk_92 8.92857
R96 trunk_92 trunk_93 8.92857
R97 trunk_93 trunk_94 8.92857
R98 trunk_94 trunk_95 8.92857
R99 trunk_95 trunk_96 8.92857
R100 trunk_96 trunk_97 8.92857
R101 trunk_97 trunk_98 8.92857
R102 trunk_98 trunk_99 8.92857
R103 trunk_99 trunk_100 8.92857
R104 trunk_100 trunk_101 8.92857
R105 trunk_101 trunk_102 8.92857
R106 trunk_102 trunk_103 8.92857
R107 trunk_103 trunk_104 8.92857
R108 trunk_104 trunk_105 8.92857
R109 trunk_105 trunk_106 8.92857
R110 trunk_106 trunk_107 8.92857
R111 trunk_107 trunk_108 8.92857
R112 trunk_108 trunk_109 8.92857
R113 trunk_109 trunk_110 8.92857
R114 trunk_110 trunk_111 8.92857
R115 trunk_111 trunk_112 8.92857
R116 trunk_112 trunk_113 8.92857
R117 trunk_113 trunk_114 8.92857
R118 trunk_114 trunk_115 8.92857
R119 trunk_115 trunk_116 8.92857
R120 trunk_116 trunk_117 8.92857
R121 trunk_117 trunk_118 8.92857
R122 trunk_118 trunk_119 8.92857
C1 drv_GCLK 0 4.440750e-16
C2 n1 0 7.688164e-16
C3 s1_CLK 0 2.188314e-16
C4 s2_CLK 0 2.042645e-16
C5 trunk_1 0 1.171582e-15
C6 trunk_2 0 8.466916e-16
C7 trunk_3 0 8.466916e-16
C8 trunk_4 0 8.466916e-16
C9 trunk_5 0 8.466916e-16
C10 trunk_6 0 8.466916e-16
C11 trunk_7 0 8.466916e-16
C12 trunk_8 0 8.466916e-16
C13 trunk_9 0 8.466916e-16
C14 trunk_10 0 8.466916e-16
C15 trunk_11 0 8.466916e-16
C16 trunk_12 0 8.466916e-16
C17 trunk_13 0 8.466916e-16
C18 trunk_14 0 8.466916e-16
C19 trunk_15 0 8.466916e-16
C20 trunk_16 0 8.466916e-16
C21 trunk_17 0 8.466916e-16
C22 trunk_18 0 8.466916e-16
C23 trunk_19 0 8.466916e-16
C24 trunk_20 0 8.466916e-16
C25 trunk_21 0 8.466916e-16
C26 trunk_22 0 8.466916e-16
C27 trunk_23 0 8.466916e-16
C28 trunk_24 0 8.466916e-16
C29 trunk_25 0 8.466916e-16
C30 trunk_26 0 8.466916e-16
C31 trunk_27 0 8.466916e-16
C32 trunk_28 0 8.466916e-16
C33 trunk_29 0 8.466916e-16
C34 trunk_30 0 8.466916e-16
C35 trunk_31 0 8.466916e-16
C36 trunk_32 0 8.466916e-16
C37 trunk_33 0 8.466916e-16
C38 trunk_34 0 8.466916e-16
C39 trunk_35 0 8.466916e-16
C40 trunk_36 0 8.466916e-16
C41 trunk_37 0 8.466916e-16
C42 trunk_38 0 8.466916e-16
C43 trunk_39 0 8.466916e-16
C44 trunk_40 0 8.466916e-16
C45 trunk_41 0 8.466916e-16
C46 trunk_42 0 8.466916e-16
C47 trunk_43 0 8.466916e-16
C48 trunk_44 0 8.466916e-16
C49 trunk_45 0 8.466916e-16
C50 trunk_46 0 8.466916e-16
C51 trunk_47 0 8.466916e-16
C52 trunk_48 0 8.466916e-16
C53 trunk_49 0 8.466916e-16
C54 trunk_50 0 8.466916e-16
C55 trunk_51 0 8.466916e-16
C56 trunk_52 0 8.466916e-16
C57 trunk_53 0 8.466916e-16
C58 trunk_54 0 8.466916e-16
C59 trunk_55 0 8.466916e-16
C60 trunk_56 0 8.466916e-16
C61 trunk_57 0 8.466916e-16
C62 trunk_58 0 8.466916e-16
C63 trunk_59 0 8.466916e-16
C64 trunk_60 0 8.466916e-16
C65 trunk_61 0 8.466916e-16
C66 trunk_62 0 8.466916e-16
C67 trunk_63 0 8.466916e-16
C68 trunk_64 0 8.466916e-16
C69 trunk_65 0 8.466916e-16
C70 trunk_66 0 8.466916e-16
C71 trunk_67 0 8.466916e-16
C72 trunk_68 0 8.466916e-16
C73 trunk_69 0 8.466916e-16
C74 trunk_70 0 8.466916e-16
C75 trunk_71 0 8.466916e-16
C76 trunk_72 0 8.466916e-16
C77 trunk_73 0 8.466916e-16
C78 trunk_74 0 8.466916e-16
C79 trunk_75 0 8.466916e-16
C80 trunk_76 0 8.466916e-16
C81 trunk_77 0 8.466916e-16
C82 trunk_78 0 8.466916e-16
C83 trunk_79 0 8.466916e-16
C84 trunk_80 0 8.466916e-16
C85 trunk_81 0 8.466916e-16
C86 trunk_82 0 8.466916e-16
C87 trunk_83 0 8.466916e-16
C88 trunk_84 0 8.466916e-16
C89 trunk_85 0 8.466916e-16
C90 trunk_86 0 8.466916e-16
C91 trunk_87 0 8.466916e-16
C92 trunk_88 0 8.466916e-16
C93 trunk_89 0 8.466916e-16
C94 trunk_90 0 8.466916e-16
C95 trunk_91 0 8.466916e-16
C96 trunk_92 0 8.466916e-16
C97 trunk_93 0 8.466916e-16
C98 trunk_94 0 8.466916e-16
C99 trunk_95 0 8.466916e-16
C100 trunk_96 0 8.466916e-16
C101 trunk_97 0 8.466916e-16
C102 trunk_98 0 8.466916e-16
C103 trunk_99 0 8.466916e-16
C104 trunk_100 0 8.466916e-16
C105 trunk_101 0 8.466916e-16
C106 trunk_102 0 8.466916e-16
C107 trunk_103 0 8.466916e-16
C108 trunk_104 0 8.466916e-16
C109 trunk_105 0 8.466916e-16
C110 trunk_106 0 8.466916e-16
C111 trunk_107 0 8.466916e-16
C112 trunk_108 0 8.466916e-16
C113 trunk_109 0 8.466916e-16
C114 trunk_110 0 8.466916e-16
C115 trunk_111 0 8.466916e-16
C116 trunk_112 0 8.466916e-16
C117 trunk_113 0 8.466916e-16
C118 trunk_114 0 8.466916e-16
C119 trunk_115 0 8.466916e-16
C120 trunk_116 0 8.466916e-16
C121 trunk_117 0 8.466916e-16
C122 trunk_118 0 8.466916e-16
C123 trunk_119 0 1.005177e-15
.ends sdlclkp4_fan2_1200um__nom
.subckt sdlclkp4_fan2_1200um__max drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 42.4174
R2 n1 s1_CLK 17.8386
R3 n1 s2_CLK 17.4864
R4 n1 trunk_119 25.3798
R5 trunk_1 trunk_2 10.3571
R6 trunk_2 trunk_3 10.3571
R7 trunk_3 trunk_4 10.3571
R8 trunk_4 trunk_5 10.3571
R9 trunk_5 trunk_6 10.3571
R10 trunk_6 trunk_7 10.3571
R11 trunk_7 trunk_8 10.3571
R12 trunk_8 trunk_9 10.3571
R13 trunk_9 trunk_10 10.3571
R14 trunk_10 trunk_11 10.3571
R15 trunk_11 trunk_12 10.3571
R16 trunk_12 trunk_13 10.3571
R17 trunk_13 trunk_14 10.3571
R18 trunk_14 trunk_15 10.3571
R19 trunk_15 trunk_16 10.3571
R20 trunk_16 trunk_17 10.3571
R21 trunk_17 trunk_18 10.3571
R22 trunk_18 trunk_19 10.3571
R23 trunk_19 trunk_20 10.3571
R24 trunk_20 trunk_21 10.3571
R25 trunk_21 trunk_22 10.3571
R26 trunk_22 trunk_23 10.3571
R27 trunk_23 trunk_24 10.3571
R28 trunk_24 trunk_25 10.3571
R29 trunk_25 trunk_26 10.3571
R30 trunk_26 trunk_27 10.3571
R31 trunk_27 trunk_28 10.3571
R32 trunk_28 trunk_29 10.3571
R33 trunk_29 trunk_30 10.3571
R34 trunk_30 trunk_31 10.3571
R35 trunk_31 trunk_32 10.3571
R36 trunk_32 trunk_33 10.3571
R37 trunk_33 trunk_34 10.3571
R38 trunk_34 trunk_35 10.3571
R39 trunk_35 trunk_36 10.3571
R40 trunk_36 trunk_37 10.3571
R41 trunk_37 trunk_38 10.3571
R42 trunk_38 trunk_39 10.3571
R43 trunk_39 trunk_40 10.3571
R44 trunk_40 trunk_41 10.3571
R45 trunk_41 trunk_42 10.3571
R46 trunk_42 trunk_43 10.3571
R47 trunk_43 trunk_44 10.3571
R48 trunk_44 trunk_45 10.3571
R49 trunk_45 trunk_46 10.3571
R50 trunk_46 trunk_47 10.3571
R51 trunk_47 trunk_48 10.3571
R52 trunk_48 trunk_49 10.3571
R53 trunk_49 trunk_50 10.3571
R54 trunk_50 trunk_51 10.3571
R55 trunk_51 trunk_52 10.3571
R56 trunk_52 trunk_53 10.3571
R57 trunk_53 trunk_54 10.3571
R58 trunk_54 trunk_55 10.3571
R59 trunk_55 trunk_56 10.3571
R60 trunk_56 trunk_57 10.3571
R61 trunk_57 trunk_58 10.3571
R62 trunk_58 trunk_59 10.3571
R63 trunk_59 trunk_60 10.3571
R64 trunk_60 trunk_61 10.3571
R65 trunk_61 trunk_62 10.3571
R66 trunk_62 trunk_63 10.3571
R67 trunk_63 trunk_64 10.3571
R68 trunk_64 trunk_65 10.3571
R69 trunk_65 trunk_66 10.3571
R70 trunk_66 trunk_67 10.3571
R71 trunk_67 trunk_68 10.3571
R72 trunk_68 trunk_69 10.3571
R73 trunk_69 trunk_70 10.3571
R74 trunk_70 trunk_71 10.3571
R75 trunk_71 trunk_72 10.3571
R76 trunk_72 trunk_73 10.3571
R77 trunk_73 trunk_74 10.3571
R78 trunk_74 trunk_75 10.3571
R79 trunk_75 trunk_76 10.3571
R80 trunk_76 trunk_77 10.3571
R81 trunk_77 trunk_78 10.3571
R82 trunk_78 trunk_79 10.3571
R83 trunk_79 trunk_80 10.3571
R84 trunk_80 trunk_81 10.3571
R85 trunk_81 trunk_82 10.3571
R86 trunk_82 trunk_83 10.3571
R87 trunk_83 trunk_84 10.3571
R88 trunk_84 trunk_85 10.3571
R89 trunk_85 trunk_86 10.3571
R90 trunk_86 trunk_87 10.3571
R91 trunk_87 trunk_88 10.3571
R92 trunk_88 trunk_89 10.3571
R93 trunk_89 trunk_90 10.3571
R94 trunk_90 trunk_91 10.3571
R95 trunk_91 trunk_92 10.3571
R96 trunk_92 trunk_93 10.3571
R97 trunk_93 trunk_94 10.3571
R98 trunk_94 trunk_95 10.3571
R99 trunk_95 trunk_96 10.3571
R100 trunk_96 trunk_97 10.3571
R101 trunk_97 trunk_98 10.3571
R102 trunk_98 trunk_99 10.3571
R103 trunk_99 trunk_100 10.3571
R104 trunk_100 trunk_101 10.3571
R105 trunk_101 trunk_102 10.3571
R106 trunk_102 trunk_103 10.3571
R107 trunk_103 trunk_104 10.3571
R108 trunk_104 trunk_105 10.3571
R109 trunk_105 trunk_106 10.3571
R110 trunk_106 trunk_107 10.3571
R111 trunk_107 trunk_108 10.3571
R112 trunk_108 trunk_109 10.3571
R113 trunk_109 trunk_110 10.3571
R114 trunk_110 trunk_111 10.3571
R115 trunk_111 trunk_112 10.3571
R116 trunk_112 trunk_113 10.3571
R117 trunk_113 trunk_114 10.3571
R118 trunk_114 trunk_115 10.3571
R119 trunk_115 trunk_116 10.3571
R120 trunk_116 trunk_117 10.3571
R121 trunk_117 trunk_118 10.3571
R122 trunk_118 trunk_119 10.3571
C1 drv_GCLK 0 3.877256e-16
C2 n1 0 8.671505e-16
C3 s1_CLK 0 2.270859e-16
C4 s2_CLK 0 2.164137e-16
C5 trunk_1 0 1.593210e-15
C6 trunk_2 0 1.041499e-15
C7 trunk_3 0 1.041499e-15
C8 trunk_4 0 1.041499e-15
C9 trunk_5 0 1.041499e-15
C10 trunk_6 0 1.041499e-15
C11 trunk_7 0 1.041499e-15
C12 trunk_8 0 1.041499e-15
C13 trunk_9 0 1.041499e-15
C14 trunk_10 0 1.041499e-15
C15 trunk_11 0 1.041499e-15
C16 trunk_12 0 1.041499e-15
C17 trunk_13 0 1.041499e-15
C18 trunk_14 0 1.041499e-15
C19 trunk_15 0 1.041499e-15
C20 trunk_16 0 1.041499e-15
C21 trunk_17 0 1.041499e-15
C22 trunk_18 0 1.041499e-15
C23 trunk_19 0 1.041499e-15
C24 trunk_20 0 1.041499e-15
C25 trunk_21 0 1.041499e-15
C26 trunk_22 0 1.041499e-15
C27 trunk_23 0 1.041499e-15
C28 trunk_24 0 1.041499e-15
C29 trunk_25 0 1.041499e-15
C30 trunk_26 0 1.041499e-15
C31 trunk_27 0 1.041499e-15
C32 trunk_28 0 1.041499e-15
C33 trunk_29 0 1.041499e-15
C34 trunk_30 0 1.041499e-15
C35 trunk_31 0 1.041499e-15
C36 trunk_32 0 1.041499e-15
C37 trunk_33 0 1.041499e-15
C38 trunk_34 0 1.041499e-15
C39 trunk_35 0 1.041499e-15
C40 trunk_36 0 1.041499e-15
C41 trunk_37 0 1.041499e-15
C42 trunk_38 0 1.041499e-15
C43 trunk_39 0 1.041499e-15
C44 trunk_40 0 1.041499e-15
C45 trunk_41 0 1.041499e-15
C46 trunk_42 0 1.041499e-15
C47 trunk_43 0 1.041499e-15
C48 trunk_44 0 1.041499e-15
C49 trunk_45 0 1.041499e-15
C50 trunk_46 0 1.041499e-15
C51 trunk_47 0 1.041499e-15
C52 trunk_48 0 1.041499e-15
C53 trunk_49 0 1.041499e-15
C54 trunk_50 0 1.041499e-15
C55 trunk_51 0 1.041499e-15
C56 trunk_52 0 1.041499e-15
C57 trunk_53 0 1.041499e-15
C58 trunk_54 0 1.041499e-15
C59 trunk_55 0 1.041499e-15
C60 trunk_56 0 1.041499e-15
C61 trunk_57 0 1.041499e-15
C62 trunk_58 0 1.041499e-15
C63 trunk_59 0 1.041499e-15
C64 trunk_60 0 1.041499e-15
C65 trunk_61 0 1.041499e-15
C66 trunk_62 0 1.041499e-15
C67 trunk_63 0 1.041499e-15
C68 trunk_64 0 1.041499e-15
C69 trunk_65 0 1.041499e-15
C70 trunk_66 0 1.041499e-15
C71 trunk_67 0 1.041499e-15
C72 trunk_68 0 1.041499e-15
C73 trunk_69 0 1.041499e-15
C74 trunk_70 0 1.041499e-15
C75 trunk_71 0 1.041499e-15
C76 trunk_72 0 1.041499e-15
C77 trunk_73 0 1.041499e-15
C78 trunk_74 0 1.041499e-15
C79 trunk_75 0 1.041499e-15
C80 trunk_76 0 1.041499e-15
C81 trunk_77 0 1.041499e-15
C82 trunk_78 0 1.041499e-15
C83 trunk_79 0 1.041499e-15
C84 trunk_80 0 1.041499e-15
C85 trunk_81 0 1.041499e-15
C86 trunk_82 0 1.041499e-15
C87 trunk_83 0 1.041499e-15
C88 trunk_84 0 1.041499e-15
C89 trunk_85 0 1.041499e-15
C90 trunk_86 0 1.041499e-15
C91 trunk_87 0 1.041499e-15
C92 trunk_88 0 1.041499e-15
C93 trunk_89 0 1.041499e-15
C94 trunk_90 0 1.041499e-15
C95 trunk_91 0 1.041499e-15
C96 trunk_92 0 1.041499e-15
C97 trunk_93 0 1.041499e-15
C98 trunk_94 0 1.041499e-15
C99 trunk_95 0 1.041499e-15
C100 trunk_96 0 1.041499e-15
C101 trunk_97 0 1.041499e-15
C102 trunk_98 0 1.041499e-15
C103 trunk_99 0 1.041499e-15
C104 trunk_100 0 1.041499e-15
C105 trunk_101 0 1.041499e-15
C106 trunk_102 0 1.041499e-15
C107 trunk_103 0 1.041499e-15
C108 trunk_104 0 1.041499e-15
C109 trunk_105 0 1.041499e-15
C110 trunk_106 0 1.041499e-15
C111 trunk_107 0 1.041499e-15
C112 trunk_108 0 1.041499e-15
C113 trunk_109 0 1.041499e-15
C114 trunk_110 0 1.041499e-15
C115 trunk_111 0 1.041499e-15
C116 trunk_112 0 1.041499e-15
C117 trunk_113 0 1.041499e-15
C118 trunk_114 0 1.041499e-15
C119 trunk_115 0 1.041499e-15
C120 trunk_116 0 1.041499e-15
C121 trunk_117 0 1.041499e-15
C122 trunk_118 0 1.041499e-15
C123 trunk_119 0 1.384895e-15
.ends sdlclkp4_fan2_1200um__max
.subckt sdlclkp4_fan2_1200um__min drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 12.9919
R2 n1 s1_CLK 4.05551
R3 n1 s2_CLK 3.80051
R4 n1 trunk_119 9.51641
R5 trunk_1 trunk_2 7.5
R6 trunk_2 trunk_3 7.5
R7 trunk_3 trunk_4 7.5
R8 trunk_4 trunk_5 7.5
R9 trunk_5 trunk_6 7.5
R10 trunk_6 trunk_7 7.5
R11 trunk_7 trunk_8 7.5
R12 trunk_8 trunk_9 7.5
R13 trunk_9 trunk_10 7.5
R14 trunk_10 trunk_11 7.5
R15 trunk_11 trunk_12 7.5
R16 trunk_12 trunk_13 7.5
R17 trunk_13 trunk_14 7.5
R18 trunk_14 trunk_15 7.5
R19 trunk_15 trunk_16 7.5
R20 trunk_16 trunk_17 7.5
R21 trunk_17 trunk_18 7.5
R22 trunk_18 trunk_19 7.5
R23 trunk_19 trunk_20 7.5
R24 trunk_20 trunk_21 7.5
R25 trunk_21 trunk_22 7.5
R26 trunk_22 trunk_23 7.5
R27 trunk_23 trunk_24 7.5
R28 trunk_24 trunk_25 7.5
R29 trunk_25 trunk_26 7.5
R30 trunk_26 trunk_27 7.5
R31 trunk_27 trunk_28 7.5
R32 trunk_28 trunk_29 7.5
R33 trunk_29 trunk_30 7.5
R34 trunk_30 trunk_31 7.5
R35 trunk_31 trunk_32 7.5
R36 trunk_32 trunk_33 7.5
R37 trunk_33 trunk_34 7.5
R38 trunk_34 trunk_35 7.5
R39 trunk_35 trunk_36 7.5
R40 trunk_36 trunk_37 7.5
R41 trunk_37 trunk_38 7.5
R42 trunk_38 trunk_39 7.5
R43 trunk_39 trunk_40 7.5
R44 trunk_40 trunk_41 7.5
R45 trunk_41 trunk_42 7.5
R46 trunk_42 trunk_43 7.5
R47 trunk_43 trunk_44 7.5
R48 trunk_44 trunk_45 7.5
R49 trunk_45 trunk_46 7.5
R50 trunk_46 trunk_47 7.5
R51 trunk_47 trunk_48 7.5
R52 trunk_48 trunk_49 7.5
R53 trunk_49 trunk_50 7.5
R54 trunk_50 trunk_51 7.5
R55 trunk_51 trunk_52 7.5
R56 trunk_52 trunk_53 7.5
R57 trunk_53 trunk_54 7.5
R58 trunk_54 trunk_55 7.5
R59 trunk_55 trunk_56 7.5
R60 trunk_56 trunk_57 7.5
R61 trunk_57 trunk_58 7.5
R62 trunk_58 trunk_59 7.5
R63 trunk_59 trunk_60 7.5
R64 trunk_60 trunk_61 7.5
R65 trunk_61 trunk_62 7.5
R66 trunk_62 trunk_63 7.5
R67 trunk_63 trunk_64 7.5
R68 trunk_64 trunk_65 7.5
R69 trunk_65 trunk_66 7.5
R70 trunk_66 trunk_67 7.5
R71 trunk_67 trunk_68 7.5
R72 trunk_68 trunk_69 7.5
R73 trunk_69 trunk_70 7.5
R74 trunk_70 trunk_71 7.5
R75 trunk_71 trunk_72 7.5
R76 trunk_72 trunk_73 7.5
R77 trunk_73 trunk_74 7.5
R78 trunk_74 trunk_75 7.5
R79 trunk_75 trunk_76 7.5
R80 trunk_76 trunk_77 7.5
R81 trunk_77 trunk_78 7.5
R82 trunk_78 trunk_79 7.5
R83 trunk_79 trunk_80 7.5
R84 trunk_80 trunk_81 7.5
R85 trunk_81 trunk_82 7.5
R86 trunk_82 trunk_83 7.5
R87 trunk_83 trunk_84 7.5
R88 trunk_84 trunk_85 7.5
R89 trunk_85 trunk_86 7.5
R90 trunk_86 trunk_87 7.5
R91 trunk_87 trunk_88 7.5
R92 trunk_88 trunk_89 7.5
R93 trunk_89 trunk_90 7.5
R94 trunk_90 trunk_91 7.5
R95 trunk_91 trunk_92 7.5
R96 trunk_92 trunk_93 7.5
R97 trunk_93 trunk_94 7.5
R98 trunk_94 trunk_95 7.5
R99 trunk_95 trunk_96 7.5
R100 trunk_96 trunk_97 7.5
R101 trunk_97 trunk_98 7.5
R102 trunk_98 trunk_99 7.5
R103 trunk_99 trunk_100 7.5
R104 trunk_100 trunk_101 7.5
R105 trunk_101 trunk_102 7.5
R106 trunk_102 trunk_103 7.5
R107 trunk_103 trunk_104 7.5
R108 trunk_104 trunk_105 7.5
R109 trunk_105 trunk_106 7.5
R110 trunk_106 trunk_107 7.5
R111 trunk_107 trunk_108 7.5
R112 trunk_108 trunk_109 7.5
R113 trunk_109 trunk_110 7.5
R114 trunk_110 trunk_111 7.5
R115 trunk_111 trunk_112 7.5
R116 trunk_112 trunk_113 7.5
R117 trunk_113 trunk_114 7.5
R118 trunk_114 trunk_115 7.5
R119 trunk_115 trunk_116 7.5
R120 trunk_116 trunk_117 7.5
R121 trunk_117 trunk_118 7.5
R122 trunk_118 trunk_119 7.5
C1 drv_GCLK 0 4.597917e-16
C2 n1 0 6.599617e-16
C3 s1_CLK 0 2.086051e-16
C4 s2_CLK 0 1.881690e-16
C5 trunk_1 0 9.279938e-16
C6 trunk_2 0 7.155162e-16
C7 trunk_3 0 7.155162e-16
C8 trunk_4 0 7.155162e-16
C9 trunk_5 0 7.155162e-16
C10 trunk_6 0 7.155162e-16
C11 trunk_7 0 7.155162e-16
C12 trunk_8 0 7.155162e-16
C13 trunk_9 0 7.155162e-16
C14 trunk_10 0 7.155162e-16
C15 trunk_11 0 7.155162e-16
C16 trunk_12 0 7.155162e-16
C17 trunk_13 0 7.155162e-16
C18 trunk_14 0 7.155162e-16
C19 trunk_15 0 7.155162e-16
C20 trunk_16 0 7.155162e-16
C21 trunk_17 0 7.155162e-16
C22 trunk_18 0 7.155162e-16
C23 trunk_19 0 7.155162e-16
C24 trunk_20 0 7.155162e-16
C25 trunk_21 0 7.155162e-16
C26 trunk_22 0 7.155162e-16
C27 trunk_23 0 7.155162e-16
C28 trunk_24 0 7.155162e-16
C29 trunk_25 0 7.155162e-16
C30 trunk_26 0 7.155162e-16
C31 trunk_27 0 7.155162e-16
C32 trunk_28 0 7.155162e-16
C33 trunk_29 0 7.155162e-16
C34 trunk_30 0 7.155162e-16
C35 trunk_31 0 7.155162e-16
C36 trunk_32 0 7.155162e-16
C37 trunk_33 0 7.155162e-16
C38 trunk_34 0 7.155162e-16
C39 trunk_35 0 7.155162e-16
C40 trunk_36 0 7.155162e-16
C41 trunk_37 0 7.155162e-16
C42 trunk_38 0 7.155162e-16
C43 trunk_39 0 7.155162e-16
C44 trunk_40 0 7.155162e-16
C45 trunk_41 0 7.155162e-16
C46 trunk_42 0 7.155162e-16
C47 trunk_43 0 7.155162e-16
C48 trunk_44 0 7.155162e-16
C49 trunk_45 0 7.155162e-16
C50 trunk_46 0 7.155162e-16
C51 trunk_47 0 7.155162e-16
C52 trunk_48 0 7.155162e-16
C53 trunk_49 0 7.155162e-16
C54 trunk_50 0 7.155162e-16
C55 trunk_51 0 7.155162e-16
C56 trunk_52 0 7.155162e-16
C57 trunk_53 0 7.155162e-16
C58 trunk_54 0 7.155162e-16
C59 trunk_55 0 7.155162e-16
C60 trunk_56 0 7.155162e-16
C61 trunk_57 0 7.155162e-16
C62 trunk_58 0 7.155162e-16
C63 trunk_59 0 7.155162e-16
C64 trunk_60 0 7.155162e-16
C65 trunk_61 0 7.155162e-16
C66 trunk_62 0 7.155162e-16
C67 trunk_63 0 7.155162e-16
C68 trunk_64 0 7.155162e-16
C69 trunk_65 0 7.155162e-16
C70 trunk_66 0 7.155162e-16
C71 trunk_67 0 7.155162e-16
C72 trunk_68 0 7.155162e-16
C73 trunk_69 0 7.155162e-16
C74 trunk_70 0 7.155162e-16
C75 trunk_71 0 7.155162e-16
C76 trunk_72 0 7.155162e-16
C77 trunk_73 0 7.155162e-16
C78 trunk_74 0 7.155162e-16
C79 trunk_75 0 7.155162e-16
C80 trunk_76 0 7.155162e-16
C81 trunk_77 0 7.155162e-16
C82 trunk_78 0 7.155162e-16
C83 trunk_79 0 7.155162e-16
C84 trunk_80 0 7.155162e-16
C85 trunk_81 0 7.155162e-16
C86 trunk_82 0 7.155162e-16
C87 trunk_83 0 7.155162e-16
C88 trunk_84 0 7.155162e-16
C89 trunk_85 0 7.155162e-16
C90 trunk_86 0 7.155162e-16
C91 trunk_87 0 7.155162e-16
C92 trunk_88 0 7.155162e-16
C93 trunk_89 0 7.155162e-16
C94 trunk_90 0 7.155162e-16
C95 trunk_91 0 7.155162e-16
C96 trunk_92 0 7.155162e-16
C97 trunk_93 0 7.155162e-16
C98 trunk_94 0 7.155162e-16
C99 trunk_95 0 7.155162e-16
C100 trunk_96 0 7.155162e-16
C101 trunk_97 0 7.155162e-16
C102 trunk_98 0 7.155162e-16
C103 trunk_99 0 7.155162e-16
C104 trunk_100 0 7.155162e-16
C105 trunk_101 0 7.155162e-16
C106 trunk_102 0 7.155162e-16
C107 trunk_103 0 7.155162e-16
C108 trunk_104 0 7.155162e-16
C109 trunk_105 0 7.155162e-16
C110 trunk_106 0 7.155162e-16
C111 trunk_107 0 7.155162e-16
C112 trunk_108 0 7.155162e-16
C113 trunk_109 0 7.155162e-16
C114 trunk_110 0 7.155162e-16
C115 trunk_111 0 7.155162e-16
C116 trunk_112 0 7.155162e-16
C117 trunk_113 0 7.155162e-16
C118 trunk_114 0 7.155162e-16
C119 trunk_115 0 7.155162e-16
C120 trunk_116 0 7.155162e-16
C121 trunk_117 0 7.155162e-16
C122 trunk_118 0 7.155162e-16
C123 trunk_119 0 7.999472e-16
.ends sdlclkp4_fan2_1200um__min
.end
