* dlclkp2_fan6_150um: sky130_fd_sc_hd__dlclkp_2 driving 6 sink(s) over 168.5 um of route
* trunk met2 149.960 um long, 0.140 um wide, labelled every 5 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK s5_CLK s6_CLK
* nom: the route adds 14.2112 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 7.261  a_109_363# 112.3  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 22.64  a_6191_1141# 41.14
*     a_6273_1141# 141.3  a_6273_1501# 15.8  a_6357_1141# 18.92  a_6495_1306# 12.86  a_6612_1501# 4.605  a_6707_1513# 7.884
*     a_6803_1513# 0.5812  a_6815_1135# 3.837  a_6925_1109# 7.09  a_6969_1501# 0.2859  a_7011_1413# 4.773  a_7272_1513# 8.005
*     a_7381_1513# 0.1148  a_7434_1135# 0.1525  a_7447_1439# 7.131  a_7626_1501# 0.2348  a_7925_1135# 3.027  a_11251_47# 46.78
*     a_11333_47# 18.92  a_11334_363# 146.3  a_11417_47# 15.6  a_11523_47# 13.6  a_11564_277# 7.293  a_11691_369# 1.585
*     a_11710_47# 0.1142  a_11738_271# 3.07  a_11783_369# 7.446  a_11867_369# 0.8289  a_11884_47# 0.1105  a_11930_21# 3.82
*     a_12163_413# 6.819  a_12256_413# 0.714  a_12260_47# 0.2114  a_12322_183# 4.901  a_12579_413# 6.749  a_12663_413# 0.7253
*     a_12708_47# 0.3645  a_12750_315# 9.647  a_13082_47# 3.294  a_16219_1141# 59.39  a_16301_1141# 114.7  a_16301_1501# 12.57
*     a_16385_1141# 13.13  a_16490_1391# 2.939  a_16491_1135# 8.865  a_16657_1135# 2.078  a_16657_1501# 0.4267  a_16752_1135# 8.102
*     a_16836_1135# 0.6495  a_16851_1513# 0.1614  a_16905_1109# 9.578  a_17212_1135# 3.916  a_21187_47# 47.42  a_21269_47# 17.51
*     a_21269_363# 137.5  a_21353_47# 20.36  a_21446_267# 6.39  a_21541_47# 5.156  a_21626_413# 8.523  a_21721_413# 1.032
*     a_21752_47# 0.3528  a_21794_159# 6.045  a_22051_413# 7.864  a_22135_413# 0.7987  a_22177_47# 0.2346  a_22219_315# 12.25
*     a_22544_297# 3.696  a_22650_369# 6.098  a_22829_47# 3.421  a_26247_1501# 46.78  a_26329_1501# 18.92  a_26330_1141# 146.3
*     a_26413_1501# 15.6  a_26519_1501# 13.6  a_26560_1301# 7.293  a_26687_1135# 1.585  a_26706_1501# 0.1142  a_26734_1295# 3.07
*     a_26779_1135# 7.446  a_26863_1135# 0.8289  a_26880_1501# 0.1105  a_26926_1109# 3.82  a_27159_1135# 6.819  a_27252_1135# 0.714
*     a_27256_1513# 0.2114  a_27318_1109# 4.901  a_27575_1135# 6.749  a_27659_1135# 0.7253  a_27704_1513# 0.3645  a_27746_1109# 9.647
*     a_28078_1135# 3.294  a_31215_47# 33.04  a_31297_47# 8.572  a_31297_363# 76.16  a_31381_47# 9.963  a_31519_260# 8.528
*     a_31636_47# 1.969  a_31731_47# 2.049  a_31839_413# 1.085  a_31949_289# 1.94  a_32035_21# 0.5833  a_32296_47# 0.8805
*     a_32458_413# 0.02628  a_32471_21# 0.3475  w_6126_1050# 44.29  w_11186_261# 30.14  w_16154_1050# 29.75  w_21122_261# 25.42
*     w_26182_1050# 30.14  w_31150_261# 29.63  w_n38_261# 26.55
* max: the route adds 17.3630 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 6.567  a_109_363# 180.1  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 32.31  a_6191_1141# 54.49
*     a_6273_1141# 184.5  a_6273_1501# 13.61  a_6357_1141# 17.95  a_6495_1306# 13.8  a_6612_1501# 4.698  a_6707_1513# 7.979
*     a_6803_1513# 0.6106  a_6815_1135# 4.182  a_6925_1109# 7.202  a_6969_1501# 0.3004  a_7011_1413# 4.569  a_7272_1513# 8.117
*     a_7381_1513# 0.1213  a_7434_1135# 0.1827  a_7447_1439# 7.247  a_7626_1501# 0.2473  a_7925_1135# 3.12  a_11251_47# 57.23
*     a_11333_47# 16.7  a_11334_363# 188  a_11417_47# 16.71  a_11523_47# 14.2  a_11564_277# 7.937  a_11691_369# 1.948
*     a_11710_47# 0.1195  a_11738_271# 3.2  a_11783_369# 7.616  a_11867_369# 0.9862  a_11884_47# 0.1163  a_11930_21# 3.726
*     a_12163_413# 6.998  a_12256_413# 0.8596  a_12260_47# 0.2214  a_12322_183# 5.042  a_12579_413# 6.879  a_12663_413# 0.893
*     a_12708_47# 0.3828  a_12750_315# 10.15  a_13082_47# 3.316  a_16219_1141# 72.96  a_16301_1141# 163.2  a_16301_1501# 10.89
*     a_16385_1141# 13.05  a_16490_1391# 3.38  a_16491_1135# 9.572  a_16657_1135# 2.545  a_16657_1501# 0.4482  a_16752_1135# 8.36
*     a_16836_1135# 0.7775  a_16851_1513# 0.1688  a_16905_1109# 9.859  a_17212_1135# 3.972  a_21187_47# 58.4  a_21269_47# 15.53
*     a_21269_363# 181.1  a_21353_47# 20.23  a_21446_267# 6.985  a_21541_47# 5.317  a_21626_413# 8.749  a_21721_413# 1.246
*     a_21752_47# 0.3703  a_21794_159# 6.154  a_22051_413# 7.905  a_22135_413# 0.9659  a_22177_47# 0.2458  a_22219_315# 12.49
*     a_22544_297# 3.654  a_22650_369# 6.145  a_22829_47# 3.416  a_26247_1501# 57.23  a_26329_1501# 16.7  a_26330_1141# 188
*     a_26413_1501# 16.71  a_26519_1501# 14.2  a_26560_1301# 7.937  a_26687_1135# 1.948  a_26706_1501# 0.1195  a_26734_1295# 3.2
*     a_26779_1135# 7.616  a_26863_1135# 0.9862  a_26880_1501# 0.1163  a_26926_1109# 3.726  a_27159_1135# 6.998  a_27252_1135# 0.8596
*     a_27256_1513# 0.2214  a_27318_1109# 5.042  a_27575_1135# 6.879  a_27659_1135# 0.893  a_27704_1513# 0.3828  a_27746_1109# 10.15
*     a_28078_1135# 3.316  a_31215_47# 46.59  a_31297_47# 7.79  a_31297_363# 132  a_31381_47# 9.718  a_31519_260# 9.347
*     a_31636_47# 1.979  a_31731_47# 1.919  a_31839_413# 1.07  a_31949_289# 1.75  a_32035_21# 0.5323  a_32296_47# 0.7643
*     a_32458_413# 0.02536  a_32471_21# 0.3056  w_6126_1050# 58.64  w_11186_261# 40.18  w_16154_1050# 41.04  w_21122_261# 34.47
*     w_26182_1050# 40.18  w_31150_261# 40.02  w_n38_261# 36.36
* min: the route adds 12.3141 fF; 32 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 6.472  a_109_363# 83.73  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 16.75  a_6191_1141# 32.13
*     a_6273_1141# 126.3  a_6273_1501# 16.14  a_6357_1141# 18.74  a_6495_1306# 11.32  a_6612_1501# 4.28  a_6707_1513# 7.366
*     a_6803_1513# 0.5326  a_6815_1135# 3.417  a_6925_1109# 6.668  a_6969_1501# 0.262  a_7011_1413# 4.779  a_7272_1513# 7.478
*     a_7381_1513# 0.1046  a_7434_1135# 0.1271  a_7447_1439# 6.681  a_7626_1501# 0.2147  a_7925_1135# 2.812  a_11251_47# 38.38
*     a_11333_47# 19.35  a_11334_363# 132  a_11417_47# 14.17  a_11523_47# 12.3  a_11564_277# 6.415  a_11691_369# 1.28
*     a_11710_47# 0.105  a_11738_271# 2.765  a_11783_369# 6.959  a_11867_369# 0.6894  a_11884_47# 0.101  a_11930_21# 3.703
*     a_12163_413# 6.344  a_12256_413# 0.5939  a_12260_47# 0.1944  a_12322_183# 4.551  a_12579_413# 6.314  a_12663_413# 0.5932
*     a_12708_47# 0.3343  a_12750_315# 8.692  a_13082_47# 3.095  a_16219_1141# 53.76  a_16301_1141# 97.25  a_16301_1501# 12.49
*     a_16385_1141# 12.56  a_16490_1391# 2.461  a_16491_1135# 7.78  a_16657_1135# 1.683  a_16657_1501# 0.3911  a_16752_1135# 7.456
*     a_16836_1135# 0.5379  a_16851_1513# 0.1486  a_16905_1109# 8.813  a_17212_1135# 3.686  a_21187_47# 38.52  a_21269_47# 17.76
*     a_21269_363# 122.2  a_21353_47# 19.39  a_21446_267# 5.566  a_21541_47# 4.719  a_21626_413# 7.9  a_21721_413# 0.8472
*     a_21752_47# 0.3237  a_21794_159# 5.659  a_22051_413# 7.454  a_22135_413# 0.6623  a_22177_47# 0.2156  a_22219_315# 11.39
*     a_22544_297# 3.543  a_22650_369# 5.736  a_22829_47# 3.224  a_26247_1501# 38.38  a_26329_1501# 19.35  a_26330_1141# 132
*     a_26413_1501# 14.17  a_26519_1501# 12.3  a_26560_1301# 6.415  a_26687_1135# 1.28  a_26706_1501# 0.105  a_26734_1295# 2.765
*     a_26779_1135# 6.959  a_26863_1135# 0.6894  a_26880_1501# 0.101  a_26926_1109# 3.703  a_27159_1135# 6.344  a_27252_1135# 0.5939
*     a_27256_1513# 0.1944  a_27318_1109# 4.551  a_27575_1135# 6.314  a_27659_1135# 0.5932  a_27704_1513# 0.3343  a_27746_1109# 8.692
*     a_28078_1135# 3.095  a_31215_47# 24.18  a_31297_47# 7.735  a_31297_363# 55.79  a_31381_47# 9.521  a_31519_260# 7.352
*     a_31636_47# 1.841  a_31731_47# 2.056  a_31839_413# 1.058  a_31949_289# 2.017  a_32035_21# 0.5902  a_32296_47# 0.9627
*     a_32458_413# 0.02627  a_32471_21# 0.377  w_6126_1050# 34.98  w_11186_261# 23.61  w_16154_1050# 22.86  w_21122_261# 19.72
*     w_26182_1050# 23.61  w_31150_261# 23.32  w_n38_261# 20.58
.subckt dlclkp2_fan6_150um__nom drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK s5_CLK s6_CLK
R1 drv_GCLK trunk_1 10.8091
R2 n1 s1_CLK 6.64835
R3 n1 trunk_4 4.32143
R4 n1 trunk_5 4.60714
R5 n2 s2_CLK 6.95192
R6 n2 trunk_8 4.58482
R7 n2 trunk_9 4.34375
R8 n3 s3_GATE 6.64835
R9 n3 trunk_12 4.44643
R10 n3 trunk_13 4.48214
R11 n4 s4_CLK 6.95192
R12 n4 trunk_16 4.29911
R13 n4 trunk_17 4.62946
R14 n5 s5_CLK 6.95192
R15 n5 trunk_20 4.56696
R16 n5 trunk_21 4.36161
R17 s6_CLK trunk_24 11.0769
R18 trunk_1 trunk_2 4.46429
R19 trunk_2 trunk_3 4.46429
R20 trunk_3 trunk_4 4.46429
R21 trunk_5 trunk_6 4.46429
R22 trunk_6 trunk_7 4.46429
R23 trunk_7 trunk_8 4.46429
R24 trunk_9 trunk_10 4.46429
R25 trunk_10 trunk_11 4.46429
R26 trunk_11 trunk_12 4.46429
R27 trunk_13 trunk_14 4.46429
R28 trunk_14 trunk_15 4.46429
R29 trunk_15 trunk_16 4.46429
R30 trunk_17 trunk_18 4.46429
R31 trunk_18 trunk_19 4.46429
R32 trunk_19 trunk_20 4.46429
R33 trunk_21 trunk_22 4.46429
R34 trunk_22 trunk_23 4.46429
R35 trunk_23 trunk_24 4.46429
C1 drv_GCLK 0 2.514625e-16
C2 n1 0 5.720852e-16
C3 n2 0 5.899115e-16
C4 n3 0 5.720852e-16
C5 n4 0 5.899115e-16
C6 n5 0 5.899115e-16
C7 s1_CLK 0 1.874949e-16
C8 s2_CLK 0 2.008742e-16
C9 s3_GATE 0 1.495747e-16
C10 s4_CLK 0 2.008742e-16
C11 s5_CLK 0 2.008742e-16
C12 s6_CLK 0 3.401055e-16
C13 trunk_1 0 6.027614e-16
C14 trunk_2 0 3.885094e-16
C15 trunk_3 0 3.885094e-16
C16 trunk_4 0 3.822936e-16
C17 trunk_5 0 3.947253e-16
C18 trunk_6 0 3.885094e-16
C19 trunk_7 0 3.885094e-16
C20 trunk_8 0 3.937547e-16
C21 trunk_9 0 3.832679e-16
C22 trunk_10 0 3.885094e-16
C23 trunk_11 0 3.885094e-16
C24 trunk_12 0 3.877329e-16
C25 trunk_13 0 3.892897e-16
C26 trunk_14 0 3.885094e-16
C27 trunk_15 0 3.885094e-16
C28 trunk_16 0 3.813229e-16
C29 trunk_17 0 3.956997e-16
C30 trunk_18 0 3.885094e-16
C31 trunk_19 0 3.885094e-16
C32 trunk_20 0 3.929782e-16
C33 trunk_21 0 3.840445e-16
C34 trunk_22 0 3.885094e-16
C35 trunk_23 0 3.885094e-16
C36 trunk_24 0 6.160630e-16
.ends dlclkp2_fan6_150um__nom
.subckt dlclkp2_fan6_150um__max drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK s5_CLK s6_CLK
R1 drv_GCLK trunk_1 22.3185
R2 n1 s1_CLK 17.4921
R3 n1 trunk_4 5.01286
R4 n1 trunk_5 5.34429
R5 n2 s2_CLK 17.8442
R6 n2 trunk_8 5.31839
R7 n2 trunk_9 5.03875
R8 n3 s3_GATE 17.4921
R9 n3 trunk_12 5.15786
R10 n3 trunk_13 5.19929
R11 n4 s4_CLK 17.8442
R12 n4 trunk_16 4.98696
R13 n4 trunk_17 5.37018
R14 n5 s5_CLK 17.8442
R15 n5 trunk_20 5.29768
R16 n5 trunk_21 5.05946
R17 s6_CLK trunk_24 22.6292
R18 trunk_1 trunk_2 5.17857
R19 trunk_2 trunk_3 5.17857
R20 trunk_3 trunk_4 5.17857
R21 trunk_5 trunk_6 5.17857
R22 trunk_6 trunk_7 5.17857
R23 trunk_7 trunk_8 5.17857
R24 trunk_9 trunk_10 5.17857
R25 trunk_10 trunk_11 5.17857
R26 trunk_11 trunk_12 5.17857
R27 trunk_13 trunk_14 5.17857
R28 trunk_14 trunk_15 5.17857
R29 trunk_15 trunk_16 5.17857
R30 trunk_17 trunk_18 5.17857
R31 trunk_18 trunk_19 5.17857
R32 trunk_19 trunk_20 5.17857
R33 trunk_21 trunk_22 5.17857
R34 trunk_22 trunk_23 5.17857
R35 trunk_23 trunk_24 5.17857
C1 drv_GCLK 0 1.928920e-16
C2 n1 0 7.296623e-16
C3 n2 0 7.566669e-16
C4 n3 0 7.296623e-16
C5 n4 0 7.566669e-16
C6 n5 0 7.566669e-16
C7 s1_CLK 0 1.976793e-16
C8 s2_CLK 0 2.074336e-16
C9 s3_GATE 0 1.523126e-16
C10 s4_CLK 0 2.074336e-16
C11 s5_CLK 0 2.074336e-16
C12 s6_CLK 0 3.104186e-16
C13 trunk_1 0 8.373633e-16
C14 trunk_2 0 4.755964e-16
C15 trunk_3 0 4.755964e-16
C16 trunk_4 0 4.679853e-16
C17 trunk_5 0 4.832037e-16
C18 trunk_6 0 4.755964e-16
C19 trunk_7 0 4.755964e-16
C20 trunk_8 0 4.820161e-16
C21 trunk_9 0 4.691767e-16
C22 trunk_10 0 4.755964e-16
C23 trunk_11 0 4.755964e-16
C24 trunk_12 0 4.746441e-16
C25 trunk_13 0 4.765449e-16
C26 trunk_14 0 4.755964e-16
C27 trunk_15 0 4.755964e-16
C28 trunk_16 0 4.667977e-16
C29 trunk_17 0 4.843950e-16
C30 trunk_18 0 4.755964e-16
C31 trunk_19 0 4.755964e-16
C32 trunk_20 0 4.810638e-16
C33 trunk_21 0 4.701252e-16
C34 trunk_22 0 4.755964e-16
C35 trunk_23 0 4.755964e-16
C36 trunk_24 0 8.575748e-16
.ends dlclkp2_fan6_150um__max
.subckt dlclkp2_fan6_150um__min drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK s5_CLK s6_CLK
R1 drv_GCLK trunk_1 7.29962
R2 n1 s1_CLK 3.80462
R3 n1 trunk_4 3.63
R4 n1 trunk_5 3.87
R5 n2 s2_CLK 4.05962
R6 n2 trunk_8 3.85125
R7 n2 trunk_9 3.64875
R8 n3 s3_GATE 3.80462
R9 n3 trunk_12 3.735
R10 n3 trunk_13 3.765
R11 n4 s4_CLK 4.05962
R12 n4 trunk_16 3.61125
R13 n4 trunk_17 3.88875
R14 n5 s5_CLK 4.05962
R15 n5 trunk_20 3.83625
R16 n5 trunk_21 3.66375
R17 s6_CLK trunk_24 7.52462
R18 trunk_1 trunk_2 3.75
R19 trunk_2 trunk_3 3.75
R20 trunk_3 trunk_4 3.75
R21 trunk_5 trunk_6 3.75
R22 trunk_6 trunk_7 3.75
R23 trunk_7 trunk_8 3.75
R24 trunk_9 trunk_10 3.75
R25 trunk_10 trunk_11 3.75
R26 trunk_11 trunk_12 3.75
R27 trunk_13 trunk_14 3.75
R28 trunk_14 trunk_15 3.75
R29 trunk_15 trunk_16 3.75
R30 trunk_17 trunk_18 3.75
R31 trunk_18 trunk_19 3.75
R32 trunk_19 trunk_20 3.75
R33 trunk_21 trunk_22 3.75
R34 trunk_22 trunk_23 3.75
R35 trunk_23 trunk_24 3.75
C1 drv_GCLK 0 2.878362e-16
C2 n1 0 4.771189e-16
C3 n2 0 4.903547e-16
C4 n3 0 4.771189e-16
C5 n4 0 4.903547e-16
C6 n5 0 4.903547e-16
C7 s1_CLK 0 1.766441e-16
C8 s2_CLK 0 1.958364e-16
C9 s3_GATE 0 1.438971e-16
C10 s4_CLK 0 1.958364e-16
C11 s5_CLK 0 1.958364e-16
C12 s6_CLK 0 3.311766e-16
C13 trunk_1 0 4.818786e-16
C14 trunk_2 0 3.357895e-16
C15 trunk_3 0 3.357895e-16
C16 trunk_4 0 3.304168e-16
C17 trunk_5 0 3.411621e-16
C18 trunk_6 0 3.357895e-16
C19 trunk_7 0 3.357895e-16
C20 trunk_8 0 3.403224e-16
C21 trunk_9 0 3.312561e-16
C22 trunk_10 0 3.357895e-16
C23 trunk_11 0 3.357895e-16
C24 trunk_12 0 3.351178e-16
C25 trunk_13 0 3.364607e-16
C26 trunk_14 0 3.357895e-16
C27 trunk_15 0 3.357895e-16
C28 trunk_16 0 3.295770e-16
C29 trunk_17 0 3.420015e-16
C30 trunk_18 0 3.357895e-16
C31 trunk_19 0 3.357895e-16
C32 trunk_20 0 3.396507e-16
C33 trunk_21 0 3.319278e-16
C34 trunk_22 0 3.357895e-16
C35 trunk_23 0 3.357895e-16
C36 trunk_24 0 4.924924e-16
.ends dlclkp2_fan6_150um__min
.end
