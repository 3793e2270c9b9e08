* dlclkp2_fan4_60um: sky130_fd_sc_hd__dlclkp_2 driving 4 sink(s) over 69.2 um of route
* trunk met2 56.115 um long, 0.140 um wide, labelled every 2 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
* nom: the route adds 6.1621 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 7.261  a_109_363# 112.3  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 22.64  a_3983_1141# 41.14
*     a_4065_1141# 141.3  a_4065_1501# 15.8  a_4149_1141# 18.92  a_4287_1306# 12.86  a_4404_1501# 4.605  a_4499_1513# 7.884
*     a_4595_1513# 0.5812  a_4607_1135# 3.837  a_4717_1109# 7.09  a_4761_1501# 0.2859  a_4803_1413# 4.773  a_5064_1513# 8.005
*     a_5173_1513# 0.1148  a_5226_1135# 0.1525  a_5239_1439# 7.131  a_5418_1501# 0.2348  a_5717_1135# 3.027  a_6835_47# 46.78
*     a_6917_47# 18.92  a_6918_363# 146.3  a_7001_47# 15.6  a_7107_47# 13.6  a_7148_277# 7.293  a_7275_369# 1.585
*     a_7294_47# 0.1142  a_7322_271# 3.07  a_7367_369# 7.446  a_7451_369# 0.8289  a_7468_47# 0.1105  a_7514_21# 3.82
*     a_7747_413# 6.819  a_7840_413# 0.714  a_7844_47# 0.2114  a_7906_183# 4.901  a_8163_413# 6.749  a_8247_413# 0.7253
*     a_8292_47# 0.3645  a_8334_315# 9.647  a_8666_47# 3.294  a_9595_1141# 59.39  a_9677_1141# 114.7  a_9677_1501# 12.57
*     a_9761_1141# 13.13  a_9866_1391# 2.939  a_9867_1135# 8.865  a_10033_1135# 2.078  a_10033_1501# 0.4267  a_10128_1135# 8.102
*     a_10212_1135# 0.6495  a_10227_1513# 0.1614  a_10281_1109# 9.578  a_10588_1135# 3.916  a_12447_47# 38.27  a_12529_47# 10.66
*     a_12529_363# 75.55  a_12613_47# 12.33  a_12706_267# 4.373  a_12801_47# 2.67  a_12886_413# 3.21  a_12981_413# 0.4166
*     a_13054_159# 1.577  a_13311_413# 1.792  a_13395_413# 0.1861  a_13479_315# 2.188  a_13804_297# 0.372  a_13910_369# 0.698
*     w_3918_1050# 44.29  w_6770_261# 30.14  w_9530_1050# 29.75  w_12382_261# 14.67  w_n38_261# 26.55
* max: the route adds 7.5577 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 6.567  a_109_363# 180.1  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 32.31  a_3983_1141# 54.49
*     a_4065_1141# 184.5  a_4065_1501# 13.61  a_4149_1141# 17.95  a_4287_1306# 13.8  a_4404_1501# 4.698  a_4499_1513# 7.979
*     a_4595_1513# 0.6106  a_4607_1135# 4.182  a_4717_1109# 7.202  a_4761_1501# 0.3004  a_4803_1413# 4.569  a_5064_1513# 8.117
*     a_5173_1513# 0.1213  a_5226_1135# 0.1827  a_5239_1439# 7.247  a_5418_1501# 0.2473  a_5717_1135# 3.12  a_6835_47# 57.23
*     a_6917_47# 16.7  a_6918_363# 188  a_7001_47# 16.71  a_7107_47# 14.2  a_7148_277# 7.937  a_7275_369# 1.948
*     a_7294_47# 0.1195  a_7322_271# 3.2  a_7367_369# 7.616  a_7451_369# 0.9862  a_7468_47# 0.1163  a_7514_21# 3.726
*     a_7747_413# 6.998  a_7840_413# 0.8596  a_7844_47# 0.2214  a_7906_183# 5.042  a_8163_413# 6.879  a_8247_413# 0.893
*     a_8292_47# 0.3828  a_8334_315# 10.15  a_8666_47# 3.316  a_9595_1141# 72.96  a_9677_1141# 163.2  a_9677_1501# 10.89
*     a_9761_1141# 13.05  a_9866_1391# 3.38  a_9867_1135# 9.572  a_10033_1135# 2.545  a_10033_1501# 0.4482  a_10128_1135# 8.36
*     a_10212_1135# 0.7775  a_10227_1513# 0.1688  a_10281_1109# 9.859  a_10588_1135# 3.972  a_12447_47# 49.62  a_12529_47# 10.06
*     a_12529_363# 131.1  a_12613_47# 12.47  a_12706_267# 4.873  a_12801_47# 2.776  a_12886_413# 3.125  a_12981_413# 0.468
*     a_13054_159# 1.492  a_13311_413# 1.582  a_13395_413# 0.1855  a_13479_315# 1.919  a_13804_297# 0.3247  a_13910_369# 0.599
*     w_3918_1050# 58.64  w_6770_261# 40.18  w_9530_1050# 41.04  w_12382_261# 20.74  w_n38_261# 36.36
* min: the route adds 5.3422 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 6.472  a_109_363# 83.73  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 16.75  a_3983_1141# 32.13
*     a_4065_1141# 126.3  a_4065_1501# 16.14  a_4149_1141# 18.74  a_4287_1306# 11.32  a_4404_1501# 4.28  a_4499_1513# 7.366
*     a_4595_1513# 0.5326  a_4607_1135# 3.417  a_4717_1109# 6.668  a_4761_1501# 0.262  a_4803_1413# 4.779  a_5064_1513# 7.478
*     a_5173_1513# 0.1046  a_5226_1135# 0.1271  a_5239_1439# 6.681  a_5418_1501# 0.2147  a_5717_1135# 2.812  a_6835_47# 38.38
*     a_6917_47# 19.35  a_6918_363# 132  a_7001_47# 14.17  a_7107_47# 12.3  a_7148_277# 6.415  a_7275_369# 1.28
*     a_7294_47# 0.105  a_7322_271# 2.765  a_7367_369# 6.959  a_7451_369# 0.6894  a_7468_47# 0.101  a_7514_21# 3.703
*     a_7747_413# 6.344  a_7840_413# 0.5939  a_7844_47# 0.1944  a_7906_183# 4.551  a_8163_413# 6.314  a_8247_413# 0.5932
*     a_8292_47# 0.3343  a_8334_315# 8.692  a_8666_47# 3.095  a_9595_1141# 53.76  a_9677_1141# 97.25  a_9677_1501# 12.49
*     a_9761_1141# 12.56  a_9866_1391# 2.461  a_9867_1135# 7.78  a_10033_1135# 1.683  a_10033_1501# 0.3911  a_10128_1135# 7.456
*     a_10212_1135# 0.5379  a_10227_1513# 0.1486  a_10281_1109# 8.813  a_10588_1135# 3.686  a_12447_47# 29.48  a_12529_47# 9.727
*     a_12529_363# 55.21  a_12613_47# 11.46  a_12706_267# 3.738  a_12801_47# 2.409  a_12886_413# 3.117  a_12981_413# 0.3601
*     a_13054_159# 1.569  a_13311_413# 1.913  a_13395_413# 0.1795  a_13479_315# 2.339  a_13804_297# 0.4088  a_13910_369# 0.7694
*     w_3918_1050# 34.98  w_6770_261# 23.61  w_9530_1050# 22.86  w_12382_261# 11.2  w_n38_261# 20.58
.subckt dlclkp2_fan4_60um__nom drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 8.1305
R2 n1 s1_CLK 6.64835
R3 n1 trunk_6 1.60714
R4 n1 trunk_7 1.96429
R5 n2 s2_CLK 6.95192
R6 n2 trunk_12 1.83482
R7 n2 trunk_13 1.73661
R8 n3 s3_GATE 6.64835
R9 n3 trunk_18 1.66071
R10 n3 trunk_19 1.91071
R11 s4_CLK trunk_24 8.84032
R12 trunk_1 trunk_2 1.78571
R13 trunk_2 trunk_3 1.78571
R14 trunk_3 trunk_4 1.78571
R15 trunk_4 trunk_5 1.78571
R16 trunk_5 trunk_6 1.78571
R17 trunk_7 trunk_8 1.78571
R18 trunk_8 trunk_9 1.78571
R19 trunk_9 trunk_10 1.78571
R20 trunk_10 trunk_11 1.78571
R21 trunk_11 trunk_12 1.78571
R22 trunk_13 trunk_14 1.78571
R23 trunk_14 trunk_15 1.78571
R24 trunk_15 trunk_16 1.78571
R25 trunk_16 trunk_17 1.78571
R26 trunk_17 trunk_18 1.78571
R27 trunk_19 trunk_20 1.78571
R28 trunk_20 trunk_21 1.78571
R29 trunk_21 trunk_22 1.78571
R30 trunk_22 trunk_23 1.78571
R31 trunk_23 trunk_24 1.78571
C1 drv_GCLK 0 1.556871e-16
C2 n1 0 3.398689e-16
C3 n2 0 3.577415e-16
C4 n3 0 3.398689e-16
C5 s1_CLK 0 1.879873e-16
C6 s2_CLK 0 2.014014e-16
C7 s3_GATE 0 1.499675e-16
C8 s4_CLK 0 2.632991e-16
C9 trunk_1 0 3.502024e-16
C10 trunk_2 0 1.558126e-16
C11 trunk_3 0 1.558126e-16
C12 trunk_4 0 1.558126e-16
C13 trunk_5 0 1.558126e-16
C14 trunk_6 0 1.480220e-16
C15 trunk_7 0 1.636032e-16
C16 trunk_8 0 1.558126e-16
C17 trunk_9 0 1.558126e-16
C18 trunk_10 0 1.558126e-16
C19 trunk_11 0 1.558126e-16
C20 trunk_12 0 1.579549e-16
C21 trunk_13 0 1.536700e-16
C22 trunk_14 0 1.558126e-16
C23 trunk_15 0 1.558126e-16
C24 trunk_16 0 1.558126e-16
C25 trunk_17 0 1.558126e-16
C26 trunk_18 0 1.503590e-16
C27 trunk_19 0 1.612659e-16
C28 trunk_20 0 1.558126e-16
C29 trunk_21 0 1.558126e-16
C30 trunk_22 0 1.558126e-16
C31 trunk_23 0 1.558126e-16
C32 trunk_24 0 3.881640e-16
.ends dlclkp2_fan4_60um__nom
.subckt dlclkp2_fan4_60um__max drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 19.2114
R2 n1 s1_CLK 17.4921
R3 n1 trunk_6 1.86429
R4 n1 trunk_7 2.27857
R5 n2 s2_CLK 17.8442
R6 n2 trunk_12 2.12839
R7 n2 trunk_13 2.01446
R8 n3 s3_GATE 17.4921
R9 n3 trunk_18 1.92643
R10 n3 trunk_19 2.21643
R11 s4_CLK trunk_24 20.0348
R12 trunk_1 trunk_2 2.07143
R13 trunk_2 trunk_3 2.07143
R14 trunk_3 trunk_4 2.07143
R15 trunk_4 trunk_5 2.07143
R16 trunk_5 trunk_6 2.07143
R17 trunk_7 trunk_8 2.07143
R18 trunk_8 trunk_9 2.07143
R19 trunk_9 trunk_10 2.07143
R20 trunk_10 trunk_11 2.07143
R21 trunk_11 trunk_12 2.07143
R22 trunk_13 trunk_14 2.07143
R23 trunk_14 trunk_15 2.07143
R24 trunk_15 trunk_16 2.07143
R25 trunk_16 trunk_17 2.07143
R26 trunk_17 trunk_18 2.07143
R27 trunk_19 trunk_20 2.07143
R28 trunk_20 trunk_21 2.07143
R29 trunk_21 trunk_22 2.07143
R30 trunk_22 trunk_23 2.07143
R31 trunk_23 trunk_24 2.07143
C1 drv_GCLK 0 1.199726e-16
C2 n1 0 4.479421e-16
C3 n2 0 4.751708e-16
C4 n3 0 4.479421e-16
C5 s1_CLK 0 1.992982e-16
C6 s2_CLK 0 2.091327e-16
C7 s3_GATE 0 1.535600e-16
C8 s4_CLK 0 2.519381e-16
C9 trunk_1 0 4.871781e-16
C10 trunk_2 0 1.917961e-16
C11 trunk_3 0 1.917961e-16
C12 trunk_4 0 1.917961e-16
C13 trunk_5 0 1.917961e-16
C14 trunk_6 0 1.822064e-16
C15 trunk_7 0 2.013861e-16
C16 trunk_8 0 1.917961e-16
C17 trunk_9 0 1.917961e-16
C18 trunk_10 0 1.917961e-16
C19 trunk_11 0 1.917961e-16
C20 trunk_12 0 1.944333e-16
C21 trunk_13 0 1.891589e-16
C22 trunk_14 0 1.917961e-16
C23 trunk_15 0 1.917961e-16
C24 trunk_16 0 1.917961e-16
C25 trunk_17 0 1.917961e-16
C26 trunk_18 0 1.850832e-16
C27 trunk_19 0 1.985091e-16
C28 trunk_20 0 1.917961e-16
C29 trunk_21 0 1.917961e-16
C30 trunk_22 0 1.917961e-16
C31 trunk_23 0 1.917961e-16
C32 trunk_24 0 5.460043e-16
.ends dlclkp2_fan4_60um__max
.subckt dlclkp2_fan4_60um__min drv_GCLK s1_CLK s2_CLK s3_GATE s4_CLK
R1 drv_GCLK trunk_1 5.04962
R2 n1 s1_CLK 3.80462
R3 n1 trunk_6 1.35
R4 n1 trunk_7 1.65
R5 n2 s2_CLK 4.05962
R6 n2 trunk_12 1.54125
R7 n2 trunk_13 1.45875
R8 n3 s3_GATE 3.80462
R9 n3 trunk_18 1.395
R10 n3 trunk_19 1.605
R11 s4_CLK trunk_24 5.64587
R12 trunk_1 trunk_2 1.5
R13 trunk_2 trunk_3 1.5
R14 trunk_3 trunk_4 1.5
R15 trunk_4 trunk_5 1.5
R16 trunk_5 trunk_6 1.5
R17 trunk_7 trunk_8 1.5
R18 trunk_8 trunk_9 1.5
R19 trunk_9 trunk_10 1.5
R20 trunk_10 trunk_11 1.5
R21 trunk_11 trunk_12 1.5
R22 trunk_13 trunk_14 1.5
R23 trunk_14 trunk_15 1.5
R24 trunk_15 trunk_16 1.5
R25 trunk_16 trunk_17 1.5
R26 trunk_17 trunk_18 1.5
R27 trunk_19 trunk_20 1.5
R28 trunk_20 trunk_21 1.5
R29 trunk_21 trunk_22 1.5
R30 trunk_22 trunk_23 1.5
R31 trunk_23 trunk_24 1.5
C1 drv_GCLK 0 1.927808e-16
C2 n1 0 2.755881e-16
C3 n2 0 2.888256e-16
C4 n3 0 2.755881e-16
C5 s1_CLK 0 1.766091e-16
C6 s2_CLK 0 1.957977e-16
C7 s3_GATE 0 1.438686e-16
C8 s4_CLK 0 2.604861e-16
C9 trunk_1 0 2.746290e-16
C10 trunk_2 0 1.342893e-16
C11 trunk_3 0 1.342893e-16
C12 trunk_4 0 1.342893e-16
C13 trunk_5 0 1.342893e-16
C14 trunk_6 0 1.275749e-16
C15 trunk_7 0 1.410036e-16
C16 trunk_8 0 1.342893e-16
C17 trunk_9 0 1.342893e-16
C18 trunk_10 0 1.342893e-16
C19 trunk_11 0 1.342893e-16
C20 trunk_12 0 1.361358e-16
C21 trunk_13 0 1.324427e-16
C22 trunk_14 0 1.342893e-16
C23 trunk_15 0 1.342893e-16
C24 trunk_16 0 1.342893e-16
C25 trunk_17 0 1.342893e-16
C26 trunk_18 0 1.295892e-16
C27 trunk_19 0 1.389893e-16
C28 trunk_20 0 1.342893e-16
C29 trunk_21 0 1.342893e-16
C30 trunk_22 0 1.342893e-16
C31 trunk_23 0 1.342893e-16
C32 trunk_24 0 3.037034e-16
.ends dlclkp2_fan4_60um__min
.end
