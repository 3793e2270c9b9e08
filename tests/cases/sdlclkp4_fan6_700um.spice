* sdlclkp4_fan6_700um: sky130_fd_sc_hd__sdlclkp_4 driving 6 sink(s) over 718.6 um of route
* trunk met1 700.075 um long, 0.280 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
* nom: the route adds 65.0007 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 183.1  a_109_47# 6.411  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 31.82  a_21279_1141# 33.99  a_21361_1141# 418.7  a_21361_1501# 8.523  a_21445_1141# 10.52  a_21583_1306# 8.903
*     a_21700_1501# 1.969  a_21795_1513# 2.432  a_21903_1135# 1.085  a_22013_1109# 2.151  a_22099_1413# 0.9612  a_22360_1513# 1.091
*     a_22522_1135# 0.02628  a_22535_1439# 0.8112  a_45291_47# 39.35  a_45373_47# 10.61  a_45373_363# 401  a_45457_47# 12.88
*     a_45550_267# 4.673  a_45645_47# 2.67  a_45730_413# 3.51  a_45825_413# 0.4166  a_45898_159# 1.792  a_46155_413# 2.15
*     a_46239_413# 0.1861  a_46323_315# 3.095  a_46648_297# 0.372  a_46754_369# 0.9093  a_69303_1501# 38.11  a_69385_1501# 10.61
*     a_69386_1141# 451.5  a_69469_1501# 7.893  a_69575_1501# 8.083  a_69616_1301# 4.327  a_69743_1135# 0.7188  a_69790_1295# 1.703
*     a_69835_1135# 1.901  a_69919_1135# 0.3127  a_69982_1109# 1.896  a_70215_1135# 1.556  a_70308_1135# 0.1578  a_70374_1109# 0.893
*     a_70631_1135# 1.015  a_70715_1135# 0.09683  a_70802_1109# 1.04  a_93315_47# 54.25  a_93397_47# 8.502  a_93397_363# 281.7
*     a_93481_47# 7.93  a_93586_175# 1.408  a_93587_47# 4.935  a_93753_369# 0.9569  a_93848_47# 2.134  a_93932_413# 0.2409
*     a_94001_21# 2.764  a_94308_47# 0.6294  a_117327_1141# 33.99  a_117409_1141# 418.7  a_117409_1501# 8.523  a_117493_1141# 10.52
*     a_117631_1306# 8.903  a_117748_1501# 1.969  a_117843_1513# 2.432  a_117951_1135# 1.085  a_118061_1109# 2.151  a_118147_1413# 0.9612
*     a_118408_1513# 1.091  a_118570_1135# 0.02628  a_118583_1439# 0.8112  a_141339_47# 37.28  a_141421_47# 10.61  a_141422_363# 87.65
*     a_141505_47# 7.403  a_141611_47# 7.836  a_141652_277# 3.87  a_141779_369# 0.7188  a_141826_271# 1.498  a_141871_369# 1.901
*     a_141955_369# 0.3127  a_142018_21# 1.697  a_142251_413# 1.246  a_142344_413# 0.1578  a_142410_183# 0.6782  a_142667_413# 0.6757
*     a_142751_413# 0.09683  a_142838_315# 0.3268  w_21214_1050# 31.68  w_45226_261# 16.69  w_69238_1050# 18.2  w_93250_261# 23.64
*     w_117262_1050# 31.68  w_141274_261# 16  w_n38_261# 30.11
* max: the route adds 80.1969 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 245.5  a_109_47# 5.843  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 45.61  a_21279_1141# 47.55  a_21361_1141# 451.4  a_21361_1501# 7.757  a_21445_1141# 10.25  a_21583_1306# 9.697
*     a_21700_1501# 1.979  a_21795_1513# 2.274  a_21903_1135# 1.07  a_22013_1109# 1.957  a_22099_1413# 0.9037  a_22360_1513# 0.9709
*     a_22522_1135# 0.02536  a_22535_1439# 0.7498  a_45291_47# 50.68  a_45373_47# 10.03  a_45373_363# 434.5  a_45457_47# 13
*     a_45550_267# 5.157  a_45645_47# 2.776  a_45730_413# 3.408  a_45825_413# 0.468  a_45898_159# 1.699  a_46155_413# 1.913
*     a_46239_413# 0.1855  a_46323_315# 2.776  a_46648_297# 0.3247  a_46754_369# 0.8042  a_69303_1501# 49.18  a_69385_1501# 10.03
*     a_69386_1141# 481.3  a_69469_1501# 9.26  a_69575_1501# 8.556  a_69616_1301# 4.785  a_69743_1135# 0.8528  a_69790_1295# 1.726
*     a_69835_1135# 1.825  a_69919_1135# 0.3406  a_69982_1109# 1.74  a_70215_1135# 1.411  a_70308_1135# 0.1561  a_70374_1109# 0.8115
*     a_70631_1135# 0.8975  a_70715_1135# 0.09225  a_70802_1109# 0.9762  a_93315_47# 67.76  a_93397_47# 7.709  a_93397_363# 323.9
*     a_93481_47# 8.134  a_93586_175# 1.712  a_93587_47# 5.534  a_93753_369# 1.137  a_93848_47# 2.057  a_93932_413# 0.2622
*     a_94001_21# 2.624  a_94308_47# 0.5798  a_117327_1141# 47.55  a_117409_1141# 451.4  a_117409_1501# 7.757  a_117493_1141# 10.25
*     a_117631_1306# 9.697  a_117748_1501# 1.979  a_117843_1513# 2.274  a_117951_1135# 1.07  a_118061_1109# 1.957  a_118147_1413# 0.9037
*     a_118408_1513# 0.9709  a_118570_1135# 0.02536  a_118583_1439# 0.7498  a_141339_47# 48.4  a_141421_47# 10.03  a_141422_363# 142.3
*     a_141505_47# 8.783  a_141611_47# 8.319  a_141652_277# 4.341  a_141779_369# 0.8528  a_141826_271# 1.526  a_141871_369# 1.825
*     a_141955_369# 0.3406  a_142018_21# 1.545  a_142251_413# 1.12  a_142344_413# 0.1561  a_142410_183# 0.6041  a_142667_413# 0.5823
*     a_142751_413# 0.09225  a_142838_315# 0.2871  w_21214_1050# 42.29  w_45226_261# 22.98  w_69238_1050# 24.76  w_93250_261# 32.88
*     w_117262_1050# 42.29  w_141274_261# 22.08  w_n38_261# 40.94
* min: the route adds 54.7752 fF; 40 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 147.9  a_109_47# 5.532  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 23.14  a_21279_1141# 25.07  a_21361_1141# 362.8  a_21361_1501# 7.669  a_21445_1141# 10.05  a_21583_1306# 7.718
*     a_21700_1501# 1.841  a_21795_1513# 2.434  a_21903_1135# 1.058  a_22013_1109# 2.213  a_22099_1413# 0.9422  a_22360_1513# 1.158
*     a_22522_1135# 0.02627  a_22535_1439# 0.8213  a_45291_47# 30.48  a_45373_47# 9.665  a_45373_363# 346.9  a_45457_47# 11.99
*     a_45550_267# 4.026  a_45645_47# 2.409  a_45730_413# 3.408  a_45825_413# 0.3601  a_45898_159# 1.773  a_46155_413# 2.267
*     a_46239_413# 0.1795  a_46323_315# 3.218  a_46648_297# 0.4088  a_46754_369# 0.9686  a_69303_1501# 29.5  a_69385_1501# 9.669
*     a_69386_1141# 392.2  a_69469_1501# 6.536  a_69575_1501# 7.202  a_69616_1301# 3.732  a_69743_1135# 0.5953  a_69790_1295# 1.563
*     a_69835_1135# 1.891  a_69919_1135# 0.2774  a_69982_1109# 1.926  a_70215_1135# 1.618  a_70308_1135# 0.1535  a_70374_1109# 0.9232
*     a_70631_1135# 1.081  a_70715_1135# 0.09817  a_70802_1109# 1.023  a_93315_47# 48.89  a_93397_47# 7.672  a_93397_363# 239.8
*     a_93481_47# 7.336  a_93586_175# 1.126  a_93587_47# 4.158  a_93753_369# 0.7913  a_93848_47# 2.083  a_93932_413# 0.2138
*     a_94001_21# 2.715  a_94308_47# 0.6558  a_117327_1141# 25.07  a_117409_1141# 362.8  a_117409_1501# 7.669  a_117493_1141# 10.05
*     a_117631_1306# 7.718  a_117748_1501# 1.841  a_117843_1513# 2.434  a_117951_1135# 1.058  a_118061_1109# 2.213  a_118147_1413# 0.9422
*     a_118408_1513# 1.158  a_118570_1135# 0.02627  a_118583_1439# 0.8213  a_141339_47# 28.7  a_141421_47# 9.669  a_141422_363# 65.94
*     a_141505_47# 6.075  a_141611_47# 6.966  a_141652_277# 3.301  a_141779_369# 0.5953  a_141826_271# 1.372  a_141871_369# 1.891
*     a_141955_369# 0.2774  a_142018_21# 1.741  a_142251_413# 1.316  a_142344_413# 0.1535  a_142410_183# 0.7189  a_142667_413# 0.7466
*     a_142751_413# 0.09817  a_142838_315# 0.3487  w_21214_1050# 25.01  w_45226_261# 12.87  w_69238_1050# 14.14  w_93250_261# 18.08
*     w_117262_1050# 25.01  w_141274_261# 12.39  w_n38_261# 23.32
.subckt sdlclkp4_fan6_700um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 15.3056
R2 n1 s1_CLK 11.1449
R3 n1 trunk_9 4.36607
R4 n1 trunk_10 4.5625
R5 n2 s2_CLK 11.4485
R6 n2 trunk_20 4.39062
R7 n2 trunk_21 4.53795
R8 n3 s3_CLK 11.4485
R9 n3 trunk_31 4.41741
R10 n3 trunk_32 4.51116
R11 n4 s4_GATE 11.1449
R12 n4 trunk_42 4.44643
R13 n4 trunk_43 4.48214
R14 n5 s5_CLK 11.1449
R15 n5 trunk_53 4.47321
R16 n5 trunk_54 4.45536
R17 s6_CLK trunk_64 15.9463
R18 trunk_1 trunk_2 4.46429
R19 trunk_2 trunk_3 4.46429
R20 trunk_3 trunk_4 4.46429
R21 trunk_4 trunk_5 4.46429
R22 trunk_5 trunk_6 4.46429
R23 trunk_6 trunk_7 4.46429
R24 trunk_7 trunk_8 4.46429
R25 trunk_8 trunk_9 4.46429
R26 trunk_10 trunk_11 4.46429
R27 trunk_11 trunk_12 4.46429
R28 trunk_12 trunk_13 4.46429
R29 trunk_13 trunk_14 4.46429
R30 trunk_14 trunk_15 4.46429
R31 trunk_15 trunk_16 4.46429
R32 trunk_16 trunk_17 4.46429
R33 trunk_17 trunk_18 4.46429
R34 trunk_18 trunk_19 4.46429
R35 trunk_19 trunk_20 4.46429
R36 trunk_21 trunk_22 4.46429
R37 trunk_22 trunk_23 4.46429
R38 trunk_23 trunk_24 4.46429
R39 trunk_24 trunk_25 4.46429
R40 trunk_25 trunk_26 4.46429
R41 trunk_26 trunk_27 4.46429
R42 trunk_27 trunk_28 4.46429
R43 trunk_28 trunk_29 4.46429
R44 trunk_29 trunk_30 4.46429
R45 trunk_30 trunk_31 4.46429
R46 trunk_32 trunk_33 4.46429
R47 trunk_33 trunk_34 4.46429
R48 trunk_34 trunk_35 4.46429
R49 trunk_35 trunk_36 4.46429
R50 trunk_36 trunk_37 4.46429
R51 trunk_37 trunk_38 4.46429
R52 trunk_38 trunk_39 4.46429
R53 trunk_39 trunk_40 4.46429
R54 trunk_40 trunk_41 4.46429
R55 trunk_41 trunk_42 4.46429
R56 trunk_43 trunk_44 4.46429
R57 trunk_44 trunk_45 4.46429
R58 trunk_45 trunk_46 4.46429
R59 trunk_46 trunk_47 4.46429
R60 trunk_47 trunk_48 4.46429
R61 trunk_48 trunk_49 4.46429
R62 trunk_49 trunk_50 4.46429
R63 trunk_50 trunk_51 4.46429
R64 trunk_51 trunk_52 4.46429
R65 trunk_52 trunk_53 4.46429
R66 trunk_54 trunk_55 4.46429
R67 trunk_55 trunk_56 4.46429
R68 trunk_56 trunk_57 4.46429
R69 trunk_57 trunk_58 4.46429
R70 trunk_58 trunk_59 4.46429
R71 trunk_59 trunk_60 4.46429
R72 trunk_60 trunk_61 4.46429
R73 trunk_61 trunk_62 4.46429
R74 trunk_62 trunk_63 4.46429
R75 trunk_63 trunk_64 4.46429
C1 drv_GCLK 0 2.488546e-16
C2 n1 0 9.791985e-16
C3 n2 0 9.868925e-16
C4 n3 0 9.868925e-16
C5 n4 0 9.791985e-16
C6 n5 0 9.791985e-16
C7 s1_CLK 0 1.616022e-16
C8 s2_CLK 0 1.720848e-16
C9 s3_CLK 0 1.720848e-16
C10 s4_GATE 0 1.395143e-16
C11 s5_CLK 0 1.616022e-16
C12 s6_CLK 0 3.270627e-16
C13 trunk_1 0 1.281086e-15
C14 trunk_2 0 9.051993e-16
C15 trunk_3 0 9.051993e-16
C16 trunk_4 0 9.051993e-16
C17 trunk_5 0 9.051993e-16
C18 trunk_6 0 9.051993e-16
C19 trunk_7 0 9.051993e-16
C20 trunk_8 0 9.051993e-16
C21 trunk_9 0 8.952420e-16
C22 trunk_10 0 9.151555e-16
C23 trunk_11 0 9.051993e-16
C24 trunk_12 0 9.051993e-16
C25 trunk_13 0 9.051993e-16
C26 trunk_14 0 9.051993e-16
C27 trunk_15 0 9.051993e-16
C28 trunk_16 0 9.051993e-16
C29 trunk_17 0 9.051993e-16
C30 trunk_18 0 9.051993e-16
C31 trunk_19 0 9.051993e-16
C32 trunk_20 0 8.977307e-16
C33 trunk_21 0 9.126667e-16
C34 trunk_22 0 9.051993e-16
C35 trunk_23 0 9.051993e-16
C36 trunk_24 0 9.051993e-16
C37 trunk_25 0 9.051993e-16
C38 trunk_26 0 9.051993e-16
C39 trunk_27 0 9.051993e-16
C40 trunk_28 0 9.051993e-16
C41 trunk_29 0 9.051993e-16
C42 trunk_30 0 9.051993e-16
C43 trunk_31 0 9.004461e-16
C44 trunk_32 0 9.099514e-16
C45 trunk_33 0 9.051993e-16
C46 trunk_34 0 9.051993e-16
C47 trunk_35 0 9.051993e-16
C48 trunk_36 0 9.051993e-16
C49 trunk_37 0 9.051993e-16
C50 trunk_38 0 9.051993e-16
C51 trunk_39 0 9.051993e-16
C52 trunk_40 0 9.051993e-16
C53 trunk_41 0 9.051993e-16
C54 trunk_42 0 9.033880e-16
C55 trunk_43 0 9.070095e-16
C56 trunk_44 0 9.051993e-16
C57 trunk_45 0 9.051993e-16
C58 trunk_46 0 9.051993e-16
C59 trunk_47 0 9.051993e-16
C60 trunk_48 0 9.051993e-16
C61 trunk_49 0 9.051993e-16
C62 trunk_50 0 9.051993e-16
C63 trunk_51 0 9.051993e-16
C64 trunk_52 0 9.051993e-16
C65 trunk_53 0 9.061044e-16
C66 trunk_54 0 9.042931e-16
C67 trunk_55 0 9.051993e-16
C68 trunk_56 0 9.051993e-16
C69 trunk_57 0 9.051993e-16
C70 trunk_58 0 9.051993e-16
C71 trunk_59 0 9.051993e-16
C72 trunk_60 0 9.051993e-16
C73 trunk_61 0 9.051993e-16
C74 trunk_62 0 9.051993e-16
C75 trunk_63 0 9.051993e-16
C76 trunk_64 0 1.303066e-15
.ends sdlclkp4_fan6_700um__nom
.subckt sdlclkp4_fan6_700um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 37.3145
R2 n1 s1_CLK 32.4881
R3 n1 trunk_9 5.06464
R4 n1 trunk_10 5.2925
R5 n2 s2_CLK 32.8402
R6 n2 trunk_20 5.09312
R7 n2 trunk_21 5.26402
R8 n3 s3_CLK 32.8402
R9 n3 trunk_31 5.1242
R10 n3 trunk_32 5.23295
R11 n4 s4_GATE 32.4881
R12 n4 trunk_42 5.15786
R13 n4 trunk_43 5.19929
R14 n5 s5_CLK 32.4881
R15 n5 trunk_53 5.18893
R16 n5 trunk_54 5.16821
R17 s6_CLK trunk_64 38.0577
R18 trunk_1 trunk_2 5.17857
R19 trunk_2 trunk_3 5.17857
R20 trunk_3 trunk_4 5.17857
R21 trunk_4 trunk_5 5.17857
R22 trunk_5 trunk_6 5.17857
R23 trunk_6 trunk_7 5.17857
R24 trunk_7 trunk_8 5.17857
R25 trunk_8 trunk_9 5.17857
R26 trunk_10 trunk_11 5.17857
R27 trunk_11 trunk_12 5.17857
R28 trunk_12 trunk_13 5.17857
R29 trunk_13 trunk_14 5.17857
R30 trunk_14 trunk_15 5.17857
R31 trunk_15 trunk_16 5.17857
R32 trunk_16 trunk_17 5.17857
R33 trunk_17 trunk_18 5.17857
R34 trunk_18 trunk_19 5.17857
R35 trunk_19 trunk_20 5.17857
R36 trunk_21 trunk_22 5.17857
R37 trunk_22 trunk_23 5.17857
R38 trunk_23 trunk_24 5.17857
R39 trunk_24 trunk_25 5.17857
R40 trunk_25 trunk_26 5.17857
R41 trunk_26 trunk_27 5.17857
R42 trunk_27 trunk_28 5.17857
R43 trunk_28 trunk_29 5.17857
R44 trunk_29 trunk_30 5.17857
R45 trunk_30 trunk_31 5.17857
R46 trunk_32 trunk_33 5.17857
R47 trunk_33 trunk_34 5.17857
R48 trunk_34 trunk_35 5.17857
R49 trunk_35 trunk_36 5.17857
R50 trunk_36 trunk_37 5.17857
R51 trunk_37 trunk_38 5.17857
R52 trunk_38 trunk_39 5.17857
R53 trunk_39 trunk_40 5.17857
R54 trunk_40 trunk_41 5.17857
R55 trunk_41 trunk_42 5.17857
R56 trunk_43 trunk_44 5.17857
R57 trunk_44 trunk_45 5.17857
R58 trunk_45 trunk_46 5.17857
R59 trunk_46 trunk_47 5.17857
R60 trunk_47 trunk_48 5.17857
R61 trunk_48 trunk_49 5.17857
R62 trunk_49 trunk_50 5.17857
R63 trunk_50 trunk_51 5.17857
R64 trunk_51 trunk_52 5.17857
R65 trunk_52 trunk_53 5.17857
R66 trunk_54 trunk_55 5.17857
R67 trunk_55 trunk_56 5.17857
R68 trunk_56 trunk_57 5.17857
R69 trunk_57 trunk_58 5.17857
R70 trunk_58 trunk_59 5.17857
R71 trunk_59 trunk_60 5.17857
R72 trunk_60 trunk_61 5.17857
R73 trunk_61 trunk_62 5.17857
R74 trunk_62 trunk_63 5.17857
R75 trunk_63 trunk_64 5.17857
C1 drv_GCLK 0 2.035053e-16
C2 n1 0 1.208331e-15
C3 n2 0 1.217833e-15
C4 n3 0 1.217833e-15
C5 n4 0 1.208331e-15
C6 n5 0 1.208331e-15
C7 s1_CLK 0 1.979502e-16
C8 s2_CLK 0 2.100414e-16
C9 s3_CLK 0 2.100414e-16
C10 s4_GATE 0 1.713125e-16
C11 s5_CLK 0 1.979502e-16
C12 s6_CLK 0 3.029933e-16
C13 trunk_1 0 1.680989e-15
C14 trunk_2 0 1.117019e-15
C15 trunk_3 0 1.117019e-15
C16 trunk_4 0 1.117019e-15
C17 trunk_5 0 1.117019e-15
C18 trunk_6 0 1.117019e-15
C19 trunk_7 0 1.117019e-15
C20 trunk_8 0 1.117019e-15
C21 trunk_9 0 1.104732e-15
C22 trunk_10 0 1.129306e-15
C23 trunk_11 0 1.117019e-15
C24 trunk_12 0 1.117019e-15
C25 trunk_13 0 1.117019e-15
C26 trunk_14 0 1.117019e-15
C27 trunk_15 0 1.117019e-15
C28 trunk_16 0 1.117019e-15
C29 trunk_17 0 1.117019e-15
C30 trunk_18 0 1.117019e-15
C31 trunk_19 0 1.117019e-15
C32 trunk_20 0 1.107803e-15
C33 trunk_21 0 1.126234e-15
C34 trunk_22 0 1.117019e-15
C35 trunk_23 0 1.117019e-15
C36 trunk_24 0 1.117019e-15
C37 trunk_25 0 1.117019e-15
C38 trunk_26 0 1.117019e-15
C39 trunk_27 0 1.117019e-15
C40 trunk_28 0 1.117019e-15
C41 trunk_29 0 1.117019e-15
C42 trunk_30 0 1.117019e-15
C43 trunk_31 0 1.111154e-15
C44 trunk_32 0 1.122883e-15
C45 trunk_33 0 1.117019e-15
C46 trunk_34 0 1.117019e-15
C47 trunk_35 0 1.117019e-15
C48 trunk_36 0 1.117019e-15
C49 trunk_37 0 1.117019e-15
C50 trunk_38 0 1.117019e-15
C51 trunk_39 0 1.117019e-15
C52 trunk_40 0 1.117019e-15
C53 trunk_41 0 1.117019e-15
C54 trunk_42 0 1.114786e-15
C55 trunk_43 0 1.119253e-15
C56 trunk_44 0 1.117019e-15
C57 trunk_45 0 1.117019e-15
C58 trunk_46 0 1.117019e-15
C59 trunk_47 0 1.117019e-15
C60 trunk_48 0 1.117019e-15
C61 trunk_49 0 1.117019e-15
C62 trunk_50 0 1.117019e-15
C63 trunk_51 0 1.117019e-15
C64 trunk_52 0 1.117019e-15
C65 trunk_53 0 1.118136e-15
C66 trunk_54 0 1.115902e-15
C67 trunk_55 0 1.117019e-15
C68 trunk_56 0 1.117019e-15
C69 trunk_57 0 1.117019e-15
C70 trunk_58 0 1.117019e-15
C71 trunk_59 0 1.117019e-15
C72 trunk_60 0 1.117019e-15
C73 trunk_61 0 1.117019e-15
C74 trunk_62 0 1.117019e-15
C75 trunk_63 0 1.117019e-15
C76 trunk_64 0 1.706286e-15
.ends sdlclkp4_fan6_700um__max
.subckt sdlclkp4_fan6_700um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK
R1 drv_GCLK trunk_1 9.29673
R2 n1 s1_CLK 5.80173
R3 n1 trunk_9 3.6675
R4 n1 trunk_10 3.8325
R5 n2 s2_CLK 6.05673
R6 n2 trunk_20 3.68812
R7 n2 trunk_21 3.81188
R8 n3 s3_CLK 6.05673
R9 n3 trunk_31 3.71062
R10 n3 trunk_32 3.78938
R11 n4 s4_GATE 5.80173
R12 n4 trunk_42 3.735
R13 n4 trunk_43 3.765
R14 n5 s5_CLK 5.80173
R15 n5 trunk_53 3.7575
R16 n5 trunk_54 3.7425
R17 s6_CLK trunk_64 9.83486
R18 trunk_1 trunk_2 3.75
R19 trunk_2 trunk_3 3.75
R20 trunk_3 trunk_4 3.75
R21 trunk_4 trunk_5 3.75
R22 trunk_5 trunk_6 3.75
R23 trunk_6 trunk_7 3.75
R24 trunk_7 trunk_8 3.75
R25 trunk_8 trunk_9 3.75
R26 trunk_10 trunk_11 3.75
R27 trunk_11 trunk_12 3.75
R28 trunk_12 trunk_13 3.75
R29 trunk_13 trunk_14 3.75
R30 trunk_14 trunk_15 3.75
R31 trunk_15 trunk_16 3.75
R32 trunk_16 trunk_17 3.75
R33 trunk_17 trunk_18 3.75
R34 trunk_18 trunk_19 3.75
R35 trunk_19 trunk_20 3.75
R36 trunk_21 trunk_22 3.75
R37 trunk_22 trunk_23 3.75
R38 trunk_23 trunk_24 3.75
R39 trunk_24 trunk_25 3.75
R40 trunk_25 trunk_26 3.75
R41 trunk_26 trunk_27 3.75
R42 trunk_27 trunk_28 3.75
R43 trunk_28 trunk_29 3.75
R44 trunk_29 trunk_30 3.75
R45 trunk_30 trunk_31 3.75
R46 trunk_32 trunk_33 3.75
R47 trunk_33 trunk_34 3.75
R48 trunk_34 trunk_35 3.75
R49 trunk_35 trunk_36 3.75
R50 trunk_36 trunk_37 3.75
R51 trunk_37 trunk_38 3.75
R52 trunk_38 trunk_39 3.75
R53 trunk_39 trunk_40 3.75
R54 trunk_40 trunk_41 3.75
R55 trunk_41 trunk_42 3.75
R56 trunk_43 trunk_44 3.75
R57 trunk_44 trunk_45 3.75
R58 trunk_45 trunk_46 3.75
R59 trunk_46 trunk_47 3.75
R60 trunk_47 trunk_48 3.75
R61 trunk_48 trunk_49 3.75
R62 trunk_49 trunk_50 3.75
R63 trunk_50 trunk_51 3.75
R64 trunk_51 trunk_52 3.75
R65 trunk_52 trunk_53 3.75
R66 trunk_54 trunk_55 3.75
R67 trunk_55 trunk_56 3.75
R68 trunk_56 trunk_57 3.75
R69 trunk_57 trunk_58 3.75
R70 trunk_58 trunk_59 3.75
R71 trunk_59 trunk_60 3.75
R72 trunk_60 trunk_61 3.75
R73 trunk_61 trunk_62 3.75
R74 trunk_62 trunk_63 3.75
R75 trunk_63 trunk_64 3.75
C1 drv_GCLK 0 2.715522e-16
C2 n1 0 8.249780e-16
C3 n2 0 8.314607e-16
C4 n3 0 8.314607e-16
C5 n4 0 8.249780e-16
C6 n5 0 8.249780e-16
C7 s1_CLK 0 1.345927e-16
C8 s2_CLK 0 1.465254e-16
C9 s3_CLK 0 1.465254e-16
C10 s4_GATE 0 1.160002e-16
C11 s5_CLK 0 1.345927e-16
C12 s6_CLK 0 3.243581e-16
C13 trunk_1 0 1.029383e-15
C14 trunk_2 0 7.626337e-16
C15 trunk_3 0 7.626337e-16
C16 trunk_4 0 7.626337e-16
C17 trunk_5 0 7.626337e-16
C18 trunk_6 0 7.626337e-16
C19 trunk_7 0 7.626337e-16
C20 trunk_8 0 7.626337e-16
C21 trunk_9 0 7.542442e-16
C22 trunk_10 0 7.710220e-16
C23 trunk_11 0 7.626337e-16
C24 trunk_12 0 7.626337e-16
C25 trunk_13 0 7.626337e-16
C26 trunk_14 0 7.626337e-16
C27 trunk_15 0 7.626337e-16
C28 trunk_16 0 7.626337e-16
C29 trunk_17 0 7.626337e-16
C30 trunk_18 0 7.626337e-16
C31 trunk_19 0 7.626337e-16
C32 trunk_20 0 7.563419e-16
C33 trunk_21 0 7.689244e-16
C34 trunk_22 0 7.626337e-16
C35 trunk_23 0 7.626337e-16
C36 trunk_24 0 7.626337e-16
C37 trunk_25 0 7.626337e-16
C38 trunk_26 0 7.626337e-16
C39 trunk_27 0 7.626337e-16
C40 trunk_28 0 7.626337e-16
C41 trunk_29 0 7.626337e-16
C42 trunk_30 0 7.626337e-16
C43 trunk_31 0 7.586293e-16
C44 trunk_32 0 7.666369e-16
C45 trunk_33 0 7.626337e-16
C46 trunk_34 0 7.626337e-16
C47 trunk_35 0 7.626337e-16
C48 trunk_36 0 7.626337e-16
C49 trunk_37 0 7.626337e-16
C50 trunk_38 0 7.626337e-16
C51 trunk_39 0 7.626337e-16
C52 trunk_40 0 7.626337e-16
C53 trunk_41 0 7.626337e-16
C54 trunk_42 0 7.611076e-16
C55 trunk_43 0 7.641586e-16
C56 trunk_44 0 7.626337e-16
C57 trunk_45 0 7.626337e-16
C58 trunk_46 0 7.626337e-16
C59 trunk_47 0 7.626337e-16
C60 trunk_48 0 7.626337e-16
C61 trunk_49 0 7.626337e-16
C62 trunk_50 0 7.626337e-16
C63 trunk_51 0 7.626337e-16
C64 trunk_52 0 7.626337e-16
C65 trunk_53 0 7.633962e-16
C66 trunk_54 0 7.618701e-16
C67 trunk_55 0 7.626337e-16
C68 trunk_56 0 7.626337e-16
C69 trunk_57 0 7.626337e-16
C70 trunk_58 0 7.626337e-16
C71 trunk_59 0 7.626337e-16
C72 trunk_60 0 7.626337e-16
C73 trunk_61 0 7.626337e-16
C74 trunk_62 0 7.626337e-16
C75 trunk_63 0 7.626337e-16
C76 trunk_64 0 1.050578e-15
.ends sdlclkp4_fan6_700um__min
.end
