* dlclkp2_fan4_400um: sky130_fd_sc_hd__dlclkp_2 driving 4 sink(s) over 413.3 um of route
* trunk met1 400.200 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE
* nom: the route adds 36.1271 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_21187_47# 33.63
*     a_21269_47# 8.523  a_21269_363# 394.7  a_21353_47# 10.24  a_21491_260# 8.715  a_21608_47# 1.969  a_21703_47# 2.24
*     a_21811_413# 1.085  a_21921_289# 2.045  a_22007_21# 0.7719  a_22268_47# 0.9854  a_22430_413# 0.02628  a_22443_21# 0.5789
*     a_41243_1501# 37.7  a_41325_1501# 10.61  a_41326_1141# 425  a_41409_1501# 7.647  a_41515_1501# 7.959  a_41556_1301# 4.098
*     a_41683_1135# 0.7188  a_41730_1295# 1.6  a_41775_1135# 1.901  a_41859_1135# 0.3127  a_41922_1109# 1.796  a_42155_1135# 1.401
*     a_42248_1135# 0.1578  a_42314_1109# 0.7854  a_42571_1135# 0.845  a_42655_1135# 0.09683  a_42742_1109# 0.6825  a_61207_47# 38.96
*     a_61289_47# 10.61  a_61289_363# 378.2  a_61373_47# 12.6  a_61466_267# 4.522  a_61561_47# 2.67  a_61646_413# 3.359
*     a_61741_413# 0.4166  a_61814_159# 1.685  a_62071_413# 1.97  a_62155_413# 0.1861  a_62239_315# 2.64  a_62564_297# 0.372
*     a_62670_369# 0.8035  a_81263_1141# 53.73  a_81345_1141# 89.28  a_81345_1501# 8.502  a_81429_1141# 7.685  a_81534_1391# 1.168
*     a_81535_1135# 4.749  a_81701_1135# 0.9569  a_81796_1135# 1.815  a_81880_1135# 0.2409  a_81949_1109# 2.238  a_82256_1135# 0.6294
*     w_21122_261# 31.53  w_41178_1050# 18.05  w_61142_261# 16.54  w_81198_1050# 21.36  w_n38_261# 26.03
* max: the route adds 44.3880 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_21187_47# 47.2
*     a_21269_47# 7.757  a_21269_363# 428.5  a_21353_47# 9.982  a_21491_260# 9.522  a_21608_47# 1.979  a_21703_47# 2.096
*     a_21811_413# 1.07  a_21921_289# 1.853  a_22007_21# 0.7173  a_22268_47# 0.8672  a_22430_413# 0.02536  a_22443_21# 0.5269
*     a_41243_1501# 48.79  a_41325_1501# 10.03  a_41326_1141# 456  a_41409_1501# 9.02  a_41515_1501# 8.437  a_41556_1301# 4.562
*     a_41683_1135# 0.8528  a_41730_1295# 1.626  a_41775_1135# 1.825  a_41859_1135# 0.3406  a_41922_1109# 1.642  a_42155_1135# 1.265
*     a_42248_1135# 0.1561  a_42314_1109# 0.7074  a_42571_1135# 0.7394  a_42655_1135# 0.09225  a_42742_1109# 0.6305  a_61207_47# 50.32
*     a_61289_47# 10.03  a_61289_363# 412.7  a_61373_47# 12.73  a_61466_267# 5.014  a_61561_47# 2.776  a_61646_413# 3.266
*     a_61741_413# 0.468  a_61814_159# 1.595  a_62071_413# 1.747  a_62155_413# 0.1855  a_62239_315# 2.346  a_62564_297# 0.3247
*     a_62670_369# 0.7012  a_81263_1141# 67.26  a_81345_1141# 144.5  a_81345_1501# 7.709  a_81429_1141# 7.896  a_81534_1391# 1.483
*     a_81535_1135# 5.35  a_81701_1135# 1.137  a_81796_1135# 1.76  a_81880_1135# 0.2622  a_81949_1109# 2.117  a_82256_1135# 0.5798
*     w_21122_261# 42.04  w_41178_1050# 24.51  w_61142_261# 22.73  w_81198_1050# 30.07  w_n38_261# 35.46
* min: the route adds 30.5121 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_21187_47# 24.72
*     a_21269_47# 7.669  a_21269_363# 338.7  a_21353_47# 9.787  a_21491_260# 7.535  a_21608_47# 1.841  a_21703_47# 2.245
*     a_21811_413# 1.058  a_21921_289# 2.115  a_22007_21# 0.7661  a_22268_47# 1.06  a_22430_413# 0.02627  a_22443_21# 0.5989
*     a_41243_1501# 29.1  a_41325_1501# 9.669  a_41326_1141# 365.6  a_41409_1501# 6.305  a_41515_1501# 7.084  a_41556_1301# 3.516
*     a_41683_1135# 0.5953  a_41730_1295# 1.467  a_41775_1135# 1.891  a_41859_1135# 0.2774  a_41922_1109# 1.834  a_42155_1135# 1.467
*     a_42248_1135# 0.1535  a_42314_1109# 0.821  a_42571_1135# 0.9139  a_42655_1135# 0.09817  a_42742_1109# 0.6854  a_61207_47# 30.11
*     a_61289_47# 9.665  a_61289_363# 324  a_61373_47# 11.72  a_61466_267# 3.882  a_61561_47# 2.409  a_61646_413# 3.263
*     a_61741_413# 0.3601  a_61814_159# 1.671  a_62071_413# 2.09  a_62155_413# 0.1795  a_62239_315# 2.778  a_62564_297# 0.4088
*     a_62670_369# 0.8689  a_81263_1141# 48.39  a_81345_1141# 67.21  a_81345_1501# 7.672  a_81429_1141# 7.106  a_81534_1391# 0.8958
*     a_81535_1135# 3.984  a_81701_1135# 0.7913  a_81796_1135# 1.77  a_81880_1135# 0.2138  a_81949_1109# 2.216  a_82256_1135# 0.6558
*     w_21122_261# 24.92  w_41178_1050# 14.05  w_61142_261# 12.78  w_81198_1050# 16.28  w_n38_261# 20.23
.subckt dlclkp2_fan4_400um__nom drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE
R1 drv_GCLK trunk_1 19.7046
R2 n1 s1_CLK 11.1449
R3 n1 trunk_9 8.70257
R4 n1 trunk_10 9.024
R5 n2 s2_CLK 11.4485
R6 n2 trunk_18 8.9481
R7 n2 trunk_19 8.77846
R8 n3 s3_CLK 11.4485
R9 n3 trunk_27 8.78739
R10 n3 trunk_28 8.93917
R11 s4_GATE trunk_36 20.1868
R12 trunk_1 trunk_2 8.92857
R13 trunk_2 trunk_3 8.92857
R14 trunk_3 trunk_4 8.92857
R15 trunk_4 trunk_5 8.92857
R16 trunk_5 trunk_6 8.92857
R17 trunk_6 trunk_7 8.92857
R18 trunk_7 trunk_8 8.92857
R19 trunk_8 trunk_9 8.92857
R20 trunk_10 trunk_11 8.92857
R21 trunk_11 trunk_12 8.92857
R22 trunk_12 trunk_13 8.92857
R23 trunk_13 trunk_14 8.92857
R24 trunk_14 trunk_15 8.92857
R25 trunk_15 trunk_16 8.92857
R26 trunk_16 trunk_17 8.92857
R27 trunk_17 trunk_18 8.92857
R28 trunk_19 trunk_20 8.92857
R29 trunk_20 trunk_21 8.92857
R30 trunk_21 trunk_22 8.92857
R31 trunk_22 trunk_23 8.92857
R32 trunk_23 trunk_24 8.92857
R33 trunk_24 trunk_25 8.92857
R34 trunk_25 trunk_26 8.92857
R35 trunk_26 trunk_27 8.92857
R36 trunk_28 trunk_29 8.92857
R37 trunk_29 trunk_30 8.92857
R38 trunk_30 trunk_31 8.92857
R39 trunk_31 trunk_32 8.92857
R40 trunk_32 trunk_33 8.92857
R41 trunk_33 trunk_34 8.92857
R42 trunk_34 trunk_35 8.92857
R43 trunk_35 trunk_36 8.92857
C1 drv_GCLK 0 4.694461e-16
C2 n1 0 1.023855e-15
C3 n2 0 1.038221e-15
C4 n3 0 1.038221e-15
C5 s1_CLK 0 3.017431e-16
C6 s2_CLK 0 3.213148e-16
C7 s3_CLK 0 3.213148e-16
C8 s4_GATE 0 5.371822e-16
C9 trunk_1 0 1.169370e-15
C10 trunk_2 0 8.450913e-16
C11 trunk_3 0 8.450913e-16
C12 trunk_4 0 8.450913e-16
C13 trunk_5 0 8.450913e-16
C14 trunk_6 0 8.450913e-16
C15 trunk_7 0 8.450913e-16
C16 trunk_8 0 8.450913e-16
C17 trunk_9 0 8.344543e-16
C18 trunk_10 0 8.496641e-16
C19 trunk_11 0 8.450913e-16
C20 trunk_12 0 8.450913e-16
C21 trunk_13 0 8.450913e-16
C22 trunk_14 0 8.450913e-16
C23 trunk_15 0 8.450913e-16
C24 trunk_16 0 8.450913e-16
C25 trunk_17 0 8.450913e-16
C26 trunk_18 0 8.460727e-16
C27 trunk_19 0 8.380456e-16
C28 trunk_20 0 8.450913e-16
C29 trunk_21 0 8.450913e-16
C30 trunk_22 0 8.450913e-16
C31 trunk_23 0 8.450913e-16
C32 trunk_24 0 8.450913e-16
C33 trunk_25 0 8.450913e-16
C34 trunk_26 0 8.450913e-16
C35 trunk_27 0 8.384683e-16
C36 trunk_28 0 8.456500e-16
C37 trunk_29 0 8.450913e-16
C38 trunk_30 0 8.450913e-16
C39 trunk_31 0 8.450913e-16
C40 trunk_32 0 8.450913e-16
C41 trunk_33 0 8.450913e-16
C42 trunk_34 0 8.450913e-16
C43 trunk_35 0 8.450913e-16
C44 trunk_36 0 1.191543e-15
.ends dlclkp2_fan4_400um__nom
.subckt dlclkp2_fan4_400um__max drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE
R1 drv_GCLK trunk_1 42.4174
R2 n1 s1_CLK 32.4881
R3 n1 trunk_9 10.095
R4 n1 trunk_10 10.4678
R5 n2 s2_CLK 32.8402
R6 n2 trunk_18 10.3798
R7 n2 trunk_19 10.183
R8 n3 s3_CLK 32.8402
R9 n3 trunk_27 10.1934
R10 n3 trunk_28 10.3694
R11 s4_GATE trunk_36 42.9767
R12 trunk_1 trunk_2 10.3571
R13 trunk_2 trunk_3 10.3571
R14 trunk_3 trunk_4 10.3571
R15 trunk_4 trunk_5 10.3571
R16 trunk_5 trunk_6 10.3571
R17 trunk_6 trunk_7 10.3571
R18 trunk_7 trunk_8 10.3571
R19 trunk_8 trunk_9 10.3571
R20 trunk_10 trunk_11 10.3571
R21 trunk_11 trunk_12 10.3571
R22 trunk_12 trunk_13 10.3571
R23 trunk_13 trunk_14 10.3571
R24 trunk_14 trunk_15 10.3571
R25 trunk_15 trunk_16 10.3571
R26 trunk_16 trunk_17 10.3571
R27 trunk_17 trunk_18 10.3571
R28 trunk_19 trunk_20 10.3571
R29 trunk_20 trunk_21 10.3571
R30 trunk_21 trunk_22 10.3571
R31 trunk_22 trunk_23 10.3571
R32 trunk_23 trunk_24 10.3571
R33 trunk_24 trunk_25 10.3571
R34 trunk_25 trunk_26 10.3571
R35 trunk_26 trunk_27 10.3571
R36 trunk_28 trunk_29 10.3571
R37 trunk_29 trunk_30 10.3571
R38 trunk_30 trunk_31 10.3571
R39 trunk_31 trunk_32 10.3571
R40 trunk_32 trunk_33 10.3571
R41 trunk_33 trunk_34 10.3571
R42 trunk_34 trunk_35 10.3571
R43 trunk_35 trunk_36 10.3571
C1 drv_GCLK 0 4.085951e-16
C2 n1 0 1.258818e-15
C3 n2 0 1.276484e-15
C4 n3 0 1.276484e-15
C5 s1_CLK 0 3.682585e-16
C6 s2_CLK 0 3.907511e-16
C7 s3_CLK 0 3.907511e-16
C8 s4_GATE 0 5.040530e-16
C9 trunk_1 0 1.589436e-15
C10 trunk_2 0 1.039028e-15
C11 trunk_3 0 1.039028e-15
C12 trunk_4 0 1.039028e-15
C13 trunk_5 0 1.039028e-15
C14 trunk_6 0 1.039028e-15
C15 trunk_7 0 1.039028e-15
C16 trunk_8 0 1.039028e-15
C17 trunk_9 0 1.025950e-15
C18 trunk_10 0 1.044650e-15
C19 trunk_11 0 1.039028e-15
C20 trunk_12 0 1.039028e-15
C21 trunk_13 0 1.039028e-15
C22 trunk_14 0 1.039028e-15
C23 trunk_15 0 1.039028e-15
C24 trunk_16 0 1.039028e-15
C25 trunk_17 0 1.039028e-15
C26 trunk_18 0 1.040235e-15
C27 trunk_19 0 1.030365e-15
C28 trunk_20 0 1.039028e-15
C29 trunk_21 0 1.039028e-15
C30 trunk_22 0 1.039028e-15
C31 trunk_23 0 1.039028e-15
C32 trunk_24 0 1.039028e-15
C33 trunk_25 0 1.039028e-15
C34 trunk_26 0 1.039028e-15
C35 trunk_27 0 1.030885e-15
C36 trunk_28 0 1.039716e-15
C37 trunk_29 0 1.039028e-15
C38 trunk_30 0 1.039028e-15
C39 trunk_31 0 1.039028e-15
C40 trunk_32 0 1.039028e-15
C41 trunk_33 0 1.039028e-15
C42 trunk_34 0 1.039028e-15
C43 trunk_35 0 1.039028e-15
C44 trunk_36 0 1.619811e-15
.ends dlclkp2_fan4_400um__max
.subckt dlclkp2_fan4_400um__min drv_GCLK s1_CLK s2_CLK s3_CLK s4_GATE
R1 drv_GCLK trunk_1 12.9919
R2 n1 s1_CLK 5.80173
R3 n1 trunk_9 7.31016
R4 n1 trunk_10 7.58016
R5 n2 s2_CLK 6.05673
R6 n2 trunk_18 7.51641
R7 n2 trunk_19 7.37391
R8 n3 s3_CLK 6.05673
R9 n3 trunk_27 7.38141
R10 n3 trunk_28 7.50891
R11 s4_GATE trunk_36 13.3969
R12 trunk_1 trunk_2 7.5
R13 trunk_2 trunk_3 7.5
R14 trunk_3 trunk_4 7.5
R15 trunk_4 trunk_5 7.5
R16 trunk_5 trunk_6 7.5
R17 trunk_6 trunk_7 7.5
R18 trunk_7 trunk_8 7.5
R19 trunk_8 trunk_9 7.5
R20 trunk_10 trunk_11 7.5
R21 trunk_11 trunk_12 7.5
R22 trunk_12 trunk_13 7.5
R23 trunk_13 trunk_14 7.5
R24 trunk_14 trunk_15 7.5
R25 trunk_15 trunk_16 7.5
R26 trunk_16 trunk_17 7.5
R27 trunk_17 trunk_18 7.5
R28 trunk_19 trunk_20 7.5
R29 trunk_20 trunk_21 7.5
R30 trunk_21 trunk_22 7.5
R31 trunk_22 trunk_23 7.5
R32 trunk_23 trunk_24 7.5
R33 trunk_24 trunk_25 7.5
R34 trunk_25 trunk_26 7.5
R35 trunk_26 trunk_27 7.5
R36 trunk_28 trunk_29 7.5
R37 trunk_29 trunk_30 7.5
R38 trunk_30 trunk_31 7.5
R39 trunk_31 trunk_32 7.5
R40 trunk_32 trunk_33 7.5
R41 trunk_33 trunk_34 7.5
R42 trunk_34 trunk_35 7.5
R43 trunk_35 trunk_36 7.5
C1 drv_GCLK 0 4.912538e-16
C2 n1 0 8.637790e-16
C3 n2 0 8.758996e-16
C4 n3 0 8.758996e-16
C5 s1_CLK 0 2.516540e-16
C6 s2_CLK 0 2.739638e-16
C7 s3_CLK 0 2.739638e-16
C8 s4_GATE 0 5.123412e-16
C9 trunk_1 0 9.246811e-16
C10 trunk_2 0 7.129640e-16
C11 trunk_3 0 7.129640e-16
C12 trunk_4 0 7.129640e-16
C13 trunk_5 0 7.129640e-16
C14 trunk_6 0 7.129640e-16
C15 trunk_7 0 7.129640e-16
C16 trunk_8 0 7.129640e-16
C17 trunk_9 0 7.039908e-16
C18 trunk_10 0 7.168228e-16
C19 trunk_11 0 7.129640e-16
C20 trunk_12 0 7.129640e-16
C21 trunk_13 0 7.129640e-16
C22 trunk_14 0 7.129640e-16
C23 trunk_15 0 7.129640e-16
C24 trunk_16 0 7.129640e-16
C25 trunk_17 0 7.129640e-16
C26 trunk_18 0 7.137931e-16
C27 trunk_19 0 7.070204e-16
C28 trunk_20 0 7.129640e-16
C29 trunk_21 0 7.129640e-16
C30 trunk_22 0 7.129640e-16
C31 trunk_23 0 7.129640e-16
C32 trunk_24 0 7.129640e-16
C33 trunk_25 0 7.129640e-16
C34 trunk_26 0 7.129640e-16
C35 trunk_27 0 7.073772e-16
C36 trunk_28 0 7.134364e-16
C37 trunk_29 0 7.129640e-16
C38 trunk_30 0 7.129640e-16
C39 trunk_31 0 7.129640e-16
C40 trunk_32 0 7.129640e-16
C41 trunk_33 0 7.129640e-16
C42 trunk_34 0 7.129640e-16
C43 trunk_35 0 7.129640e-16
C44 trunk_36 0 9.432220e-16
.ends dlclkp2_fan4_400um__min
.end
