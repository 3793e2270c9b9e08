* dlclkp2_fan2_20um: sky130_fd_sc_hd__dlclkp_2 driving 2 sink(s) over 27.1 um of route
* trunk met2 19.780 um long, 0.140 um wide, labelled every 2 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_GATE s2_CLK
* nom: the route adds 2.5694 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 7.261  a_109_363# 112.3  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 22.64  a_2787_1141# 59.39
*     a_2869_1141# 114.7  a_2869_1501# 12.57  a_2953_1141# 13.13  a_3058_1391# 2.939  a_3059_1135# 8.865  a_3225_1135# 2.078
*     a_3225_1501# 0.4267  a_3320_1135# 8.102  a_3404_1135# 0.6495  a_3419_1513# 0.1614  a_3473_1109# 9.578  a_3780_1135# 3.916
*     a_5179_47# 33.04  a_5261_47# 8.572  a_5261_363# 76.16  a_5345_47# 9.963  a_5483_260# 8.528  a_5600_47# 1.969
*     a_5695_47# 2.049  a_5803_413# 1.085  a_5913_289# 1.94  a_5999_21# 0.5833  a_6260_47# 0.8805  a_6422_413# 0.02628
*     a_6435_21# 0.3475  w_2722_1050# 29.75  w_5114_261# 29.63  w_n38_261# 26.55
* max: the route adds 3.2086 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 6.567  a_109_363# 180.1  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 32.31  a_2787_1141# 72.96
*     a_2869_1141# 163.2  a_2869_1501# 10.89  a_2953_1141# 13.05  a_3058_1391# 3.38  a_3059_1135# 9.572  a_3225_1135# 2.545
*     a_3225_1501# 0.4482  a_3320_1135# 8.36  a_3404_1135# 0.7775  a_3419_1513# 0.1688  a_3473_1109# 9.859  a_3780_1135# 3.972
*     a_5179_47# 46.59  a_5261_47# 7.79  a_5261_363# 132  a_5345_47# 9.718  a_5483_260# 9.347  a_5600_47# 1.979
*     a_5695_47# 1.919  a_5803_413# 1.07  a_5913_289# 1.75  a_5999_21# 0.5323  a_6260_47# 0.7643  a_6422_413# 0.02536
*     a_6435_21# 0.3056  w_2722_1050# 41.04  w_5114_261# 40.02  w_n38_261# 36.36
* min: the route adds 2.2060 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 6.472  a_109_363# 83.73  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 16.75  a_2787_1141# 53.76
*     a_2869_1141# 97.25  a_2869_1501# 12.49  a_2953_1141# 12.56  a_3058_1391# 2.461  a_3059_1135# 7.78  a_3225_1135# 1.683
*     a_3225_1501# 0.3911  a_3320_1135# 7.456  a_3404_1135# 0.5379  a_3419_1513# 0.1486  a_3473_1109# 8.813  a_3780_1135# 3.686
*     a_5179_47# 24.18  a_5261_47# 7.735  a_5261_363# 55.79  a_5345_47# 9.521  a_5483_260# 7.352  a_5600_47# 1.841
*     a_5695_47# 2.056  a_5803_413# 1.058  a_5913_289# 2.017  a_5999_21# 0.5902  a_6260_47# 0.9627  a_6422_413# 0.02627
*     a_6435_21# 0.377  w_2722_1050# 22.86  w_5114_261# 23.32  w_n38_261# 20.58
.subckt dlclkp2_fan2_20um__nom drv_GCLK s1_GATE s2_CLK
R1 drv_GCLK trunk_1 8.1305
R2 n1 s1_GATE 6.64835
R3 n1 trunk_3 1.625
R4 n1 trunk_4 1.94643
R5 s2_CLK trunk_8 8.23764
R6 trunk_1 trunk_2 1.78571
R7 trunk_2 trunk_3 1.78571
R8 trunk_4 trunk_5 1.78571
R9 trunk_5 trunk_6 1.78571
R10 trunk_6 trunk_7 1.78571
R11 trunk_7 trunk_8 1.78571
C1 drv_GCLK 0 1.584431e-16
C2 n1 0 3.458874e-16
C3 s1_GATE 0 1.526224e-16
C4 s2_CLK 0 2.421391e-16
C5 trunk_1 0 3.564035e-16
C6 trunk_2 0 1.585709e-16
C7 trunk_3 0 1.514352e-16
C8 trunk_4 0 1.657067e-16
C9 trunk_5 0 1.585709e-16
C10 trunk_6 0 1.585709e-16
C11 trunk_7 0 1.585709e-16
C12 trunk_8 0 3.624550e-16
.ends dlclkp2_fan2_20um__nom
.subckt dlclkp2_fan2_20um__max drv_GCLK s1_GATE s2_CLK
R1 drv_GCLK trunk_1 19.2114
R2 n1 s1_GATE 17.4921
R3 n1 trunk_3 1.885
R4 n1 trunk_4 2.25786
R5 s2_CLK trunk_8 19.3357
R6 trunk_1 trunk_2 2.07143
R7 trunk_2 trunk_3 2.07143
R8 trunk_4 trunk_5 2.07143
R9 trunk_5 trunk_6 2.07143
R10 trunk_6 trunk_7 2.07143
R11 trunk_7 trunk_8 2.07143
C1 drv_GCLK 0 1.246503e-16
C2 n1 0 4.654077e-16
C3 s1_GATE 0 1.595473e-16
C4 s2_CLK 0 2.415627e-16
C5 trunk_1 0 5.061724e-16
C6 trunk_2 0 1.992744e-16
C7 trunk_3 0 1.903070e-16
C8 trunk_4 0 2.082417e-16
C9 trunk_5 0 1.992744e-16
C10 trunk_6 0 1.992744e-16
C11 trunk_7 0 1.992744e-16
C12 trunk_8 0 5.156056e-16
.ends dlclkp2_fan2_20um__max
.subckt dlclkp2_fan2_20um__min drv_GCLK s1_GATE s2_CLK
R1 drv_GCLK trunk_1 5.04962
R2 n1 s1_GATE 3.80462
R3 n1 trunk_3 1.365
R4 n1 trunk_4 1.635
R5 s2_CLK trunk_8 5.13962
R6 trunk_1 trunk_2 1.5
R7 trunk_2 trunk_3 1.5
R8 trunk_4 trunk_5 1.5
R9 trunk_5 trunk_6 1.5
R10 trunk_6 trunk_7 1.5
R11 trunk_7 trunk_8 1.5
C1 drv_GCLK 0 1.931434e-16
C2 n1 0 2.761083e-16
C3 s1_GATE 0 1.441393e-16
C4 s2_CLK 0 2.304866e-16
C5 trunk_1 0 2.751467e-16
C6 trunk_2 0 1.345419e-16
C7 trunk_3 0 1.284874e-16
C8 trunk_4 0 1.405963e-16
C9 trunk_5 0 1.345419e-16
C10 trunk_6 0 1.345419e-16
C11 trunk_7 0 1.345419e-16
C12 trunk_8 0 2.797418e-16
.ends dlclkp2_fan2_20um__min
.end
