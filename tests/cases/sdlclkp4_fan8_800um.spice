* sdlclkp4_fan8_800um: sky130_fd_sc_hd__sdlclkp_4 driving 8 sink(s) over 824.2 um of route
* trunk met1 799.895 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
* nom: the route adds 71.8810 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 179.2  a_109_47# 6.411  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 31.52  a_21279_47# 37.7  a_21361_47# 10.61  a_21362_363# 425  a_21445_47# 7.647  a_21551_47# 7.959
*     a_21592_277# 4.098  a_21719_369# 0.7188  a_21766_271# 1.6  a_21811_369# 1.901  a_21895_369# 0.3127  a_21958_21# 1.796
*     a_22191_413# 1.401  a_22284_413# 0.1578  a_22350_183# 0.7854  a_22607_413# 0.845  a_22691_413# 0.09683  a_22778_315# 0.6825
*     a_41335_1141# 33.63  a_41417_1141# 394.7  a_41417_1501# 8.523  a_41501_1141# 10.24  a_41639_1306# 8.715  a_41756_1501# 1.969
*     a_41851_1513# 2.24  a_41959_1135# 1.085  a_42069_1109# 2.045  a_42155_1413# 0.7719  a_42416_1513# 0.9854  a_42578_1135# 0.02628
*     a_42591_1439# 0.5789  a_61299_47# 38.96  a_61381_47# 10.61  a_61381_363# 378.2  a_61465_47# 12.6  a_61558_267# 4.522
*     a_61653_47# 2.67  a_61738_413# 3.359  a_61833_413# 0.4166  a_61906_159# 1.685  a_62163_413# 1.97  a_62247_413# 0.1861
*     a_62331_315# 2.64  a_62656_297# 0.372  a_62762_369# 0.8035  a_81355_1141# 53.99  a_81437_1141# 267.6  a_81437_1501# 8.502
*     a_81521_1141# 7.807  a_81626_1391# 1.288  a_81627_1135# 4.842  a_81793_1135# 0.9569  a_81888_1135# 1.974  a_81972_1135# 0.2409
*     a_82041_1109# 2.5  a_82348_1135# 0.6294  a_101319_47# 37.7  a_101401_47# 10.61  a_101402_363# 425  a_101485_47# 7.647
*     a_101591_47# 7.959  a_101632_277# 4.098  a_101759_369# 0.7188  a_101806_271# 1.6  a_101851_369# 1.901  a_101935_369# 0.3127
*     a_101998_21# 1.796  a_102231_413# 1.401  a_102324_413# 0.1578  a_102390_183# 0.7854  a_102647_413# 0.845  a_102731_413# 0.09683
*     a_102818_315# 0.6825  a_121283_1141# 33.63  a_121365_1141# 394.7  a_121365_1501# 8.523  a_121449_1141# 10.24  a_121587_1306# 8.715
*     a_121704_1501# 1.969  a_121799_1513# 2.24  a_121907_1135# 1.085  a_122017_1109# 2.045  a_122103_1413# 0.7719  a_122364_1513# 0.9854
*     a_122526_1135# 0.02628  a_122539_1439# 0.5789  a_141339_47# 38.96  a_141421_47# 10.61  a_141421_363# 378.2  a_141505_47# 12.6
*     a_141598_267# 4.522  a_141693_47# 2.67  a_141778_413# 3.359  a_141873_413# 0.4166  a_141946_159# 1.685  a_142203_413# 1.97
*     a_142287_413# 0.1861  a_142371_315# 2.64  a_142696_297# 0.372  a_142802_369# 0.8035  a_161303_1501# 37.28  a_161385_1501# 10.61
*     a_161386_1141# 87.38  a_161469_1501# 7.403  a_161575_1501# 7.836  a_161616_1301# 3.87  a_161743_1135# 0.7188  a_161790_1295# 1.498
*     a_161835_1135# 1.901  a_161919_1135# 0.3127  a_161982_1109# 1.697  a_162215_1135# 1.246  a_162308_1135# 0.1578  a_162374_1109# 0.6782
*     a_162631_1135# 0.6757  a_162715_1135# 0.09683  a_162802_1109# 0.3268  w_21214_261# 18.05  w_41270_1050# 31.53  w_61234_261# 16.54
*     w_81290_1050# 23.49  w_101254_261# 18.05  w_121218_1050# 31.53  w_141274_261# 16.54  w_161238_1050# 15.93  w_n38_261# 30.04
* max: the route adds 88.2480 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 241.9  a_109_47# 5.843  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 45.32  a_21279_47# 48.79  a_21361_47# 10.03  a_21362_363# 456  a_21445_47# 9.02  a_21551_47# 8.437
*     a_21592_277# 4.562  a_21719_369# 0.8528  a_21766_271# 1.626  a_21811_369# 1.825  a_21895_369# 0.3406  a_21958_21# 1.642
*     a_22191_413# 1.265  a_22284_413# 0.1561  a_22350_183# 0.7074  a_22607_413# 0.7394  a_22691_413# 0.09225  a_22778_315# 0.6305
*     a_41335_1141# 47.2  a_41417_1141# 428.5  a_41417_1501# 7.757  a_41501_1141# 9.982  a_41639_1306# 9.522  a_41756_1501# 1.979
*     a_41851_1513# 2.096  a_41959_1135# 1.07  a_42069_1109# 1.853  a_42155_1413# 0.7173  a_42416_1513# 0.8672  a_42578_1135# 0.02536
*     a_42591_1439# 0.5269  a_61299_47# 50.32  a_61381_47# 10.03  a_61381_363# 412.7  a_61465_47# 12.73  a_61558_267# 5.014
*     a_61653_47# 2.776  a_61738_413# 3.266  a_61833_413# 0.468  a_61906_159# 1.595  a_62163_413# 1.747  a_62247_413# 0.1855
*     a_62331_315# 2.346  a_62656_297# 0.3247  a_62762_369# 0.7012  a_81355_1141# 67.51  a_81437_1141# 310.4  a_81437_1501# 7.709
*     a_81521_1141# 8.015  a_81626_1391# 1.597  a_81627_1135# 5.442  a_81793_1135# 1.137  a_81888_1135# 1.908  a_81972_1135# 0.2622
*     a_82041_1109# 2.37  a_82348_1135# 0.5798  a_101319_47# 48.79  a_101401_47# 10.03  a_101402_363# 456  a_101485_47# 9.02
*     a_101591_47# 8.437  a_101632_277# 4.562  a_101759_369# 0.8528  a_101806_271# 1.626  a_101851_369# 1.825  a_101935_369# 0.3406
*     a_101998_21# 1.642  a_102231_413# 1.265  a_102324_413# 0.1561  a_102390_183# 0.7074  a_102647_413# 0.7394  a_102731_413# 0.09225
*     a_102818_315# 0.6305  a_121283_1141# 47.2  a_121365_1141# 428.5  a_121365_1501# 7.757  a_121449_1141# 9.982  a_121587_1306# 9.522
*     a_121704_1501# 1.979  a_121799_1513# 2.096  a_121907_1135# 1.07  a_122017_1109# 1.853  a_122103_1413# 0.7173  a_122364_1513# 0.8672
*     a_122526_1135# 0.02536  a_122539_1439# 0.5269  a_141339_47# 50.32  a_141421_47# 10.03  a_141421_363# 412.7  a_141505_47# 12.73
*     a_141598_267# 5.014  a_141693_47# 2.776  a_141778_413# 3.266  a_141873_413# 0.468  a_141946_159# 1.595  a_142203_413# 1.747
*     a_142287_413# 0.1855  a_142371_315# 2.346  a_142696_297# 0.3247  a_142802_369# 0.7012  a_161303_1501# 48.4  a_161385_1501# 10.03
*     a_161386_1141# 142  a_161469_1501# 8.783  a_161575_1501# 8.319  a_161616_1301# 4.341  a_161743_1135# 0.8528  a_161790_1295# 1.526
*     a_161835_1135# 1.825  a_161919_1135# 0.3406  a_161982_1109# 1.545  a_162215_1135# 1.12  a_162308_1135# 0.1561  a_162374_1109# 0.6041
*     a_162631_1135# 0.5823  a_162715_1135# 0.09225  a_162802_1109# 0.2871  w_21214_261# 24.51  w_41270_1050# 42.04  w_61234_261# 22.73
*     w_81290_1050# 32.63  w_101254_261# 24.51  w_121218_1050# 42.04  w_141274_261# 22.73  w_161238_1050# 21.95  w_n38_261# 40.81
* min: the route adds 60.7085 fF; 48 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 144.1  a_109_47# 5.532  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 22.86  a_21279_47# 29.1  a_21361_47# 9.669  a_21362_363# 365.6  a_21445_47# 6.305  a_21551_47# 7.084
*     a_21592_277# 3.516  a_21719_369# 0.5953  a_21766_271# 1.467  a_21811_369# 1.891  a_21895_369# 0.2774  a_21958_21# 1.834
*     a_22191_413# 1.467  a_22284_413# 0.1535  a_22350_183# 0.821  a_22607_413# 0.9139  a_22691_413# 0.09817  a_22778_315# 0.6854
*     a_41335_1141# 24.72  a_41417_1141# 338.7  a_41417_1501# 7.669  a_41501_1141# 9.787  a_41639_1306# 7.535  a_41756_1501# 1.841
*     a_41851_1513# 2.245  a_41959_1135# 1.058  a_42069_1109# 2.115  a_42155_1413# 0.7661  a_42416_1513# 1.06  a_42578_1135# 0.02627
*     a_42591_1439# 0.5989  a_61299_47# 30.11  a_61381_47# 9.665  a_61381_363# 324  a_61465_47# 11.72  a_61558_267# 3.882
*     a_61653_47# 2.409  a_61738_413# 3.263  a_61833_413# 0.3601  a_61906_159# 1.671  a_62163_413# 2.09  a_62247_413# 0.1795
*     a_62331_315# 2.778  a_62656_297# 0.4088  a_62762_369# 0.8689  a_81355_1141# 48.64  a_81437_1141# 225.6  a_81437_1501# 7.672
*     a_81521_1141# 7.221  a_81626_1391# 1.011  a_81627_1135# 4.071  a_81793_1135# 0.7913  a_81888_1135# 1.926  a_81972_1135# 0.2138
*     a_82041_1109# 2.465  a_82348_1135# 0.6558  a_101319_47# 29.1  a_101401_47# 9.669  a_101402_363# 365.6  a_101485_47# 6.305
*     a_101591_47# 7.084  a_101632_277# 3.516  a_101759_369# 0.5953  a_101806_271# 1.467  a_101851_369# 1.891  a_101935_369# 0.2774
*     a_101998_21# 1.834  a_102231_413# 1.467  a_102324_413# 0.1535  a_102390_183# 0.821  a_102647_413# 0.9139  a_102731_413# 0.09817
*     a_102818_315# 0.6854  a_121283_1141# 24.72  a_121365_1141# 338.7  a_121365_1501# 7.669  a_121449_1141# 9.787  a_121587_1306# 7.535
*     a_121704_1501# 1.841  a_121799_1513# 2.245  a_121907_1135# 1.058  a_122017_1109# 2.115  a_122103_1413# 0.7661  a_122364_1513# 1.06
*     a_122526_1135# 0.02627  a_122539_1439# 0.5989  a_141339_47# 30.11  a_141421_47# 9.665  a_141421_363# 324  a_141505_47# 11.72
*     a_141598_267# 3.882  a_141693_47# 2.409  a_141778_413# 3.263  a_141873_413# 0.3601  a_141946_159# 1.671  a_142203_413# 2.09
*     a_142287_413# 0.1795  a_142371_315# 2.778  a_142696_297# 0.4088  a_142802_369# 0.8689  a_161303_1501# 28.7  a_161385_1501# 9.669
*     a_161386_1141# 65.67  a_161469_1501# 6.075  a_161575_1501# 6.966  a_161616_1301# 3.301  a_161743_1135# 0.5953  a_161790_1295# 1.372
*     a_161835_1135# 1.891  a_161919_1135# 0.2774  a_161982_1109# 1.741  a_162215_1135# 1.316  a_162308_1135# 0.1535  a_162374_1109# 0.7189
*     a_162631_1135# 0.7466  a_162715_1135# 0.09817  a_162802_1109# 0.3487  w_21214_261# 14.05  w_41270_1050# 24.92  w_61234_261# 12.78
*     w_81290_1050# 17.99  w_101254_261# 14.05  w_121218_1050# 24.92  w_141274_261# 12.78  w_161238_1050# 12.34  w_n38_261# 23.28
.subckt sdlclkp4_fan8_800um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 19.7046
R2 n1 s1_CLK 11.4485
R3 n1 trunk_9 8.66239
R4 n1 trunk_10 9.06417
R5 n2 s2_CLK 11.1449
R6 n2 trunk_18 8.91685
R7 n2 trunk_19 8.80971
R8 n3 s3_CLK 11.4485
R9 n3 trunk_27 8.75167
R10 n3 trunk_28 8.97489
R11 n4 s4_GATE 11.1449
R12 n4 trunk_36 9.00614
R13 n4 trunk_37 8.72042
R14 n5 s5_CLK 11.4485
R15 n5 trunk_45 8.84096
R16 n5 trunk_46 8.8856
R17 n6 s6_CLK 11.1449
R18 n6 trunk_54 8.68471
R19 n6 trunk_55 9.04185
R20 n7 s7_CLK 11.4485
R21 n7 trunk_63 8.93025
R22 n7 trunk_64 8.79632
R23 s8_CLK trunk_72 20.218
R24 trunk_1 trunk_2 8.92857
R25 trunk_2 trunk_3 8.92857
R26 trunk_3 trunk_4 8.92857
R27 trunk_4 trunk_5 8.92857
R28 trunk_5 trunk_6 8.92857
R29 trunk_6 trunk_7 8.92857
R30 trunk_7 trunk_8 8.92857
R31 trunk_8 trunk_9 8.92857
R32 trunk_10 trunk_11 8.92857
R33 trunk_11 trunk_12 8.92857
R34 trunk_12 trunk_13 8.92857
R35 trunk_13 trunk_14 8.92857
R36 trunk_14 trunk_15 8.92857
R37 trunk_15 trunk_16 8.92857
R38 trunk_16 trunk_17 8.92857
R39 trunk_17 trunk_18 8.92857
R40 trunk_19 trunk_20 8.92857
R41 trunk_20 trunk_21 8.92857
R42 trunk_21 trunk_22 8.92857
R43 trunk_22 trunk_23 8.92857
R44 trunk_23 trunk_24 8.92857
R45 trunk_24 trunk_25 8.92857
R46 trunk_25 trunk_26 8.92857
R47 trunk_26 trunk_27 8.92857
R48 trunk_28 trunk_29 8.92857
R49 trunk_29 trunk_30 8.92857
R50 trunk_30 trunk_31 8.92857
R51 trunk_31 trunk_32 8.92857
R52 trunk_32 trunk_33 8.92857
R53 trunk_33 trunk_34 8.92857
R54 trunk_34 trunk_35 8.92857
R55 trunk_35 trunk_36 8.92857
R56 trunk_37 trunk_38 8.92857
R57 trunk_38 trunk_39 8.92857
R58 trunk_39 trunk_40 8.92857
R59 trunk_40 trunk_41 8.92857
R60 trunk_41 trunk_42 8.92857
R61 trunk_42 trunk_43 8.92857
R62 trunk_43 trunk_44 8.92857
R63 trunk_44 trunk_45 8.92857
R64 trunk_46 trunk_47 8.92857
R65 trunk_47 trunk_48 8.92857
R66 trunk_48 trunk_49 8.92857
R67 trunk_49 trunk_50 8.92857
R68 trunk_50 trunk_51 8.92857
R69 trunk_51 trunk_52 8.92857
R70 trunk_52 trunk_53 8.92857
R71 trunk_53 trunk_54 8.92857
R72 trunk_55 trunk_56 8.92857
R73 trunk_56 trunk_57 8.92857
R74 trunk_57 trunk_58 8.92857
R75 trunk_58 trunk_59 8.92857
R76 trunk_59 trunk_60 8.92857
R77 trunk_60 trunk_61 8.92857
R78 trunk_61 trunk_62 8.92857
R79 trunk_62 trunk_63 8.92857
R80 trunk_64 trunk_65 8.92857
R81 trunk_65 trunk_66 8.92857
R82 trunk_66 trunk_67 8.92857
R83 trunk_67 trunk_68 8.92857
R84 trunk_68 trunk_69 8.92857
R85 trunk_69 trunk_70 8.92857
R86 trunk_70 trunk_71 8.92857
R87 trunk_71 trunk_72 8.92857
C1 drv_GCLK 0 4.432513e-16
C2 n1 0 1.038258e-15
C3 n2 0 1.023896e-15
C4 n3 0 1.038258e-15
C5 n4 0 1.023896e-15
C6 n5 0 1.038258e-15
C7 n6 0 1.023896e-15
C8 n7 0 1.038258e-15
C9 s1_CLK 0 3.213265e-16
C10 s2_CLK 0 3.017539e-16
C11 s3_CLK 0 3.213265e-16
C12 s4_GATE 0 2.605104e-16
C13 s5_CLK 0 3.213265e-16
C14 s6_CLK 0 3.017539e-16
C15 s7_CLK 0 3.213265e-16
C16 s8_CLK 0 5.899097e-16
C17 trunk_1 0 1.169411e-15
C18 trunk_2 0 8.451215e-16
C19 trunk_3 0 8.451215e-16
C20 trunk_4 0 8.451215e-16
C21 trunk_5 0 8.451215e-16
C22 trunk_6 0 8.451215e-16
C23 trunk_7 0 8.451215e-16
C24 trunk_8 0 8.451215e-16
C25 trunk_9 0 8.325832e-16
C26 trunk_10 0 8.515962e-16
C27 trunk_11 0 8.451215e-16
C28 trunk_12 0 8.451215e-16
C29 trunk_13 0 8.451215e-16
C30 trunk_14 0 8.451215e-16
C31 trunk_15 0 8.451215e-16
C32 trunk_16 0 8.451215e-16
C33 trunk_17 0 8.451215e-16
C34 trunk_18 0 8.446246e-16
C35 trunk_19 0 8.395548e-16
C36 trunk_20 0 8.451215e-16
C37 trunk_21 0 8.451215e-16
C38 trunk_22 0 8.451215e-16
C39 trunk_23 0 8.451215e-16
C40 trunk_24 0 8.451215e-16
C41 trunk_25 0 8.451215e-16
C42 trunk_26 0 8.451215e-16
C43 trunk_27 0 8.368089e-16
C44 trunk_28 0 8.473705e-16
C45 trunk_29 0 8.451215e-16
C46 trunk_30 0 8.451215e-16
C47 trunk_31 0 8.451215e-16
C48 trunk_32 0 8.451215e-16
C49 trunk_33 0 8.451215e-16
C50 trunk_34 0 8.451215e-16
C51 trunk_35 0 8.451215e-16
C52 trunk_36 0 8.488492e-16
C53 trunk_37 0 8.353291e-16
C54 trunk_38 0 8.451215e-16
C55 trunk_39 0 8.451215e-16
C56 trunk_40 0 8.451215e-16
C57 trunk_41 0 8.451215e-16
C58 trunk_42 0 8.451215e-16
C59 trunk_43 0 8.451215e-16
C60 trunk_44 0 8.451215e-16
C61 trunk_45 0 8.410335e-16
C62 trunk_46 0 8.431459e-16
C63 trunk_47 0 8.451215e-16
C64 trunk_48 0 8.451215e-16
C65 trunk_49 0 8.451215e-16
C66 trunk_50 0 8.451215e-16
C67 trunk_51 0 8.451215e-16
C68 trunk_52 0 8.451215e-16
C69 trunk_53 0 8.451215e-16
C70 trunk_54 0 8.336399e-16
C71 trunk_55 0 8.505395e-16
C72 trunk_56 0 8.451215e-16
C73 trunk_57 0 8.451215e-16
C74 trunk_58 0 8.451215e-16
C75 trunk_59 0 8.451215e-16
C76 trunk_60 0 8.451215e-16
C77 trunk_61 0 8.451215e-16
C78 trunk_62 0 8.451215e-16
C79 trunk_63 0 8.452582e-16
C80 trunk_64 0 8.389212e-16
C81 trunk_65 0 8.451215e-16
C82 trunk_66 0 8.451215e-16
C83 trunk_67 0 8.451215e-16
C84 trunk_68 0 8.451215e-16
C85 trunk_69 0 8.451215e-16
C86 trunk_70 0 8.451215e-16
C87 trunk_71 0 8.451215e-16
C88 trunk_72 0 1.188287e-15
.ends sdlclkp4_fan8_800um__nom
.subckt sdlclkp4_fan8_800um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 42.4174
R2 n1 s1_CLK 32.8402
R3 n1 trunk_9 10.0484
R4 n1 trunk_10 10.5144
R5 n2 s2_CLK 32.4881
R6 n2 trunk_18 10.3435
R7 n2 trunk_19 10.2193
R8 n3 s3_CLK 32.8402
R9 n3 trunk_27 10.1519
R10 n3 trunk_28 10.4109
R11 n4 s4_GATE 32.4881
R12 n4 trunk_36 10.4471
R13 n4 trunk_37 10.1157
R14 n5 s5_CLK 32.8402
R15 n5 trunk_45 10.2555
R16 n5 trunk_46 10.3073
R17 n6 s6_CLK 32.4881
R18 n6 trunk_54 10.0743
R19 n6 trunk_55 10.4885
R20 n7 s7_CLK 32.8402
R21 n7 trunk_63 10.3591
R22 n7 trunk_64 10.2037
R23 s8_CLK trunk_72 43.0129
R24 trunk_1 trunk_2 10.3571
R25 trunk_2 trunk_3 10.3571
R26 trunk_3 trunk_4 10.3571
R27 trunk_4 trunk_5 10.3571
R28 trunk_5 trunk_6 10.3571
R29 trunk_6 trunk_7 10.3571
R30 trunk_7 trunk_8 10.3571
R31 trunk_8 trunk_9 10.3571
R32 trunk_10 trunk_11 10.3571
R33 trunk_11 trunk_12 10.3571
R34 trunk_12 trunk_13 10.3571
R35 trunk_13 trunk_14 10.3571
R36 trunk_14 trunk_15 10.3571
R37 trunk_15 trunk_16 10.3571
R38 trunk_16 trunk_17 10.3571
R39 trunk_17 trunk_18 10.3571
R40 trunk_19 trunk_20 10.3571
R41 trunk_20 trunk_21 10.3571
R42 trunk_21 trunk_22 10.3571
R43 trunk_22 trunk_23 10.3571
R44 trunk_23 trunk_24 10.3571
R45 trunk_24 trunk_25 10.3571
R46 trunk_25 trunk_26 10.3571
R47 trunk_26 trunk_27 10.3571
R48 trunk_28 trunk_29 10.3571
R49 trunk_29 trunk_30 10.3571
R50 trunk_30 trunk_31 10.3571
R51 trunk_31 trunk_32 10.3571
R52 trunk_32 trunk_33 10.3571
R53 trunk_33 trunk_34 10.3571
R54 trunk_34 trunk_35 10.3571
R55 trunk_35 trunk_36 10.3571
R56 trunk_37 trunk_38 10.3571
R57 trunk_38 trunk_39 10.3571
R58 trunk_39 trunk_40 10.3571
R59 trunk_40 trunk_41 10.3571
R60 trunk_41 trunk_42 10.3571
R61 trunk_42 trunk_43 10.3571
R62 trunk_43 trunk_44 10.3571
R63 trunk_44 trunk_45 10.3571
R64 trunk_46 trunk_47 10.3571
R65 trunk_47 trunk_48 10.3571
R66 trunk_48 trunk_49 10.3571
R67 trunk_49 trunk_50 10.3571
R68 trunk_50 trunk_51 10.3571
R69 trunk_51 trunk_52 10.3571
R70 trunk_52 trunk_53 10.3571
R71 trunk_53 trunk_54 10.3571
R72 trunk_55 trunk_56 10.3571
R73 trunk_56 trunk_57 10.3571
R74 trunk_57 trunk_58 10.3571
R75 trunk_58 trunk_59 10.3571
R76 trunk_59 trunk_60 10.3571
R77 trunk_60 trunk_61 10.3571
R78 trunk_61 trunk_62 10.3571
R79 trunk_62 trunk_63 10.3571
R80 trunk_64 trunk_65 10.3571
R81 trunk_65 trunk_66 10.3571
R82 trunk_66 trunk_67 10.3571
R83 trunk_67 trunk_68 10.3571
R84 trunk_68 trunk_69 10.3571
R85 trunk_69 trunk_70 10.3571
R86 trunk_70 trunk_71 10.3571
R87 trunk_71 trunk_72 10.3571
C1 drv_GCLK 0 3.864102e-16
C2 n1 0 1.275172e-15
C3 n2 0 1.257525e-15
C4 n3 0 1.275172e-15
C5 n4 0 1.257525e-15
C6 n5 0 1.275172e-15
C7 n6 0 1.257525e-15
C8 n7 0 1.275172e-15
C9 s1_CLK 0 3.903518e-16
C10 s2_CLK 0 3.678816e-16
C11 s3_CLK 0 3.903518e-16
C12 s4_GATE 0 3.183759e-16
C13 s5_CLK 0 3.903518e-16
C14 s6_CLK 0 3.678816e-16
C15 s7_CLK 0 3.903518e-16
C16 s8_CLK 0 5.702145e-16
C17 trunk_1 0 1.587800e-15
C18 trunk_2 0 1.037964e-15
C19 trunk_3 0 1.037964e-15
C20 trunk_4 0 1.037964e-15
C21 trunk_5 0 1.037964e-15
C22 trunk_6 0 1.037964e-15
C23 trunk_7 0 1.037964e-15
C24 trunk_8 0 1.037964e-15
C25 trunk_9 0 1.022565e-15
C26 trunk_10 0 1.045916e-15
C27 trunk_11 0 1.037964e-15
C28 trunk_12 0 1.037964e-15
C29 trunk_13 0 1.037964e-15
C30 trunk_14 0 1.037964e-15
C31 trunk_15 0 1.037964e-15
C32 trunk_16 0 1.037964e-15
C33 trunk_17 0 1.037964e-15
C34 trunk_18 0 1.037354e-15
C35 trunk_19 0 1.031127e-15
C36 trunk_20 0 1.037964e-15
C37 trunk_21 0 1.037964e-15
C38 trunk_22 0 1.037964e-15
C39 trunk_23 0 1.037964e-15
C40 trunk_24 0 1.037964e-15
C41 trunk_25 0 1.037964e-15
C42 trunk_26 0 1.037964e-15
C43 trunk_27 0 1.027754e-15
C44 trunk_28 0 1.040727e-15
C45 trunk_29 0 1.037964e-15
C46 trunk_30 0 1.037964e-15
C47 trunk_31 0 1.037964e-15
C48 trunk_32 0 1.037964e-15
C49 trunk_33 0 1.037964e-15
C50 trunk_34 0 1.037964e-15
C51 trunk_35 0 1.037964e-15
C52 trunk_36 0 1.042543e-15
C53 trunk_37 0 1.025938e-15
C54 trunk_38 0 1.037964e-15
C55 trunk_39 0 1.037964e-15
C56 trunk_40 0 1.037964e-15
C57 trunk_41 0 1.037964e-15
C58 trunk_42 0 1.037964e-15
C59 trunk_43 0 1.037964e-15
C60 trunk_44 0 1.037964e-15
C61 trunk_45 0 1.032943e-15
C62 trunk_46 0 1.035537e-15
C63 trunk_47 0 1.037964e-15
C64 trunk_48 0 1.037964e-15
C65 trunk_49 0 1.037964e-15
C66 trunk_50 0 1.037964e-15
C67 trunk_51 0 1.037964e-15
C68 trunk_52 0 1.037964e-15
C69 trunk_53 0 1.037964e-15
C70 trunk_54 0 1.023862e-15
C71 trunk_55 0 1.044619e-15
C72 trunk_56 0 1.037964e-15
C73 trunk_57 0 1.037964e-15
C74 trunk_58 0 1.037964e-15
C75 trunk_59 0 1.037964e-15
C76 trunk_60 0 1.037964e-15
C77 trunk_61 0 1.037964e-15
C78 trunk_62 0 1.037964e-15
C79 trunk_63 0 1.038133e-15
C80 trunk_64 0 1.030348e-15
C81 trunk_65 0 1.037964e-15
C82 trunk_66 0 1.037964e-15
C83 trunk_67 0 1.037964e-15
C84 trunk_68 0 1.037964e-15
C85 trunk_69 0 1.037964e-15
C86 trunk_70 0 1.037964e-15
C87 trunk_71 0 1.037964e-15
C88 trunk_72 0 1.609442e-15
.ends sdlclkp4_fan8_800um__max
.subckt sdlclkp4_fan8_800um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE s5_CLK s6_CLK s7_CLK s8_CLK
R1 drv_GCLK trunk_1 12.9919
R2 n1 s1_CLK 6.05673
R3 n1 trunk_9 7.27641
R4 n1 trunk_10 7.61391
R5 n2 s2_CLK 5.80173
R6 n2 trunk_18 7.49016
R7 n2 trunk_19 7.40016
R8 n3 s3_CLK 6.05673
R9 n3 trunk_27 7.35141
R10 n3 trunk_28 7.53891
R11 n4 s4_GATE 5.80173
R12 n4 trunk_36 7.56516
R13 n4 trunk_37 7.32516
R14 n5 s5_CLK 6.05673
R15 n5 trunk_45 7.42641
R16 n5 trunk_46 7.46391
R17 n6 s6_CLK 5.80173
R18 n6 trunk_54 7.29516
R19 n6 trunk_55 7.59516
R20 n7 s7_CLK 6.05673
R21 n7 trunk_63 7.50141
R22 n7 trunk_64 7.38891
R23 s8_CLK trunk_72 13.4231
R24 trunk_1 trunk_2 7.5
R25 trunk_2 trunk_3 7.5
R26 trunk_3 trunk_4 7.5
R27 trunk_4 trunk_5 7.5
R28 trunk_5 trunk_6 7.5
R29 trunk_6 trunk_7 7.5
R30 trunk_7 trunk_8 7.5
R31 trunk_8 trunk_9 7.5
R32 trunk_10 trunk_11 7.5
R33 trunk_11 trunk_12 7.5
R34 trunk_12 trunk_13 7.5
R35 trunk_13 trunk_14 7.5
R36 trunk_14 trunk_15 7.5
R37 trunk_15 trunk_16 7.5
R38 trunk_16 trunk_17 7.5
R39 trunk_17 trunk_18 7.5
R40 trunk_19 trunk_20 7.5
R41 trunk_20 trunk_21 7.5
R42 trunk_21 trunk_22 7.5
R43 trunk_22 trunk_23 7.5
R44 trunk_23 trunk_24 7.5
R45 trunk_24 trunk_25 7.5
R46 trunk_25 trunk_26 7.5
R47 trunk_26 trunk_27 7.5
R48 trunk_28 trunk_29 7.5
R49 trunk_29 trunk_30 7.5
R50 trunk_30 trunk_31 7.5
R51 trunk_31 trunk_32 7.5
R52 trunk_32 trunk_33 7.5
R53 trunk_33 trunk_34 7.5
R54 trunk_34 trunk_35 7.5
R55 trunk_35 trunk_36 7.5
R56 trunk_37 trunk_38 7.5
R57 trunk_38 trunk_39 7.5
R58 trunk_39 trunk_40 7.5
R59 trunk_40 trunk_41 7.5
R60 trunk_41 trunk_42 7.5
R61 trunk_42 trunk_43 7.5
R62 trunk_43 trunk_44 7.5
R63 trunk_44 trunk_45 7.5
R64 trunk_46 trunk_47 7.5
R65 trunk_47 trunk_48 7.5
R66 trunk_48 trunk_49 7.5
R67 trunk_49 trunk_50 7.5
R68 trunk_50 trunk_51 7.5
R69 trunk_51 trunk_52 7.5
R70 trunk_52 trunk_53 7.5
R71 trunk_53 trunk_54 7.5
R72 trunk_55 trunk_56 7.5
R73 trunk_56 trunk_57 7.5
R74 trunk_57 trunk_58 7.5
R75 trunk_58 trunk_59 7.5
R76 trunk_59 trunk_60 7.5
R77 trunk_60 trunk_61 7.5
R78 trunk_61 trunk_62 7.5
R79 trunk_62 trunk_63 7.5
R80 trunk_64 trunk_65 7.5
R81 trunk_65 trunk_66 7.5
R82 trunk_66 trunk_67 7.5
R83 trunk_67 trunk_68 7.5
R84 trunk_68 trunk_69 7.5
R85 trunk_69 trunk_70 7.5
R86 trunk_70 trunk_71 7.5
R87 trunk_71 trunk_72 7.5
C1 drv_GCLK 0 4.584519e-16
C2 n1 0 8.764757e-16
C3 n2 0 8.643475e-16
C4 n3 0 8.764757e-16
C5 n4 0 8.643475e-16
C6 n5 0 8.764757e-16
C7 n6 0 8.643475e-16
C8 n7 0 8.764757e-16
C9 s1_CLK 0 2.741442e-16
C10 s2_CLK 0 2.518201e-16
C11 s3_CLK 0 2.741442e-16
C12 s4_GATE 0 2.170327e-16
C13 s5_CLK 0 2.741442e-16
C14 s6_CLK 0 2.518201e-16
C15 s7_CLK 0 2.741442e-16
C16 s8_CLK 0 5.610097e-16
C17 trunk_1 0 9.252902e-16
C18 trunk_2 0 7.134340e-16
C19 trunk_3 0 7.134340e-16
C20 trunk_4 0 7.134340e-16
C21 trunk_5 0 7.134340e-16
C22 trunk_6 0 7.134340e-16
C23 trunk_7 0 7.134340e-16
C24 trunk_8 0 7.134340e-16
C25 trunk_9 0 7.028489e-16
C26 trunk_10 0 7.188988e-16
C27 trunk_11 0 7.134340e-16
C28 trunk_12 0 7.134340e-16
C29 trunk_13 0 7.134340e-16
C30 trunk_14 0 7.134340e-16
C31 trunk_15 0 7.134340e-16
C32 trunk_16 0 7.134340e-16
C33 trunk_17 0 7.134340e-16
C34 trunk_18 0 7.130147e-16
C35 trunk_19 0 7.087341e-16
C36 trunk_20 0 7.134340e-16
C37 trunk_21 0 7.134340e-16
C38 trunk_22 0 7.134340e-16
C39 trunk_23 0 7.134340e-16
C40 trunk_24 0 7.134340e-16
C41 trunk_25 0 7.134340e-16
C42 trunk_26 0 7.134340e-16
C43 trunk_27 0 7.064158e-16
C44 trunk_28 0 7.153330e-16
C45 trunk_29 0 7.134340e-16
C46 trunk_30 0 7.134340e-16
C47 trunk_31 0 7.134340e-16
C48 trunk_32 0 7.134340e-16
C49 trunk_33 0 7.134340e-16
C50 trunk_34 0 7.134340e-16
C51 trunk_35 0 7.134340e-16
C52 trunk_36 0 7.165805e-16
C53 trunk_37 0 7.051672e-16
C54 trunk_38 0 7.134340e-16
C55 trunk_39 0 7.134340e-16
C56 trunk_40 0 7.134340e-16
C57 trunk_41 0 7.134340e-16
C58 trunk_42 0 7.134340e-16
C59 trunk_43 0 7.134340e-16
C60 trunk_44 0 7.134340e-16
C61 trunk_45 0 7.099827e-16
C62 trunk_46 0 7.117661e-16
C63 trunk_47 0 7.134340e-16
C64 trunk_48 0 7.134340e-16
C65 trunk_49 0 7.134340e-16
C66 trunk_50 0 7.134340e-16
C67 trunk_51 0 7.134340e-16
C68 trunk_52 0 7.134340e-16
C69 trunk_53 0 7.134340e-16
C70 trunk_54 0 7.037407e-16
C71 trunk_55 0 7.180071e-16
C72 trunk_56 0 7.134340e-16
C73 trunk_57 0 7.134340e-16
C74 trunk_58 0 7.134340e-16
C75 trunk_59 0 7.134340e-16
C76 trunk_60 0 7.134340e-16
C77 trunk_61 0 7.134340e-16
C78 trunk_62 0 7.134340e-16
C79 trunk_63 0 7.135495e-16
C80 trunk_64 0 7.081992e-16
C81 trunk_65 0 7.134340e-16
C82 trunk_66 0 7.134340e-16
C83 trunk_67 0 7.134340e-16
C84 trunk_68 0 7.134340e-16
C85 trunk_69 0 7.134340e-16
C86 trunk_70 0 7.134340e-16
C87 trunk_71 0 7.134340e-16
C88 trunk_72 0 9.429924e-16
.ends sdlclkp4_fan8_800um__min
.end
