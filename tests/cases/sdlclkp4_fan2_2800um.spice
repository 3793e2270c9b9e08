* sdlclkp4_fan2_2800um: sky130_fd_sc_hd__sdlclkp_4 driving 2 sink(s) over 2807.6 um of route
* trunk met1 2799.980 um long, 0.140 um wide, labelled every 20 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK
* nom: the route adds 238.4647 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 179.2  a_109_47# 6.411  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 31.52  a_561319_47# 37.32  a_561319_1141# 33.3  a_561401_47# 10.62  a_561401_1141# 89.65  a_561401_1501# 8.525
*     a_561402_363# 88.11  a_561485_47# 7.403  a_561485_1141# 9.963  a_561591_47# 7.836  a_561623_1306# 8.528  a_561632_277# 3.87
*     a_561740_1501# 1.969  a_561759_369# 0.7188  a_561806_271# 1.498  a_561835_1513# 2.049  a_561851_369# 1.901  a_561935_369# 0.3127
*     a_561943_1135# 1.085  a_561998_21# 1.697  a_562053_1109# 1.94  a_562139_1413# 0.5833  a_562231_413# 1.246  a_562324_413# 0.1578
*     a_562390_183# 0.6782  a_562400_1513# 0.8805  a_562562_1135# 0.02628  a_562575_1439# 0.3475  a_562647_413# 0.6757  a_562731_413# 0.09683
*     a_562818_315# 0.3268  w_561254_261# 15.93  w_561254_1050# 29.41  w_n38_261# 30.04
* max: the route adds 293.2039 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 241.9  a_109_47# 5.843  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 45.32  a_561319_47# 48.44  a_561319_1141# 46.89  a_561401_47# 10.04  a_561401_1141# 144.8  a_561401_1501# 7.759
*     a_561402_363# 142.7  a_561485_47# 8.783  a_561485_1141# 9.718  a_561591_47# 8.319  a_561623_1306# 9.347  a_561632_277# 4.341
*     a_561740_1501# 1.979  a_561759_369# 0.8528  a_561806_271# 1.526  a_561835_1513# 1.919  a_561851_369# 1.825  a_561935_369# 0.3406
*     a_561943_1135# 1.07  a_561998_21# 1.545  a_562053_1109# 1.75  a_562139_1413# 0.5323  a_562231_413# 1.12  a_562324_413# 0.1561
*     a_562390_183# 0.6041  a_562400_1513# 0.7643  a_562562_1135# 0.02536  a_562575_1439# 0.3056  a_562647_413# 0.5823  a_562731_413# 0.09225
*     a_562818_315# 0.2871  w_561254_261# 21.95  w_561254_1050# 39.49  w_n38_261# 40.81
* min: the route adds 201.5885 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 144.1  a_109_47# 5.532  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 22.86  a_561319_47# 28.73  a_561319_1141# 24.4  a_561401_47# 9.673  a_561401_1141# 67.73  a_561401_1501# 7.673
*     a_561402_363# 66.34  a_561485_47# 6.075  a_561485_1141# 9.521  a_561591_47# 6.966  a_561623_1306# 7.352  a_561632_277# 3.301
*     a_561740_1501# 1.841  a_561759_369# 0.5953  a_561806_271# 1.372  a_561835_1513# 2.056  a_561851_369# 1.891  a_561935_369# 0.2774
*     a_561943_1135# 1.058  a_561998_21# 1.741  a_562053_1109# 2.017  a_562139_1413# 0.5902  a_562231_413# 1.316  a_562324_413# 0.1535
*     a_562390_183# 0.7189  a_562400_1513# 0.9627  a_562562_1135# 0.02627  a_562575_1439# 0.377  a_562647_413# 0.7466  a_562731_413# 0.09817
*     a_562818_315# 0.3487  w_561254_261# 12.34  w_561254_1050# 23.21  w_n38_261# 23.28
.subckt sdlclkp4_fan2_2800um__nom drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 28.6332
R2 n1 s1_CLK 6.94704
R3 n1 s2_CLK 6.64347
R4 n1 trunk_139 22.2695
R5 trunk_1 trunk_2 17.8571
R6 trunk_2 trunk_3 17.8571
R7 trunk_3 trunk_4 17.8571
R8 trunk_4 trunk_5 17.8571
R9 trunk_5 trunk_6 17.8571
R10 trunk_6 trunk_7 17.8571
R11 trunk_7 trunk_8 17.8571
R12 trunk_8 trunk_9 17.8571
R13 trunk_9 trunk_10 17.8571
R14 trunk_10 trunk_11 17.8571
R15 trunk_11 trunk_12 17.8571
R16 trunk_12 trunk_13 17.8571
R17 trunk_13 trunk_14 17.8571
R18 trunk_14 trunk_15 17.8571
R19 trunk_15 trunk_16 17.8571
R20 trunk_16 trunk_17 17.8571
R21 trunk_17 trunk_18 17.8571
R22 trunk_18 trunk_19 17.8571
R23 trunk_19 trunk_20 17.8571
R24 trunk_20 trunk_21 17.8571
R25 trunk_21 trunk_22 17.8571
R26 trunk_22 trunk_23 17.8571
R27 trunk_23 trunk_24 17.8571
R28 trunk_24 trunk_25 17.8571
R29 trunk_25 trunk_26 17.8571
R30 trunk_26 trunk_27 17.8571
R31 trunk_27 trunk_28 17.8571
R32 trunk_28 trunk_29 17.8571
R33 trunk_29 trunk_30 17.8571
R34 trunk_30 trunk_31 17.8571
R35 trunk_31 trunk_32 17.8571
R36 trunk_32 trunk_33 17.8571
R37 trunk_33 trunk_34 17.8571
R38 trunk_34 trunk_35 17.8571
R39 trunk_35 trunk_36 17.8571
R40 trunk_36 trunk_37 17.8571
R41 trunk_37 trunk_38 17.8571
R42 trunk_38 trunk_39 17.8571
R43 trunk_39 trunk_40 17.8571
R44 trunk_40 trunk_41 17.8571
R45 trunk_41 trunk_42 17.8571
R46 trunk_42 trunk_43 17.8571
R47 trunk_43 trunk_44 17.8571
R48 trunk_44 trunk_45 17.8571
R49 trunk_45 trunk_46 17.8571
R50 trunk_46 trunk_47 17.8571
R51 trunk_47 trunk_48 17.8571
R52 trunk_48 trunk_49 17.8571
R53 trunk_49 trunk_50 17.8571
R54 trunk_50 trunk_51 17.8571
R55 trunk_51 trunk_52 17.8571
R56 trunk_52 trunk_53 17.8571
R57 trunk_53 trunk_54 17.8571
R58 trunk_54 trunk_55 17.8571
R59 trunk_55 trunk_56 17.8571
R60 trunk_56 trunk_57 17.8571
R61 trunk_57 trunk_58 17.8571
R62 trunk_58 trunk_59 17.8571
R63 trunk_59 trunk_60 17.8571
R64 trunk_60 trunk_61 17.8571
R65 trunk_61 trunk_62 17.8571
R66 trunk_62 trunk_63 17.8571
R67 trunk_63 trunk_64 17.8571
R68 trunk_64 trunk_65 17.8571
R69 trunk_65 trunk_66 17.8571
R70 trunk_66 trunk_67 17.8571
R71 trunk_67 trunk_68 17.8571
R72 trunk_68 trunk_69 17.8571
R73 trunk_69 trunk_70 17.8571
R74 trunk_70 trunk_71 17.8571
R75 trunk_71 trunk_72 17.8571
R76 trunk_72 trunk_73 17.8571
R77 trunk_73 trunk_74 17.8571
R78 trunk_74 trunk_75 17.8571
R79 trunk_75 trunk_76 17.8571
R80 trunk_76 trunk_77 17.8571
R81 trunk_77 trunk_78 17.8571
R82 trunk_78 trunk_79 17.8571
R83 trunk_79 trunk_80 17.8571
R84 trunk_80 trunk_81 17.8571
R85 trunk_81 trunk_82 17.8571
R86 trunk_82 trunk_83 17.8571
R87 trunk_83 trunk_84 17.8571
R88 trunk_84 trunk_85 17.8571
R89 trunk_85 trunk_86 17.8571
R90 trunk_86 trunk_87 17.8571
R91 trunk_87 trunk_88 17.8571
R92 trunk_88 trunk_89 17.8571
R93 trunk_89 trunk_90 17.8571
R94 trunk_90 trunk_91 17.8571
R95 trunk_91 trunk_92 17.8571
R96 trunk_92 trunk_93 17.8571
R97 trunk_93 trunk_94 17.8571
R98 trunk_94 trunk_95 17.8571
R99 trunk_95 trunk_96 17.8571
R100 trunk_96 trunk_97 17.8571
R101 trunk_97 trunk_98 17.8571
R102 trunk_98 trunk_99 17.8571
R103 trunk_99 trunk_100 17.8571
R104 trunk_100 trunk_101 17.8571
R105 trunk_101 trunk_102 17.8571
R106 trunk_102 trunk_103 17.8571
R107 trunk_103 trunk_104 17.8571
R108 trunk_104 trunk_105 17.8571
R109 trunk_105 trunk_106 17.8571
R110 trunk_106 trunk_107 17.8571
R111 trunk_107 trunk_108 17.8571
R112 trunk_108 trunk_109 17.8571
R113 trunk_109 trunk_110 17.8571
R114 trunk_110 trunk_111 17.8571
R115 trunk_111 trunk_112 17.8571
R116 trunk_112 trunk_113 17.8571
R117 trunk_113 trunk_114 17.8571
R118 trunk_114 trunk_115 17.8571
R119 trunk_115 trunk_116 17.8571
R120 trunk_116 trunk_117 17.8571
R121 trunk_117 trunk_118 17.8571
R122 trunk_118 trunk_119 17.8571
R123 trunk_119 trunk_120 17.8571
R124 trunk_120 trunk_121 17.8571
R125 trunk_121 trunk_122 17.8571
R126 trunk_122 trunk_123 17.8571
R127 trunk_123 trunk_124 17.8571
R128 trunk_124 trunk_125 17.8571
R129 trunk_125 trunk_126 17.8571
R130 trunk_126 trunk_127 17.8571
R131 trunk_127 trunk_128 17.8571
R132 trunk_128 trunk_129 17.8571
R133 trunk_129 trunk_130 17.8571
R134 trunk_130 trunk_131 17.8571
R135 trunk_131 trunk_132 17.8571
R136 trunk_132 trunk_133 17.8571
R137 trunk_133 trunk_134 17.8571
R138 trunk_134 trunk_135 17.8571
R139 trunk_135 trunk_136 17.8571
R140 trunk_136 trunk_137 17.8571
R141 trunk_137 trunk_138 17.8571
R142 trunk_138 trunk_139 17.8571
C1 drv_GCLK 0 8.098399e-16
C2 n1 0 1.165600e-15
C3 s1_CLK 0 2.189490e-16
C4 s2_CLK 0 2.043738e-16
C5 trunk_1 0 2.077408e-15
C6 trunk_2 0 1.694296e-15
C7 trunk_3 0 1.694296e-15
C8 trunk_4 0 1.694296e-15
C9 trunk_5 0 1.694296e-15
C10 trunk_6 0 1.694296e-15
C11 trunk_7 0 1.694296e-15
C12 trunk_8 0 1.694296e-15
C13 trunk_9 0 1.694296e-15
C14 trunk_10 0 1.694296e-15
C15 trunk_11 0 1.694296e-15
C16 trunk_12 0 1.694296e-15
C17 trunk_13 0 1.694296e-15
C18 trunk_14 0 1.694296e-15
C19 trunk_15 0 1.694296e-15
C20 trunk_16 0 1.694296e-15
C21 trunk_17 0 1.694296e-15
C22 trunk_18 0 1.694296e-15
C23 trunk_19 0 1.694296e-15
C24 trunk_20 0 1.694296e-15
C25 trunk_21 0 1.694296e-15
C26 trunk_22 0 1.694296e-15
C27 trunk_23 0 1.694296e-15
C28 trunk_24 0 1.694296e-15
C29 trunk_25 0 1.694296e-15
C30 trunk_26 0 1.694296e-15
C31 trunk_27 0 1.694296e-15
C32 trunk_28 0 1.694296e-15
C33 trunk_29 0 1.694296e-15
C34 trunk_30 0 1.694296e-15
C35 trunk_31 0 1.694296e-15
C36 trunk_32 0 1.694296e-15
C37 trunk_33 0 1.694296e-15
C38 trunk_34 0 1.694296e-15
C39 trunk_35 0 1.694296e-15
C40 trunk_36 0 1.694296e-15
C41 trunk_37 0 1.694296e-15
C42 trunk_38 0 1.694296e-15
C43 trunk_39 0 1.694296e-15
C44 trunk_40 0 1.694296e-15
C45 trunk_41 0 1.694296e-15
C46 trunk_42 0 1.694296e-15
C47 trunk_43 0 1.694296e-15
C48 trunk_44 0 1.694296e-15
C49 trunk_45 0 1.694296e-15
C50 trunk_46 0 1.694296e-15
C51 trunk_47 0 1.694296e-15
C52 trunk_48 0 1.694296e-15
C53 trunk_49 0 1.694296e-15
C54 trunk_50 0 1.694296e-15
C55 trunk_51 0 1.694296e-15
C56 trunk_52 0 1.694296e-15
C57 trunk_53 0 1.694296e-15
C58 trunk_54 0 1.694296e-15
C59 trunk_55 0 1.694296e-15
C60 trunk_56 0 1.694296e-15
C61 trunk_57 0 1.694296e-15
C62 trunk_58 0 1.694296e-15
C63 trunk_59 0 1.694296e-15
C64 trunk_60 0 1.694296e-15
C65 trunk_61 0 1.694296e-15
C66 trunk_62 0 1.694296e-15
C67 trunk_63 0 1.694296e-15
C68 trunk_64 0 1.694296e-15
C69 trunk_65 0 1.694296e-15
C70 trunk_66 0 1.694296e-15
C71 trunk_67 0 1.694296e-15
C72 trunk_68 0 1.694296e-15
C73 trunk_69 0 1.694296e-15
C74 trunk_70 0 1.694296e-15
C75 trunk_71 0 1.694296e-15
C76 trunk_72 0 1.694296e-15
C77 trunk_73 0 1.694296e-15
C78 trunk_74 0 1.694296e-15
C79 trunk_75 0 1.694296e-15
C80 trunk_76 0 1.694296e-15
C81 trunk_77 0 1.694296e-15
C82 trunk_78 0 1.694296e-15
C83 trunk_79 0 1.694296e-15
C84 trunk_80 0 1.694296e-15
C85 trunk_81 0 1.694296e-15
C86 trunk_82 0 1.694296e-15
C87 trunk_83 0 1.694296e-15
C88 trunk_84 0 1.694296e-15
C89 trunk_85 0 1.694296e-15
C90 trunk_86 0 1.694296e-15
C91 trunk_87 0 1.694296e-15
C92 trunk_88 0 1.694296e-15
C93 trunk_89 0 1.694296e-15
C94 trunk_90 0 1.694296e-15
C95 trunk_91 0 1.694296e-15
C96 trunk_92 0 1.694296e-15
C97 trunk_93 0 1.694296e-15
C98 trunk_94 0 1.694296e-15
C99 trunk_95 0 1.694296e-15
C100 trunk_96 0 1.694296e-15
C101 trunk_97 0 1.694296e-15
C102 trunk_98 0 1.694296e-15
C103 trunk_99 0 1.694296e-15
C104 trunk_100 0 1.694296e-15
C105 trunk_101 0 1.694296e-15
C106 trunk_102 0 1.694296e-15
C107 trunk_103 0 1.694296e-15
C108 trunk_104 0 1.694296e-15
C109 trunk_105 0 1.694296e-15
C110 trunk_106 0 1.694296e-15
C111 trunk_107 0 1.694296e-15
C112 trunk_108 0 1.694296e-15
C113 trunk_109 0 1.694296e-15
C114 trunk_110 0 1.694296e-15
C115 trunk_111 0 1.694296e-15
C116 trunk_112 0 1.694296e-15
C117 trunk_113 0 1.694296e-15
C118 trunk_114 0 1.694296e-15
C119 trunk_115 0 1.694296e-15
C120 trunk_116 0 1.694296e-15
C121 trunk_117 0 1.694296e-15
C122 trunk_118 0 1.694296e-15
C123 trunk_119 0 1.694296e-15
C124 trunk_120 0 1.694296e-15
C125 trunk_121 0 1.694296e-15
C126 trunk_122 0 1.694296e-15
C127 trunk_123 0 1.694296e-15
C128 trunk_124 0 1.694296e-15
C129 trunk_125 0 1.694296e-15
C130 trunk_126 0 1.694296e-15
C131 trunk_127 0 1.694296e-15
C132 trunk_128 0 1.694296e-15
C133 trunk_129 0 1.694296e-15
C134 trunk_130 0 1.694296e-15
C135 trunk_131 0 1.694296e-15
C136 trunk_132 0 1.694296e-15
C137 trunk_133 0 1.694296e-15
C138 trunk_134 0 1.694296e-15
C139 trunk_135 0 1.694296e-15
C140 trunk_136 0 1.694296e-15
C141 trunk_137 0 1.694296e-15
C142 trunk_138 0 1.694296e-15
C143 trunk_139 0 1.869895e-15
.ends sdlclkp4_fan2_2800um__nom
.subckt sdlclkp4_fan2_2800um__max drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 52.7745
R2 n1 s1_CLK 17.8386
R3 n1 s2_CLK 17.4864
R4 n1 trunk_139 35.6127
R5 trunk_1 trunk_2 20.7143
R6 trunk_2 trunk_3 20.7143
R7 trunk_3 trunk_4 20.7143
R8 trunk_4 trunk_5 20.7143
R9 trunk_5 trunk_6 20.7143
R10 trunk_6 trunk_7 20.7143
R11 trunk_7 trunk_8 20.7143
R12 trunk_8 trunk_9 20.7143
R13 trunk_9 trunk_10 20.7143
R14 trunk_10 trunk_11 20.7143
R15 trunk_11 trunk_12 20.7143
R16 trunk_12 trunk_13 20.7143
R17 trunk_13 trunk_14 20.7143
R18 trunk_14 trunk_15 20.7143
R19 trunk_15 trunk_16 20.7143
R20 trunk_16 trunk_17 20.7143
R21 trunk_17 trunk_18 20.7143
R22 trunk_18 trunk_19 20.7143
R23 trunk_19 trunk_20 20.7143
R24 trunk_20 trunk_21 20.7143
R25 trunk_21 trunk_22 20.7143
R26 trunk_22 trunk_23 20.7143
R27 trunk_23 trunk_24 20.7143
R28 trunk_24 trunk_25 20.7143
R29 trunk_25 trunk_26 20.7143
R30 trunk_26 trunk_27 20.7143
R31 trunk_27 trunk_28 20.7143
R32 trunk_28 trunk_29 20.7143
R33 trunk_29 trunk_30 20.7143
R34 trunk_30 trunk_31 20.7143
R35 trunk_31 trunk_32 20.7143
R36 trunk_32 trunk_33 20.7143
R37 trunk_33 trunk_34 20.7143
R38 trunk_34 trunk_35 20.7143
R39 trunk_35 trunk_36 20.7143
R40 trunk_36 trunk_37 20.7143
R41 trunk_37 trunk_38 20.7143
R42 trunk_38 trunk_39 20.7143
R43 trunk_39 trunk_40 20.7143
R44 trunk_40 trunk_41 20.7143
R45 trunk_41 trunk_42 20.7143
R46 trunk_42 trunk_43 20.7143
R47 trunk_43 trunk_44 20.7143
R48 trunk_44 trunk_45 20.7143
R49 trunk_45 trunk_46 20.7143
R50 trunk_46 trunk_47 20.7143
R51 trunk_47 trunk_48 20.7143
R52 trunk_48 trunk_49 20.7143
R53 trunk_49 trunk_50 20.7143
R54 trunk_50 trunk_51 20.7143
R55 trunk_51 trunk_52 20.7143
R56 trunk_52 trunk_53 20.7143
R57 trunk_53 trunk_54 20.7143
R58 trunk_54 trunk_55 20.7143
R59 trunk_55 trunk_56 20.7143
R60 trunk_56 trunk_57 20.7143
R61 trunk_57 trunk_58 20.7143
R62 trunk_58 trunk_59 20.7143
R63 trunk_59 trunk_60 20.7143
R64 trunk_60 trunk_61 20.7143
R65 trunk_61 trunk_62 20.7143
R66 trunk_62 trunk_63 20.7143
R67 trunk_63 trunk_64 20.7143
R68 trunk_64 trunk_65 20.7143
R69 trunk_65 trunk_66 20.7143
R70 trunk_66 trunk_67 20.7143
R71 trunk_67 trunk_68 20.7143
R72 trunk_68 trunk_69 20.7143
R73 trunk_69 trunk_70 20.7143
R74 trunk_70 trunk_71 20.7143
R75 trunk_71 trunk_72 20.7143
R76 trunk_72 trunk_73 20.7143
R77 trunk_73 trunk_74 20.7143
R78 trunk_74 trunk_75 20.7143
R79 trunk_75 trunk_76 20.7143
R80 trunk_76 trunk_77 20.7143
R81 trunk_77 trunk_78 20.7143
R82 trunk_78 trunk_79 20.7143
R83 trunk_79 trunk_80 20.7143
R84 trunk_80 trunk_81 20.7143
R85 trunk_81 trunk_82 20.7143
R86 trunk_82 trunk_83 20.7143
R87 trunk_83 trunk_84 20.7143
R88 trunk_84 trunk_85 20.7143
R89 trunk_85 trunk_86 20.7143
R90 trunk_86 trunk_87 20.7143
R91 trunk_87 trunk_88 20.7143
R92 trunk_88 trunk_89 20.7143
R93 trunk_89 trunk_90 20.7143
R94 trunk_90 trunk_91 20.7143
R95 trunk_91 trunk_92 20.7143
R96 trunk_92 trunk_93 20.7143
R97 trunk_93 trunk_94 20.7143
R98 trunk_94 trunk_95 20.7143
R99 trunk_95 trunk_96 20.7143
R100 trunk_96 trunk_97 20.7143
R101 trunk_97 trunk_98 20.7143
R102 trunk_98 trunk_99 20.7143
R103 trunk_99 trunk_100 20.7143
R104 trunk_100 trunk_101 20.7143
R105 trunk_101 trunk_102 20.7143
R106 trunk_102 trunk_103 20.7143
R107 trunk_103 trunk_104 20.7143
R108 trunk_104 trunk_105 20.7143
R109 trunk_105 trunk_106 20.7143
R110 trunk_106 trunk_107 20.7143
R111 trunk_107 trunk_108 20.7143
R112 trunk_108 trunk_109 20.7143
R113 trunk_109 trunk_110 20.7143
R114 trunk_110 trunk_111 20.7143
R115 trunk_111 trunk_112 20.7143
R116 trunk_112 trunk_113 20.7143
R117 trunk_113 trunk_114 20.7143
R118 trunk_114 trunk_115 20.7143
R119 trunk_115 trunk_116 20.7143
R120 trunk_116 trunk_117 20.7143
R121 trunk_117 trunk_118 20.7143
R122 trunk_118 trunk_119 20.7143
R123 trunk_119 trunk_120 20.7143
R124 trunk_120 trunk_121 20.7143
R125 trunk_121 trunk_122 20.7143
R126 trunk_122 trunk_123 20.7143
R127 trunk_123 trunk_124 20.7143
R128 trunk_124 trunk_125 20.7143
R129 trunk_125 trunk_126 20.7143
R130 trunk_126 trunk_127 20.7143
R131 trunk_127 trunk_128 20.7143
R132 trunk_128 trunk_129 20.7143
R133 trunk_129 trunk_130 20.7143
R134 trunk_130 trunk_131 20.7143
R135 trunk_131 trunk_132 20.7143
R136 trunk_132 trunk_133 20.7143
R137 trunk_133 trunk_134 20.7143
R138 trunk_134 trunk_135 20.7143
R139 trunk_135 trunk_136 20.7143
R140 trunk_136 trunk_137 20.7143
R141 trunk_137 trunk_138 20.7143
R142 trunk_138 trunk_139 20.7143
C1 drv_GCLK 0 7.005065e-16
C2 n1 0 1.263479e-15
C3 s1_CLK 0 2.271207e-16
C4 s2_CLK 0 2.164476e-16
C5 trunk_1 0 2.843222e-15
C6 trunk_2 0 2.083315e-15
C7 trunk_3 0 2.083315e-15
C8 trunk_4 0 2.083315e-15
C9 trunk_5 0 2.083315e-15
C10 trunk_6 0 2.083315e-15
C11 trunk_7 0 2.083315e-15
C12 trunk_8 0 2.083315e-15
C13 trunk_9 0 2.083315e-15
C14 trunk_10 0 2.083315e-15
C15 trunk_11 0 2.083315e-15
C16 trunk_12 0 2.083315e-15
C17 trunk_13 0 2.083315e-15
C18 trunk_14 0 2.083315e-15
C19 trunk_15 0 2.083315e-15
C20 trunk_16 0 2.083315e-15
C21 trunk_17 0 2.083315e-15
C22 trunk_18 0 2.083315e-15
C23 trunk_19 0 2.083315e-15
C24 trunk_20 0 2.083315e-15
C25 trunk_21 0 2.083315e-15
C26 trunk_22 0 2.083315e-15
C27 trunk_23 0 2.083315e-15
C28 trunk_24 0 2.083315e-15
C29 trunk_25 0 2.083315e-15
C30 trunk_26 0 2.083315e-15
C31 trunk_27 0 2.083315e-15
C32 trunk_28 0 2.083315e-15
C33 trunk_29 0 2.083315e-15
C34 trunk_30 0 2.083315e-15
C35 trunk_31 0 2.083315e-15
C36 trunk_32 0 2.083315e-15
C37 trunk_33 0 2.083315e-15
C38 trunk_34 0 2.083315e-15
C39 trunk_35 0 2.083315e-15
C40 trunk_36 0 2.083315e-15
C41 trunk_37 0 2.083315e-15
C42 trunk_38 0 2.083315e-15
C43 trunk_39 0 2.083315e-15
C44 trunk_40 0 2.083315e-15
C45 trunk_41 0 2.083315e-15
C46 trunk_42 0 2.083315e-15
C47 trunk_43 0 2.083315e-15
C48 trunk_44 0 2.083315e-15
C49 trunk_45 0 2.083315e-15
C50 trunk_46 0 2.083315e-15
C51 trunk_47 0 2.083315e-15
C52 trunk_48 0 2.083315e-15
C53 trunk_49 0 2.083315e-15
C54 trunk_50 0 2.083315e-15
C55 trunk_51 0 2.083315e-15
C56 trunk_52 0 2.083315e-15
C57 trunk_53 0 2.083315e-15
C58 trunk_54 0 2.083315e-15
C59 trunk_55 0 2.083315e-15
C60 trunk_56 0 2.083315e-15
C61 trunk_57 0 2.083315e-15
C62 trunk_58 0 2.083315e-15
C63 trunk_59 0 2.083315e-15
C64 trunk_60 0 2.083315e-15
C65 trunk_61 0 2.083315e-15
C66 trunk_62 0 2.083315e-15
C67 trunk_63 0 2.083315e-15
C68 trunk_64 0 2.083315e-15
C69 trunk_65 0 2.083315e-15
C70 trunk_66 0 2.083315e-15
C71 trunk_67 0 2.083315e-15
C72 trunk_68 0 2.083315e-15
C73 trunk_69 0 2.083315e-15
C74 trunk_70 0 2.083315e-15
C75 trunk_71 0 2.083315e-15
C76 trunk_72 0 2.083315e-15
C77 trunk_73 0 2.083315e-15
C78 trunk_74 0 2.083315e-15
C79 trunk_75 0 2.083315e-15
C80 trunk_76 0 2.083315e-15
C81 trunk_77 0 2.083315e-15
C82 trunk_78 0 2.083315e-15
C83 trunk_79 0 2.083315e-15
C84 trunk_80 0 2.083315e-15
C85 trunk_81 0 2.083315e-15
C86 trunk_82 0 2.083315e-15
C87 trunk_83 0 2.083315e-15
C88 trunk_84 0 2.083315e-15
C89 trunk_85 0 2.083315e-15
C90 trunk_86 0 2.083315e-15
C91 trunk_87 0 2.083315e-15
C92 trunk_88 0 2.083315e-15
C93 trunk_89 0 2.083315e-15
C94 trunk_90 0 2.083315e-15
C95 trunk_91 0 2.083315e-15
C96 trunk_92 0 2.083315e-15
C97 trunk_93 0 2.083315e-15
C98 trunk_94 0 2.083315e-15
C99 trunk_95 0 2.083315e-15
C100 trunk_96 0 2.083315e-15
C101 trunk_97 0 2.083315e-15
C102 trunk_98 0 2.083315e-15
C103 trunk_99 0 2.083315e-15
C104 trunk_100 0 2.083315e-15
C105 trunk_101 0 2.083315e-15
C106 trunk_102 0 2.083315e-15
C107 trunk_103 0 2.083315e-15
C108 trunk_104 0 2.083315e-15
C109 trunk_105 0 2.083315e-15
C110 trunk_106 0 2.083315e-15
C111 trunk_107 0 2.083315e-15
C112 trunk_108 0 2.083315e-15
C113 trunk_109 0 2.083315e-15
C114 trunk_110 0 2.083315e-15
C115 trunk_111 0 2.083315e-15
C116 trunk_112 0 2.083315e-15
C117 trunk_113 0 2.083315e-15
C118 trunk_114 0 2.083315e-15
C119 trunk_115 0 2.083315e-15
C120 trunk_116 0 2.083315e-15
C121 trunk_117 0 2.083315e-15
C122 trunk_118 0 2.083315e-15
C123 trunk_119 0 2.083315e-15
C124 trunk_120 0 2.083315e-15
C125 trunk_121 0 2.083315e-15
C126 trunk_122 0 2.083315e-15
C127 trunk_123 0 2.083315e-15
C128 trunk_124 0 2.083315e-15
C129 trunk_125 0 2.083315e-15
C130 trunk_126 0 2.083315e-15
C131 trunk_127 0 2.083315e-15
C132 trunk_128 0 2.083315e-15
C133 trunk_129 0 2.083315e-15
C134 trunk_130 0 2.083315e-15
C135 trunk_131 0 2.083315e-15
C136 trunk_132 0 2.083315e-15
C137 trunk_133 0 2.083315e-15
C138 trunk_134 0 2.083315e-15
C139 trunk_135 0 2.083315e-15
C140 trunk_136 0 2.083315e-15
C141 trunk_137 0 2.083315e-15
C142 trunk_138 0 2.083315e-15
C143 trunk_139 0 2.538899e-15
.ends sdlclkp4_fan2_2800um__max
.subckt sdlclkp4_fan2_2800um__min drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 20.4919
R2 n1 s1_CLK 4.05551
R3 n1 s2_CLK 3.80051
R4 n1 trunk_139 16.9264
R5 trunk_1 trunk_2 15
R6 trunk_2 trunk_3 15
R7 trunk_3 trunk_4 15
R8 trunk_4 trunk_5 15
R9 trunk_5 trunk_6 15
R10 trunk_6 trunk_7 15
R11 trunk_7 trunk_8 15
R12 trunk_8 trunk_9 15
R13 trunk_9 trunk_10 15
R14 trunk_10 trunk_11 15
R15 trunk_11 trunk_12 15
R16 trunk_12 trunk_13 15
R17 trunk_13 trunk_14 15
R18 trunk_14 trunk_15 15
R19 trunk_15 trunk_16 15
R20 trunk_16 trunk_17 15
R21 trunk_17 trunk_18 15
R22 trunk_18 trunk_19 15
R23 trunk_19 trunk_20 15
R24 trunk_20 trunk_21 15
R25 trunk_21 trunk_22 15
R26 trunk_22 trunk_23 15
R27 trunk_23 trunk_24 15
R28 trunk_24 trunk_25 15
R29 trunk_25 trunk_26 15
R30 trunk_26 trunk_27 15
R31 trunk_27 trunk_28 15
R32 trunk_28 trunk_29 15
R33 trunk_29 trunk_30 15
R34 trunk_30 trunk_31 15
R35 trunk_31 trunk_32 15
R36 trunk_32 trunk_33 15
R37 trunk_33 trunk_34 15
R38 trunk_34 trunk_35 15
R39 trunk_35 trunk_36 15
R40 trunk_36 trunk_37 15
R41 trunk_37 trunk_38 15
R42 trunk_38 trunk_39 15
R43 trunk_39 trunk_40 15
R44 trunk_40 trunk_41 15
R45 trunk_41 trunk_42 15
R46 trunk_42 trunk_43 15
R47 trunk_43 trunk_44 15
R48 trunk_44 trunk_45 15
R49 trunk_45 trunk_46 15
R50 trunk_46 trunk_47 15
R51 trunk_47 trunk_48 15
R52 trunk_48 trunk_49 15
R53 trunk_49 trunk_50 15
R54 trunk_50 trunk_51 15
R55 trunk_51 trunk_52 15
R56 trunk_52 trunk_53 15
R57 trunk_53 trunk_54 15
R58 trunk_54 trunk_55 15
R59 trunk_55 trunk_56 15
R60 trunk_56 trunk_57 15
R61 trunk_57 trunk_58 15
R62 trunk_58 trunk_59 15
R63 trunk_59 trunk_60 15
R64 trunk_60 trunk_61 15
R65 trunk_61 trunk_62 15
R66 trunk_62 trunk_63 15
R67 trunk_63 trunk_64 15
R68 trunk_64 trunk_65 15
R69 trunk_65 trunk_66 15
R70 trunk_66 trunk_67 15
R71 trunk_67 trunk_68 15
R72 trunk_68 trunk_69 15
R73 trunk_69 trunk_70 15
R74 trunk_70 trunk_71 15
R75 trunk_71 trunk_72 15
R76 trunk_72 trunk_73 15
R77 trunk_73 trunk_74 15
R78 trunk_74 trunk_75 15
R79 trunk_75 trunk_76 15
R80 trunk_76 trunk_77 15
R81 trunk_77 trunk_78 15
R82 trunk_78 trunk_79 15
R83 trunk_79 trunk_80 15
R84 trunk_80 trunk_81 15
R85 trunk_81 trunk_82 15
R86 trunk_82 trunk_83 15
R87 trunk_83 trunk_84 15
R88 trunk_84 trunk_85 15
R89 trunk_85 trunk_86 15
R90 trunk_86 trunk_87 15
R91 trunk_87 trunk_88 15
R92 trunk_88 trunk_89 15
R93 trunk_89 trunk_90 15
R94 trunk_90 trunk_91 15
R95 trunk_91 trunk_92 15
R96 trunk_92 trunk_93 15
R97 trunk_93 trunk_94 15
R98 trunk_94 trunk_95 15
R99 trunk_95 trunk_96 15
R100 trunk_96 trunk_97 15
R101 trunk_97 trunk_98 15
R102 trunk_98 trunk_99 15
R103 trunk_99 trunk_100 15
R104 trunk_100 trunk_101 15
R105 trunk_101 trunk_102 15
R106 trunk_102 trunk_103 15
R107 trunk_103 trunk_104 15
R108 trunk_104 trunk_105 15
R109 trunk_105 trunk_106 15
R110 trunk_106 trunk_107 15
R111 trunk_107 trunk_108 15
R112 trunk_108 trunk_109 15
R113 trunk_109 trunk_110 15
R114 trunk_110 trunk_111 15
R115 trunk_111 trunk_112 15
R116 trunk_112 trunk_113 15
R117 trunk_113 trunk_114 15
R118 trunk_114 trunk_115 15
R119 trunk_115 trunk_116 15
R120 trunk_116 trunk_117 15
R121 trunk_117 trunk_118 15
R122 trunk_118 trunk_119 15
R123 trunk_119 trunk_120 15
R124 trunk_120 trunk_121 15
R125 trunk_121 trunk_122 15
R126 trunk_122 trunk_123 15
R127 trunk_123 trunk_124 15
R128 trunk_124 trunk_125 15
R129 trunk_125 trunk_126 15
R130 trunk_126 trunk_127 15
R131 trunk_127 trunk_128 15
R132 trunk_128 trunk_129 15
R133 trunk_129 trunk_130 15
R134 trunk_130 trunk_131 15
R135 trunk_131 trunk_132 15
R136 trunk_132 trunk_133 15
R137 trunk_133 trunk_134 15
R138 trunk_134 trunk_135 15
R139 trunk_135 trunk_136 15
R140 trunk_136 trunk_137 15
R141 trunk_137 trunk_138 15
R142 trunk_138 trunk_139 15
C1 drv_GCLK 0 8.000468e-16
C2 n1 0 1.009049e-15
C3 s1_CLK 0 2.087647e-16
C4 s2_CLK 0 1.883129e-16
C5 trunk_1 0 1.662902e-15
C6 trunk_2 0 1.432131e-15
C7 trunk_3 0 1.432131e-15
C8 trunk_4 0 1.432131e-15
C9 trunk_5 0 1.432131e-15
C10 trunk_6 0 1.432131e-15
C11 trunk_7 0 1.432131e-15
C12 trunk_8 0 1.432131e-15
C13 trunk_9 0 1.432131e-15
C14 trunk_10 0 1.432131e-15
C15 trunk_11 0 1.432131e-15
C16 trunk_12 0 1.432131e-15
C17 trunk_13 0 1.432131e-15
C18 trunk_14 0 1.432131e-15
C19 trunk_15 0 1.432131e-15
C20 trunk_16 0 1.432131e-15
C21 trunk_17 0 1.432131e-15
C22 trunk_18 0 1.432131e-15
C23 trunk_19 0 1.432131e-15
C24 trunk_20 0 1.432131e-15
C25 trunk_21 0 1.432131e-15
C26 trunk_22 0 1.432131e-15
C27 trunk_23 0 1.432131e-15
C28 trunk_24 0 1.432131e-15
C29 trunk_25 0 1.432131e-15
C30 trunk_26 0 1.432131e-15
C31 trunk_27 0 1.432131e-15
C32 trunk_28 0 1.432131e-15
C33 trunk_29 0 1.432131e-15
C34 trunk_30 0 1.432131e-15
C35 trunk_31 0 1.432131e-15
C36 trunk_32 0 1.432131e-15
C37 trunk_33 0 1.432131e-15
C38 trunk_34 0 1.432131e-15
C39 trunk_35 0 1.432131e-15
C40 trunk_36 0 1.432131e-15
C41 trunk_37 0 1.432131e-15
C42 trunk_38 0 1.432131e-15
C43 trunk_39 0 1.432131e-15
C44 trunk_40 0 1.432131e-15
C45 trunk_41 0 1.432131e-15
C46 trunk_42 0 1.432131e-15
C47 trunk_43 0 1.432131e-15
C48 trunk_44 0 1.432131e-15
C49 trunk_45 0 1.432131e-15
C50 trunk_46 0 1.432131e-15
C51 trunk_47 0 1.432131e-15
C52 trunk_48 0 1.432131e-15
C53 trunk_49 0 1.432131e-15
C54 trunk_50 0 1.432131e-15
C55 trunk_51 0 1.432131e-15
C56 trunk_52 0 1.432131e-15
C57 trunk_53 0 1.432131e-15
C58 trunk_54 0 1.432131e-15
C59 trunk_55 0 1.432131e-15
C60 trunk_56 0 1.432131e-15
C61 trunk_57 0 1.432131e-15
C62 trunk_58 0 1.432131e-15
C63 trunk_59 0 1.432131e-15
C64 trunk_60 0 1.432131e-15
C65 trunk_61 0 1.432131e-15
C66 trunk_62 0 1.432131e-15
C67 trunk_63 0 1.432131e-15
C68 trunk_64 0 1.432131e-15
C69 trunk_65 0 1.432131e-15
C70 trunk_66 0 1.432131e-15
C71 trunk_67 0 1.432131e-15
C72 trunk_68 0 1.432131e-15
C73 trunk_69 0 1.432131e-15
C74 trunk_70 0 1.432131e-15
C75 trunk_71 0 1.432131e-15
C76 trunk_72 0 1.432131e-15
C77 trunk_73 0 1.432131e-15
C78 trunk_74 0 1.432131e-15
C79 trunk_75 0 1.432131e-15
C80 trunk_76 0 1.432131e-15
C81 trunk_77 0 1.432131e-15
C82 trunk_78 0 1.432131e-15
C83 trunk_79 0 1.432131e-15
C84 trunk_80 0 1.432131e-15
C85 trunk_81 0 1.432131e-15
C86 trunk_82 0 1.432131e-15
C87 trunk_83 0 1.432131e-15
C88 trunk_84 0 1.432131e-15
C89 trunk_85 0 1.432131e-15
C90 trunk_86 0 1.432131e-15
C91 trunk_87 0 1.432131e-15
C92 trunk_88 0 1.432131e-15
C93 trunk_89 0 1.432131e-15
C94 trunk_90 0 1.432131e-15
C95 trunk_91 0 1.432131e-15
C96 trunk_92 0 1.432131e-15
C97 trunk_93 0 1.432131e-15
C98 trunk_94 0 1.432131e-15
C99 trunk_95 0 1.432131e-15
C100 trunk_96 0 1.432131e-15
C101 trunk_97 0 1.432131e-15
C102 trunk_98 0 1.432131e-15
C103 trunk_99 0 1.432131e-15
C104 trunk_100 0 1.432131e-15
C105 trunk_101 0 1.432131e-15
C106 trunk_102 0 1.432131e-15
C107 trunk_103 0 1.432131e-15
C108 trunk_104 0 1.432131e-15
C109 trunk_105 0 1.432131e-15
C110 trunk_106 0 1.432131e-15
C111 trunk_107 0 1.432131e-15
C112 trunk_108 0 1.432131e-15
C113 trunk_109 0 1.432131e-15
C114 trunk_110 0 1.432131e-15
C115 trunk_111 0 1.432131e-15
C116 trunk_112 0 1.432131e-15
C117 trunk_113 0 1.432131e-15
C118 trunk_114 0 1.432131e-15
C119 trunk_115 0 1.432131e-15
C120 trunk_116 0 1.432131e-15
C121 trunk_117 0 1.432131e-15
C122 trunk_118 0 1.432131e-15
C123 trunk_119 0 1.432131e-15
C124 trunk_120 0 1.432131e-15
C125 trunk_121 0 1.432131e-15
C126 trunk_122 0 1.432131e-15
C127 trunk_123 0 1.432131e-15
C128 trunk_124 0 1.432131e-15
C129 trunk_125 0 1.432131e-15
C130 trunk_126 0 1.432131e-15
C131 trunk_127 0 1.432131e-15
C132 trunk_128 0 1.432131e-15
C133 trunk_129 0 1.432131e-15
C134 trunk_130 0 1.432131e-15
C135 trunk_131 0 1.432131e-15
C136 trunk_132 0 1.432131e-15
C137 trunk_133 0 1.432131e-15
C138 trunk_134 0 1.432131e-15
C139 trunk_135 0 1.432131e-15
C140 trunk_136 0 1.432131e-15
C141 trunk_137 0 1.432131e-15
C142 trunk_138 0 1.432131e-15
C143 trunk_139 0 1.517481e-15
.ends sdlclkp4_fan2_2800um__min
.end
