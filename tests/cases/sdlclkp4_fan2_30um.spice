* sdlclkp4_fan2_30um: sky130_fd_sc_hd__sdlclkp_4 driving 2 sink(s) over 37.8 um of route
* trunk met1 29.855 um long, 0.140 um wide, labelled every 2 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK
* nom: the route adds 3.8542 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1678  a_27_47# 0.6278  a_27_369# 179.2  a_109_47# 6.411  a_109_369# 0.1035  a_151_199# 0.2999
*     a_257_147# 2.414  a_257_243# 1.008  a_287_413# 1.103  a_383_413# 0.1773  a_465_315# 8.877  a_879_21# 2.627
*     a_1045_47# 31.52  a_3707_1501# 37.7  a_3789_1501# 10.61  a_3790_1141# 425  a_3873_1501# 7.647  a_3979_1501# 7.959
*     a_4020_1301# 4.098  a_4147_1135# 0.7188  a_4194_1295# 1.6  a_4239_1135# 1.901  a_4323_1135# 0.3127  a_4386_1109# 1.796
*     a_4619_1135# 1.401  a_4712_1135# 0.1578  a_4778_1109# 0.7854  a_5035_1135# 0.845  a_5119_1135# 0.09683  a_5206_1109# 0.6825
*     a_7295_47# 38.58  a_7377_47# 10.61  a_7377_363# 88.34  a_7461_47# 12.33  a_7554_267# 4.373  a_7649_47# 2.67
*     a_7734_413# 3.21  a_7829_413# 0.4166  a_7902_159# 1.577  a_8159_413# 1.792  a_8243_413# 0.1861  a_8327_315# 2.188
*     a_8652_297# 0.372  a_8758_369# 0.698  w_3642_1050# 18.05  w_7230_261# 14.42  w_n38_261# 30.04
* max: the route adds 4.7508 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1478  a_27_47# 0.5684  a_27_369# 241.9  a_109_47# 5.843  a_109_369# 0.09775  a_151_199# 0.2557
*     a_257_147# 2.512  a_257_243# 1.01  a_287_413# 1.011  a_383_413# 0.179  a_465_315# 9.177  a_879_21# 3.833
*     a_1045_47# 45.32  a_3707_1501# 48.79  a_3789_1501# 10.03  a_3790_1141# 456  a_3873_1501# 9.02  a_3979_1501# 8.437
*     a_4020_1301# 4.562  a_4147_1135# 0.8528  a_4194_1295# 1.626  a_4239_1135# 1.825  a_4323_1135# 0.3406  a_4386_1109# 1.642
*     a_4619_1135# 1.265  a_4712_1135# 0.1561  a_4778_1109# 0.7074  a_5035_1135# 0.7394  a_5119_1135# 0.09225  a_5206_1109# 0.6305
*     a_7295_47# 49.96  a_7377_47# 10.03  a_7377_363# 143.1  a_7461_47# 12.47  a_7554_267# 4.873  a_7649_47# 2.776
*     a_7734_413# 3.125  a_7829_413# 0.468  a_7902_159# 1.492  a_8159_413# 1.582  a_8243_413# 0.1855  a_8327_315# 1.919
*     a_8652_297# 0.3247  a_8758_369# 0.599  w_3642_1050# 24.51  w_7230_261# 20.17  w_n38_261# 40.81
* min: the route adds 3.2420 fF; 24 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_199# 0.1762  a_27_47# 0.665  a_27_369# 144.1  a_109_47# 5.532  a_109_369# 0.105  a_151_199# 0.3283
*     a_257_147# 2.232  a_257_243# 0.9577  a_287_413# 1.132  a_383_413# 0.169  a_465_315# 8.275  a_879_21# 1.917
*     a_1045_47# 22.86  a_3707_1501# 29.1  a_3789_1501# 9.669  a_3790_1141# 365.6  a_3873_1501# 6.305  a_3979_1501# 7.084
*     a_4020_1301# 3.516  a_4147_1135# 0.5953  a_4194_1295# 1.467  a_4239_1135# 1.891  a_4323_1135# 0.2774  a_4386_1109# 1.834
*     a_4619_1135# 1.467  a_4712_1135# 0.1535  a_4778_1109# 0.821  a_5035_1135# 0.9139  a_5119_1135# 0.09817  a_5206_1109# 0.6854
*     a_7295_47# 29.75  a_7377_47# 9.665  a_7377_363# 66.52  a_7461_47# 11.46  a_7554_267# 3.738  a_7649_47# 2.409
*     a_7734_413# 3.117  a_7829_413# 0.3601  a_7902_159# 1.569  a_8159_413# 1.913  a_8243_413# 0.1795  a_8327_315# 2.339
*     a_8652_297# 0.4088  a_8758_369# 0.7694  w_3642_1050# 14.05  w_7230_261# 11.06  w_n38_261# 23.28
.subckt sdlclkp4_fan2_30um__nom drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 12.5618
R2 n1 s1_CLK 11.4485
R3 n1 trunk_5 1.64453
R4 n1 trunk_6 1.79632
R5 s2_CLK trunk_13 13.0394
R6 trunk_1 trunk_2 1.78571
R7 trunk_2 trunk_3 1.78571
R8 trunk_3 trunk_4 1.78571
R9 trunk_4 trunk_5 1.78571
R10 trunk_6 trunk_7 1.78571
R11 trunk_7 trunk_8 1.78571
R12 trunk_8 trunk_9 1.78571
R13 trunk_9 trunk_10 1.78571
R14 trunk_10 trunk_11 1.78571
R15 trunk_11 trunk_12 1.78571
R16 trunk_12 trunk_13 1.78571
C1 drv_GCLK 0 2.085464e-16
C2 n1 0 3.578121e-16
C3 s1_CLK 0 3.178914e-16
C4 s2_CLK 0 3.515953e-16
C5 trunk_1 0 3.835718e-16
C6 trunk_2 0 1.672174e-16
C7 trunk_3 0 1.672174e-16
C8 trunk_4 0 1.672174e-16
C9 trunk_5 0 1.609174e-16
C10 trunk_6 0 1.679978e-16
C11 trunk_7 0 1.672174e-16
C12 trunk_8 0 1.672174e-16
C13 trunk_9 0 1.672174e-16
C14 trunk_10 0 1.672174e-16
C15 trunk_11 0 1.672174e-16
C16 trunk_12 0 1.672174e-16
C17 trunk_13 0 4.009431e-16
.ends sdlclkp4_fan2_30um__nom
.subckt sdlclkp4_fan2_30um__max drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 34.1317
R2 n1 s1_CLK 32.8402
R3 n1 trunk_5 1.90766
R4 n1 trunk_6 2.08373
R5 s2_CLK trunk_13 34.6858
R6 trunk_1 trunk_2 2.07143
R7 trunk_2 trunk_3 2.07143
R8 trunk_3 trunk_4 2.07143
R9 trunk_4 trunk_5 2.07143
R10 trunk_6 trunk_7 2.07143
R11 trunk_7 trunk_8 2.07143
R12 trunk_8 trunk_9 2.07143
R13 trunk_9 trunk_10 2.07143
R14 trunk_10 trunk_11 2.07143
R15 trunk_11 trunk_12 2.07143
R16 trunk_12 trunk_13 2.07143
C1 drv_GCLK 0 2.268284e-16
C2 n1 0 4.424362e-16
C3 s1_CLK 0 3.887976e-16
C4 s2_CLK 0 4.069699e-16
C5 trunk_1 0 4.989287e-16
C6 trunk_2 0 2.067661e-16
C7 trunk_3 0 2.067661e-16
C8 trunk_4 0 2.067661e-16
C9 trunk_5 0 1.989759e-16
C10 trunk_6 0 2.077309e-16
C11 trunk_7 0 2.067661e-16
C12 trunk_8 0 2.067661e-16
C13 trunk_9 0 2.067661e-16
C14 trunk_10 0 2.067661e-16
C15 trunk_11 0 2.067661e-16
C16 trunk_12 0 2.067661e-16
C17 trunk_13 0 5.192715e-16
.ends sdlclkp4_fan2_30um__max
.subckt sdlclkp4_fan2_30um__min drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 6.99189
R2 n1 s1_CLK 6.05673
R3 n1 trunk_5 1.38141
R4 n1 trunk_6 1.50891
R5 s2_CLK trunk_13 7.39314
R6 trunk_1 trunk_2 1.5
R7 trunk_2 trunk_3 1.5
R8 trunk_3 trunk_4 1.5
R9 trunk_4 trunk_5 1.5
R10 trunk_6 trunk_7 1.5
R11 trunk_7 trunk_8 1.5
R12 trunk_8 trunk_9 1.5
R13 trunk_9 trunk_10 1.5
R14 trunk_10 trunk_11 1.5
R15 trunk_11 trunk_12 1.5
R16 trunk_12 trunk_13 1.5
C1 drv_GCLK 0 2.105622e-16
C2 n1 0 2.984254e-16
C3 s1_CLK 0 2.679522e-16
C4 s2_CLK 0 3.095966e-16
C5 trunk_1 0 3.051444e-16
C6 trunk_2 0 1.394644e-16
C7 trunk_3 0 1.394644e-16
C8 trunk_4 0 1.394644e-16
C9 trunk_5 0 1.342097e-16
C10 trunk_6 0 1.401152e-16
C11 trunk_7 0 1.394644e-16
C12 trunk_8 0 1.394644e-16
C13 trunk_9 0 1.394644e-16
C14 trunk_10 0 1.394644e-16
C15 trunk_11 0 1.394644e-16
C16 trunk_12 0 1.394644e-16
C17 trunk_13 0 3.208624e-16
.ends sdlclkp4_fan2_30um__min
.end
