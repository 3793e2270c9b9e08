* seg_met1_100um: sky130_fd_sc_hd__dlclkp_2 driving 1 sink(s) over 104.9 um of route
* trunk met1 99.815 um long, 0.140 um wide, labelled every 10 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK
* nom: the route adds 9.2793 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_21187_47# 38.58
*     a_21269_47# 10.61  a_21269_363# 88.34  a_21353_47# 12.33  a_21446_267# 4.373  a_21541_47# 2.67  a_21626_413# 3.21
*     a_21721_413# 0.4166  a_21794_159# 1.577  a_22051_413# 1.792  a_22135_413# 0.1861  a_22219_315# 2.188  a_22544_297# 0.372
*     a_22650_369# 0.698  w_21122_261# 14.42  w_n38_261# 26.03
* max: the route adds 11.4592 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_21187_47# 49.96
*     a_21269_47# 10.03  a_21269_363# 143.1  a_21353_47# 12.47  a_21446_267# 4.873  a_21541_47# 2.776  a_21626_413# 3.125
*     a_21721_413# 0.468  a_21794_159# 1.492  a_22051_413# 1.582  a_22135_413# 0.1855  a_22219_315# 1.919  a_22544_297# 0.3247
*     a_22650_369# 0.599  w_21122_261# 20.17  w_n38_261# 35.46
* min: the route adds 7.8364 fF; 12 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_21187_47# 29.75
*     a_21269_47# 9.665  a_21269_363# 66.52  a_21353_47# 11.46  a_21446_267# 3.738  a_21541_47# 2.409  a_21626_413# 3.117
*     a_21721_413# 0.3601  a_21794_159# 1.569  a_22051_413# 1.913  a_22135_413# 0.1795  a_22219_315# 2.339  a_22544_297# 0.4088
*     a_22650_369# 0.7694  w_21122_261# 11.06  w_n38_261# 20.23
.subckt seg_met1_100um__nom drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 19.7046
R2 s1_CLK trunk_9 20.1466
R3 trunk_1 trunk_2 8.92857
R4 trunk_2 trunk_3 8.92857
R5 trunk_3 trunk_4 8.92857
R6 trunk_4 trunk_5 8.92857
R7 trunk_5 trunk_6 8.92857
R8 trunk_6 trunk_7 8.92857
R9 trunk_7 trunk_8 8.92857
R10 trunk_8 trunk_9 8.92857
C1 drv_GCLK 0 4.671014e-16
C2 s1_CLK 0 5.842544e-16
C3 trunk_1 0 1.163527e-15
C4 trunk_2 0 8.408712e-16
C5 trunk_3 0 8.408712e-16
C6 trunk_4 0 8.408712e-16
C7 trunk_5 0 8.408712e-16
C8 trunk_6 0 8.408712e-16
C9 trunk_7 0 8.408712e-16
C10 trunk_8 0 8.408712e-16
C11 trunk_9 0 1.178275e-15
.ends seg_met1_100um__nom
.subckt seg_met1_100um__max drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 42.4174
R2 s1_CLK trunk_9 42.93
R3 trunk_1 trunk_2 10.3571
R4 trunk_2 trunk_3 10.3571
R5 trunk_3 trunk_4 10.3571
R6 trunk_4 trunk_5 10.3571
R7 trunk_5 trunk_6 10.3571
R8 trunk_6 trunk_7 10.3571
R9 trunk_7 trunk_8 10.3571
R10 trunk_8 trunk_9 10.3571
C1 drv_GCLK 0 4.091093e-16
C2 s1_CLK 0 5.694153e-16
C3 trunk_1 0 1.591433e-15
C4 trunk_2 0 1.040339e-15
C5 trunk_3 0 1.040339e-15
C6 trunk_4 0 1.040339e-15
C7 trunk_5 0 1.040339e-15
C8 trunk_6 0 1.040339e-15
C9 trunk_7 0 1.040339e-15
C10 trunk_8 0 1.040339e-15
C11 trunk_9 0 1.606891e-15
.ends seg_met1_100um__max
.subckt seg_met1_100um__min drv_GCLK s1_CLK
R1 drv_GCLK trunk_1 12.9919
R2 s1_CLK trunk_9 13.3631
R3 trunk_1 trunk_2 7.5
R4 trunk_2 trunk_3 7.5
R5 trunk_3 trunk_4 7.5
R6 trunk_4 trunk_5 7.5
R7 trunk_5 trunk_6 7.5
R8 trunk_6 trunk_7 7.5
R9 trunk_7 trunk_8 7.5
R10 trunk_8 trunk_9 7.5
C1 drv_GCLK 0 4.870544e-16
C2 s1_CLK 0 5.532527e-16
C3 trunk_1 0 9.167780e-16
C4 trunk_2 0 7.068702e-16
C5 trunk_3 0 7.068702e-16
C6 trunk_4 0 7.068702e-16
C7 trunk_5 0 7.068702e-16
C8 trunk_6 0 7.068702e-16
C9 trunk_7 0 7.068702e-16
C10 trunk_8 0 7.068702e-16
C11 trunk_9 0 9.312571e-16
.ends seg_met1_100um__min
.end
