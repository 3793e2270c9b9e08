* dlclkp2_loop_fan4_300um: sky130_fd_sc_hd__dlclkp_2 driving 4 sink(s) over 534.5 um of route
* trunk met1 299.920 um long, 0.140 um wide, labelled every 10 um
* loop: a met1 wire 0.6 um below the trunk, strapped to it 40 and 260 um from the driver's tap
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
* nom: the route adds 31.3401 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_16219_1501# 37.97
*     a_16301_1501# 10.61  a_16302_1141# 428.7  a_16385_1501# 7.803  a_16491_1501# 8.039  a_16532_1301# 4.244  a_16659_1135# 0.7188
*     a_16706_1295# 1.665  a_16751_1135# 1.901  a_16835_1135# 0.3127  a_16898_1109# 1.859  a_17131_1135# 1.503  a_17224_1135# 0.1578
*     a_17290_1109# 0.8549  a_17547_1135# 0.958  a_17631_1135# 0.09683  a_17718_1109# 0.9112  a_31215_47# 39.58  a_31297_47# 10.61
*     a_31297_363# 648.1  a_31381_47# 13.05  a_31474_267# 4.766  a_31569_47# 2.67  a_31654_413# 3.601  a_31749_413# 0.4166
*     a_31822_159# 1.859  a_32079_413# 2.253  a_32163_413# 0.1861  a_32247_315# 3.372  a_32572_297# 0.372  a_32678_369# 0.9764
*     a_46211_1141# 54.16  a_46293_1141# 269.6  a_46293_1501# 8.502  a_46377_1141# 7.885  a_46482_1391# 1.366  a_46483_1135# 4.901
*     a_46649_1135# 0.9569  a_46744_1135# 2.08  a_46828_1135# 0.2409  a_46897_1109# 2.669  a_47204_1135# 0.6294  a_61207_47# 33.26
*     a_61289_47# 8.523  a_61289_363# 89.09  a_61373_47# 9.963  a_61511_260# 8.528  a_61628_47# 1.969  a_61723_47# 2.049
*     a_61831_413# 1.085  a_61941_289# 1.94  a_62027_21# 0.5833  a_62288_47# 0.8805  a_62450_413# 0.02628  a_62463_21# 0.3475
*     w_16154_1050# 18.05  w_31150_261# 17.93  w_46146_1050# 23.49  w_61142_261# 29.41  w_n38_261# 26.03
* max: the route adds 39.7432 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_16219_1501# 49.03
*     a_16301_1501# 10.03  a_16302_1141# 458.8  a_16385_1501# 9.159  a_16491_1501# 8.508  a_16532_1301# 4.692  a_16659_1135# 0.8528
*     a_16706_1295# 1.683  a_16751_1135# 1.825  a_16835_1135# 0.3406  a_16898_1109# 1.698  a_17131_1135# 1.354  a_17224_1135# 0.1561
*     a_17290_1109# 0.7689  a_17547_1135# 0.8373  a_17631_1135# 0.09225  a_17718_1109# 0.833  a_31215_47# 51.03  a_31297_47# 10.03
*     a_31297_363# 708.5  a_31381_47# 13.24  a_31474_267# 5.288  a_31569_47# 2.776  a_31654_413# 3.535  a_31749_413# 0.468
*     a_31822_159# 1.8  a_32079_413# 2.05  a_32163_413# 0.1855  a_32247_315# 3.161  a_32572_297# 0.3247  a_32678_369# 0.9054
*     a_46211_1141# 67.66  a_46293_1141# 311.9  a_46293_1501# 7.709  a_46377_1141# 8.084  a_46482_1391# 1.666  a_46483_1135# 5.495
*     a_46649_1135# 1.137  a_46744_1135# 2  a_46828_1135# 0.2622  a_46897_1109# 2.519  a_47204_1135# 0.5798  a_61207_47# 46.86
*     a_61289_47# 7.757  a_61289_363# 144.2  a_61373_47# 9.718  a_61511_260# 9.347  a_61628_47# 1.979  a_61723_47# 1.919
*     a_61831_413# 1.07  a_61941_289# 1.75  a_62027_21# 0.5323  a_62288_47# 0.7643  a_62450_413# 0.02536  a_62463_21# 0.3056
*     w_16154_1050# 24.51  w_31150_261# 25.29  w_46146_1050# 32.63  w_61142_261# 39.48  w_n38_261# 35.46
* min: the route adds 26.0166 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_16219_1501# 29.38
*     a_16301_1501# 9.669  a_16302_1141# 369.9  a_16385_1501# 6.464  a_16491_1501# 7.166  a_16532_1301# 3.666  a_16659_1135# 0.5953
*     a_16706_1295# 1.533  a_16751_1135# 1.891  a_16835_1135# 0.2774  a_16898_1109# 1.898  a_17131_1135# 1.573  a_17224_1135# 0.1535
*     a_17290_1109# 0.8928  a_17547_1135# 1.033  a_17631_1135# 0.09817  a_17718_1109# 0.9202  a_31215_47# 30.64  a_31297_47# 9.665
*     a_31297_363# 604.7  a_31381_47# 12.1  a_31474_267# 4.09  a_31569_47# 2.409  a_31654_413# 3.472  a_31749_413# 0.3601
*     a_31822_159# 1.817  a_32079_413# 2.343  a_32163_413# 0.1795  a_32247_315# 3.409  a_32572_297# 0.4088  a_32678_369# 1.012
*     a_46211_1141# 48.81  a_46293_1141# 228  a_46293_1501# 7.672  a_46377_1141# 7.3  a_46482_1391# 1.092  a_46483_1135# 4.132
*     a_46649_1135# 0.7913  a_46744_1135# 2.037  a_46828_1135# 0.2138  a_46897_1109# 2.638  a_47204_1135# 0.6558  a_61207_47# 24.37
*     a_61289_47# 7.669  a_61289_363# 67.22  a_61373_47# 9.521  a_61511_260# 7.352  a_61628_47# 1.841  a_61723_47# 2.056
*     a_61831_413# 1.058  a_61941_289# 2.017  a_62027_21# 0.5902  a_62288_47# 0.9627  a_62450_413# 0.02627  a_62463_21# 0.377
*     w_16154_1050# 14.05  w_31150_261# 13.56  w_46146_1050# 17.99  w_61142_261# 23.21  w_n38_261# 20.23
.subckt dlclkp2_loop_fan4_300um__nom drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 19.7046
R2 n1 n5 197.25
R3 n1 trunk_3 8.92857
R4 n1 trunk_4 8.92857
R5 n2 s1_CLK 11.4485
R6 n2 trunk_6 4.37667
R7 n2 trunk_7 4.42132
R8 n3 s2_CLK 11.4485
R9 n3 trunk_13 8.8231
R10 n3 trunk_14 8.90346
R11 n4 s3_GATE 11.1449
R12 n4 trunk_20 4.34542
R13 n4 trunk_21 4.45257
R14 n5 trunk_23 8.92857
R15 n5 trunk_24 8.92857
R16 s4_CLK trunk_26 19.9368
R17 trunk_1 trunk_2 8.92857
R18 trunk_2 trunk_3 8.92857
R19 trunk_4 trunk_5 8.92857
R20 trunk_5 trunk_6 8.92857
R21 trunk_7 trunk_8 8.92857
R22 trunk_8 trunk_9 8.92857
R23 trunk_9 trunk_10 8.92857
R24 trunk_10 trunk_11 8.92857
R25 trunk_11 trunk_12 8.92857
R26 trunk_12 trunk_13 8.92857
R27 trunk_14 trunk_15 8.92857
R28 trunk_15 trunk_16 8.92857
R29 trunk_16 trunk_17 8.92857
R30 trunk_17 trunk_18 8.92857
R31 trunk_18 trunk_19 8.92857
R32 trunk_19 trunk_20 8.92857
R33 trunk_21 trunk_22 8.92857
R34 trunk_22 trunk_23 8.92857
R35 trunk_24 trunk_25 8.92857
R36 trunk_25 trunk_26 8.92857
C1 drv_GCLK 0 3.175306e-16
C2 n1 0 6.889674e-15
C3 n2 0 4.163600e-16
C4 n3 0 7.022470e-16
C5 n4 0 4.066424e-16
C6 n5 0 6.889674e-15
C7 s1_CLK 0 2.173355e-16
C8 s2_CLK 0 2.173355e-16
C9 s3_GATE 0 1.762012e-16
C10 s4_CLK 0 3.848209e-16
C11 trunk_1 0 7.909538e-16
C12 trunk_2 0 5.716147e-16
C13 trunk_3 0 5.716147e-16
C14 trunk_4 0 5.716147e-16
C15 trunk_5 0 5.716147e-16
C16 trunk_6 0 4.259860e-16
C17 trunk_7 0 4.274151e-16
C18 trunk_8 0 5.716147e-16
C19 trunk_9 0 5.716147e-16
C20 trunk_10 0 5.716147e-16
C21 trunk_11 0 5.716147e-16
C22 trunk_12 0 5.716147e-16
C23 trunk_13 0 5.682787e-16
C24 trunk_14 0 5.708501e-16
C25 trunk_15 0 5.716147e-16
C26 trunk_16 0 5.716147e-16
C27 trunk_17 0 5.716147e-16
C28 trunk_18 0 5.716147e-16
C29 trunk_19 0 5.716147e-16
C30 trunk_20 0 4.249868e-16
C31 trunk_21 0 4.284143e-16
C32 trunk_22 0 5.716147e-16
C33 trunk_23 0 5.716147e-16
C34 trunk_24 0 5.716147e-16
C35 trunk_25 0 5.716147e-16
C36 trunk_26 0 7.963705e-16
.ends dlclkp2_loop_fan4_300um__nom
.subckt dlclkp2_loop_fan4_300um__max drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 42.4174
R2 n1 n5 228.81
R3 n1 trunk_3 10.3571
R4 n1 trunk_4 10.3571
R5 n2 s1_CLK 32.8402
R6 n2 trunk_6 5.07694
R7 n2 trunk_7 5.12873
R8 n3 s2_CLK 32.8402
R9 n3 trunk_13 10.2348
R10 n3 trunk_14 10.328
R11 n4 s3_GATE 32.4881
R12 n4 trunk_20 5.04069
R13 n4 trunk_21 5.16498
R14 n5 trunk_23 10.3571
R15 n5 trunk_24 10.3571
R16 s4_CLK trunk_26 42.6867
R17 trunk_1 trunk_2 10.3571
R18 trunk_2 trunk_3 10.3571
R19 trunk_4 trunk_5 10.3571
R20 trunk_5 trunk_6 10.3571
R21 trunk_7 trunk_8 10.3571
R22 trunk_8 trunk_9 10.3571
R23 trunk_9 trunk_10 10.3571
R24 trunk_10 trunk_11 10.3571
R25 trunk_11 trunk_12 10.3571
R26 trunk_12 trunk_13 10.3571
R27 trunk_14 trunk_15 10.3571
R28 trunk_15 trunk_16 10.3571
R29 trunk_16 trunk_17 10.3571
R30 trunk_17 trunk_18 10.3571
R31 trunk_18 trunk_19 10.3571
R32 trunk_19 trunk_20 10.3571
R33 trunk_21 trunk_22 10.3571
R34 trunk_22 trunk_23 10.3571
R35 trunk_24 trunk_25 10.3571
R36 trunk_25 trunk_26 10.3571
C1 drv_GCLK 0 2.852057e-16
C2 n1 0 8.741528e-15
C3 n2 0 5.282716e-16
C4 n3 0 8.910023e-16
C5 n4 0 5.159421e-16
C6 n5 0 8.741528e-15
C7 s1_CLK 0 2.727505e-16
C8 s2_CLK 0 2.727505e-16
C9 s3_GATE 0 2.224588e-16
C10 s4_CLK 0 3.812791e-16
C11 trunk_1 0 1.109450e-15
C12 trunk_2 0 7.252576e-16
C13 trunk_3 0 7.252576e-16
C14 trunk_4 0 7.252576e-16
C15 trunk_5 0 7.252576e-16
C16 trunk_6 0 5.404856e-16
C17 trunk_7 0 5.422984e-16
C18 trunk_8 0 7.252576e-16
C19 trunk_9 0 7.252576e-16
C20 trunk_10 0 7.252576e-16
C21 trunk_11 0 7.252576e-16
C22 trunk_12 0 7.252576e-16
C23 trunk_13 0 7.210239e-16
C24 trunk_14 0 7.242871e-16
C25 trunk_15 0 7.252576e-16
C26 trunk_16 0 7.252576e-16
C27 trunk_17 0 7.252576e-16
C28 trunk_18 0 7.252576e-16
C29 trunk_19 0 7.252576e-16
C30 trunk_20 0 5.392178e-16
C31 trunk_21 0 5.435662e-16
C32 trunk_22 0 7.252576e-16
C33 trunk_23 0 7.252576e-16
C34 trunk_24 0 7.252576e-16
C35 trunk_25 0 7.252576e-16
C36 trunk_26 0 1.115496e-15
.ends dlclkp2_loop_fan4_300um__max
.subckt dlclkp2_loop_fan4_300um__min drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 12.9919
R2 n1 n5 165.69
R3 n1 trunk_3 7.5
R4 n1 trunk_4 7.5
R5 n2 s1_CLK 6.05673
R6 n2 trunk_6 3.67641
R7 n2 trunk_7 3.71391
R8 n3 s2_CLK 6.05673
R9 n3 trunk_13 7.41141
R10 n3 trunk_14 7.47891
R11 n4 s3_GATE 5.80173
R12 n4 trunk_20 3.65016
R13 n4 trunk_21 3.74016
R14 n5 trunk_23 7.5
R15 n5 trunk_24 7.5
R16 s4_CLK trunk_26 13.1869
R17 trunk_1 trunk_2 7.5
R18 trunk_2 trunk_3 7.5
R19 trunk_4 trunk_5 7.5
R20 trunk_5 trunk_6 7.5
R21 trunk_7 trunk_8 7.5
R22 trunk_8 trunk_9 7.5
R23 trunk_9 trunk_10 7.5
R24 trunk_10 trunk_11 7.5
R25 trunk_11 trunk_12 7.5
R26 trunk_12 trunk_13 7.5
R27 trunk_14 trunk_15 7.5
R28 trunk_15 trunk_16 7.5
R29 trunk_16 trunk_17 7.5
R30 trunk_17 trunk_18 7.5
R31 trunk_18 trunk_19 7.5
R32 trunk_19 trunk_20 7.5
R33 trunk_21 trunk_22 7.5
R34 trunk_22 trunk_23 7.5
R35 trunk_24 trunk_25 7.5
R36 trunk_25 trunk_26 7.5
C1 drv_GCLK 0 3.266796e-16
C2 n1 0 5.714509e-15
C3 n2 0 3.453416e-16
C4 n3 0 5.824651e-16
C5 n4 0 3.372814e-16
C6 n5 0 5.714509e-15
C7 s1_CLK 0 1.821841e-16
C8 s2_CLK 0 1.821841e-16
C9 s3_GATE 0 1.442300e-16
C10 s4_CLK 0 3.577124e-16
C11 trunk_1 0 6.149048e-16
C12 trunk_2 0 4.741154e-16
C13 trunk_3 0 4.741154e-16
C14 trunk_4 0 4.741154e-16
C15 trunk_5 0 4.741154e-16
C16 trunk_6 0 3.533259e-16
C17 trunk_7 0 3.545109e-16
C18 trunk_8 0 4.741154e-16
C19 trunk_9 0 4.741154e-16
C20 trunk_10 0 4.741154e-16
C21 trunk_11 0 4.741154e-16
C22 trunk_12 0 4.741154e-16
C23 trunk_13 0 4.713476e-16
C24 trunk_14 0 4.734811e-16
C25 trunk_15 0 4.741154e-16
C26 trunk_16 0 4.741154e-16
C27 trunk_17 0 4.741154e-16
C28 trunk_18 0 4.741154e-16
C29 trunk_19 0 4.741154e-16
C30 trunk_20 0 3.524969e-16
C31 trunk_21 0 3.553398e-16
C32 trunk_22 0 4.741154e-16
C33 trunk_23 0 4.741154e-16
C34 trunk_24 0 4.741154e-16
C35 trunk_25 0 4.741154e-16
C36 trunk_26 0 6.200674e-16
.ends dlclkp2_loop_fan4_300um__min
.end
