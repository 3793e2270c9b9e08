* seg_met1_300um: sky130_fd_sc_hd__dlclkp_2 driving 1 sink(s) over 305.0 um of route
* trunk met1 299.915 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK
* nom: the route adds 26.2375 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_61207_47# 38.58
*     a_61289_47# 10.61  a_61289_363# 88.34  a_61373_47# 12.33  a_61466_267# 4.373  a_61561_47# 2.67  a_61646_413# 3.21
*     a_61741_413# 0.4166  a_61814_159# 1.577  a_62071_413# 1.792  a_62155_413# 0.1861  a_62239_315# 2.188  a_62564_297# 0.372
*     a_62670_369# 0.698  w_61142_261# 14.42  w_n38_261# 26.03
* max: the route adds 32.3052 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_61207_47# 49.96
*     a_61289_47# 10.03  a_61289_363# 143.1  a_61373_47# 12.47  a_61466_267# 4.873  a_61561_47# 2.776  a_61646_413# 3.125
*     a_61741_413# 0.468  a_61814_159# 1.492  a_62071_413# 1.582  a_62155_413# 0.1855  a_62239_315# 1.919  a_62564_297# 0.3247
*     a_62670_369# 0.599  w_61142_261# 20.17  w_n38_261# 35.46
* min: the route adds 22.1732 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_61207_47# 29.75
*     a_61289_47# 9.665  a_61289_363# 66.52  a_61373_47# 11.46  a_61466_267# 3.738  a_61561_47# 2.409  a_61646_413# 3.117
*     a_61741_413# 0.3601  a_61814_159# 1.569  a_62071_413# 1.913  a_62155_413# 0.1795  a_62239_315# 2.339  a_62564_297# 0.4088
*     a_62670_369# 0.7694  w_61142_261# 11.06  w_n38_261# 20.23
.subckt seg_met1_300um__nom drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 19.7046
R2 s1_CLK trunk_29 20.2359
R3 trunk_1 trunk_2 8.92857
R4 trunk_2 trunk_3 8.92857
R5 trunk_3 trunk_4 8.92857
R6 trunk_4 trunk_5 8.92857
R7 trunk_5 trunk_6 8.92857
R8 trunk_6 trunk_7 8.92857
R9 trunk_7 trunk_8 8.92857
R10 trunk_8 trunk_9 8.92857
R11 trunk_9 trunk_10 8.92857
R12 trunk_10 trunk_11 8.92857
R13 trunk_11 trunk_12 8.92857
R14 trunk_12 trunk_13 8.92857
R15 trunk_13 trunk_14 8.92857
R16 trunk_14 trunk_15 8.92857
R17 trunk_15 trunk_16 8.92857
R18 trunk_16 trunk_17 8.92857
R19 trunk_17 trunk_18 8.92857
R20 trunk_18 trunk_19 8.92857
R21 trunk_19 trunk_20 8.92857
R22 trunk_20 trunk_21 8.92857
R23 trunk_21 trunk_22 8.92857
R24 trunk_22 trunk_23 8.92857
R25 trunk_23 trunk_24 8.92857
R26 trunk_24 trunk_25 8.92857
R27 trunk_25 trunk_26 8.92857
R28 trunk_26 trunk_27 8.92857
R29 trunk_27 trunk_28 8.92857
R30 trunk_28 trunk_29 8.92857
C1 drv_GCLK 0 4.694703e-16
C2 s1_CLK 0 5.905981e-16
C3 trunk_1 0 1.169430e-15
C4 trunk_2 0 8.451373e-16
C5 trunk_3 0 8.451373e-16
C6 trunk_4 0 8.451373e-16
C7 trunk_5 0 8.451373e-16
C8 trunk_6 0 8.451373e-16
C9 trunk_7 0 8.451373e-16
C10 trunk_8 0 8.451373e-16
C11 trunk_9 0 8.451373e-16
C12 trunk_10 0 8.451373e-16
C13 trunk_11 0 8.451373e-16
C14 trunk_12 0 8.451373e-16
C15 trunk_13 0 8.451373e-16
C16 trunk_14 0 8.451373e-16
C17 trunk_15 0 8.451373e-16
C18 trunk_16 0 8.451373e-16
C19 trunk_17 0 8.451373e-16
C20 trunk_18 0 8.451373e-16
C21 trunk_19 0 8.451373e-16
C22 trunk_20 0 8.451373e-16
C23 trunk_21 0 8.451373e-16
C24 trunk_22 0 8.451373e-16
C25 trunk_23 0 8.451373e-16
C26 trunk_24 0 8.451373e-16
C27 trunk_25 0 8.451373e-16
C28 trunk_26 0 8.451373e-16
C29 trunk_27 0 8.451373e-16
C30 trunk_28 0 8.451373e-16
C31 trunk_29 0 1.189320e-15
.ends seg_met1_300um__nom
.subckt seg_met1_300um__max drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 42.4174
R2 s1_CLK trunk_29 43.0336
R3 trunk_1 trunk_2 10.3571
R4 trunk_2 trunk_3 10.3571
R5 trunk_3 trunk_4 10.3571
R6 trunk_4 trunk_5 10.3571
R7 trunk_5 trunk_6 10.3571
R8 trunk_6 trunk_7 10.3571
R9 trunk_7 trunk_8 10.3571
R10 trunk_8 trunk_9 10.3571
R11 trunk_9 trunk_10 10.3571
R12 trunk_10 trunk_11 10.3571
R13 trunk_11 trunk_12 10.3571
R14 trunk_12 trunk_13 10.3571
R15 trunk_13 trunk_14 10.3571
R16 trunk_14 trunk_15 10.3571
R17 trunk_15 trunk_16 10.3571
R18 trunk_16 trunk_17 10.3571
R19 trunk_17 trunk_18 10.3571
R20 trunk_18 trunk_19 10.3571
R21 trunk_19 trunk_20 10.3571
R22 trunk_20 trunk_21 10.3571
R23 trunk_21 trunk_22 10.3571
R24 trunk_22 trunk_23 10.3571
R25 trunk_23 trunk_24 10.3571
R26 trunk_24 trunk_25 10.3571
R27 trunk_25 trunk_26 10.3571
R28 trunk_26 trunk_27 10.3571
R29 trunk_27 trunk_28 10.3571
R30 trunk_28 trunk_29 10.3571
C1 drv_GCLK 0 4.094756e-16
C2 s1_CLK 0 5.725561e-16
C3 trunk_1 0 1.592858e-15
C4 trunk_2 0 1.041267e-15
C5 trunk_3 0 1.041267e-15
C6 trunk_4 0 1.041267e-15
C7 trunk_5 0 1.041267e-15
C8 trunk_6 0 1.041267e-15
C9 trunk_7 0 1.041267e-15
C10 trunk_8 0 1.041267e-15
C11 trunk_9 0 1.041267e-15
C12 trunk_10 0 1.041267e-15
C13 trunk_11 0 1.041267e-15
C14 trunk_12 0 1.041267e-15
C15 trunk_13 0 1.041267e-15
C16 trunk_14 0 1.041267e-15
C17 trunk_15 0 1.041267e-15
C18 trunk_16 0 1.041267e-15
C19 trunk_17 0 1.041267e-15
C20 trunk_18 0 1.041267e-15
C21 trunk_19 0 1.041267e-15
C22 trunk_20 0 1.041267e-15
C23 trunk_21 0 1.041267e-15
C24 trunk_22 0 1.041267e-15
C25 trunk_23 0 1.041267e-15
C26 trunk_24 0 1.041267e-15
C27 trunk_25 0 1.041267e-15
C28 trunk_26 0 1.041267e-15
C29 trunk_27 0 1.041267e-15
C30 trunk_28 0 1.041267e-15
C31 trunk_29 0 1.616118e-15
.ends seg_met1_300um__max
.subckt seg_met1_300um__min drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 12.9919
R2 s1_CLK trunk_29 13.4381
R3 trunk_1 trunk_2 7.5
R4 trunk_2 trunk_3 7.5
R5 trunk_3 trunk_4 7.5
R6 trunk_4 trunk_5 7.5
R7 trunk_5 trunk_6 7.5
R8 trunk_6 trunk_7 7.5
R9 trunk_7 trunk_8 7.5
R10 trunk_8 trunk_9 7.5
R11 trunk_9 trunk_10 7.5
R12 trunk_10 trunk_11 7.5
R13 trunk_11 trunk_12 7.5
R14 trunk_12 trunk_13 7.5
R15 trunk_13 trunk_14 7.5
R16 trunk_14 trunk_15 7.5
R17 trunk_15 trunk_16 7.5
R18 trunk_16 trunk_17 7.5
R19 trunk_17 trunk_18 7.5
R20 trunk_18 trunk_19 7.5
R21 trunk_19 trunk_20 7.5
R22 trunk_20 trunk_21 7.5
R23 trunk_21 trunk_22 7.5
R24 trunk_22 trunk_23 7.5
R25 trunk_23 trunk_24 7.5
R26 trunk_24 trunk_25 7.5
R27 trunk_25 trunk_26 7.5
R28 trunk_26 trunk_27 7.5
R29 trunk_27 trunk_28 7.5
R30 trunk_28 trunk_29 7.5
C1 drv_GCLK 0 4.913144e-16
C2 s1_CLK 0 5.613646e-16
C3 trunk_1 0 9.247972e-16
C4 trunk_2 0 7.130525e-16
C5 trunk_3 0 7.130525e-16
C6 trunk_4 0 7.130525e-16
C7 trunk_5 0 7.130525e-16
C8 trunk_6 0 7.130525e-16
C9 trunk_7 0 7.130525e-16
C10 trunk_8 0 7.130525e-16
C11 trunk_9 0 7.130525e-16
C12 trunk_10 0 7.130525e-16
C13 trunk_11 0 7.130525e-16
C14 trunk_12 0 7.130525e-16
C15 trunk_13 0 7.130525e-16
C16 trunk_14 0 7.130525e-16
C17 trunk_15 0 7.130525e-16
C18 trunk_16 0 7.130525e-16
C19 trunk_17 0 7.130525e-16
C20 trunk_18 0 7.130525e-16
C21 trunk_19 0 7.130525e-16
C22 trunk_20 0 7.130525e-16
C23 trunk_21 0 7.130525e-16
C24 trunk_22 0 7.130525e-16
C25 trunk_23 0 7.130525e-16
C26 trunk_24 0 7.130525e-16
C27 trunk_25 0 7.130525e-16
C28 trunk_26 0 7.130525e-16
C29 trunk_27 0 7.130525e-16
C30 trunk_28 0 7.130525e-16
C31 trunk_29 0 9.432597e-16
.ends seg_met1_300um__min
.end
