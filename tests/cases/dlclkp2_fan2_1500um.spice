* dlclkp2_fan2_1500um: sky130_fd_sc_hd__dlclkp_2 driving 2 sink(s) over 1507.7 um of route
* trunk met1 1500.060 um long, 0.140 um wide, labelled every 20 um
* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), max ngspice(hrhc), min ngspice(lrlc)
* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)
* is spread over the route's nodes by extresist's area weights and grounded
* ports: drv_GCLK s1_CLK s2_CLK
* nom: the route adds 128.2779 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 2.505  a_27_47# 1.209  a_109_47# 6.332  a_109_363# 135.7  a_193_47# 2.021  a_327_271# 0.2982
*     a_381_369# 0.5904  a_477_413# 2.357  a_601_413# 0.08752  a_643_307# 6.6  a_957_369# 21.54  a_301235_47# 38.62
*     a_301235_1141# 33.3  a_301317_47# 10.61  a_301317_363# 89.07  a_301317_1141# 89.65  a_301317_1501# 8.525  a_301401_47# 12.33
*     a_301401_1141# 9.963  a_301494_267# 4.373  a_301539_1306# 8.528  a_301589_47# 2.67  a_301656_1501# 1.969  a_301674_413# 3.21
*     a_301751_1513# 2.049  a_301769_413# 0.4166  a_301842_159# 1.577  a_301859_1135# 1.085  a_301969_1109# 1.94  a_302055_1413# 0.5833
*     a_302099_413# 1.792  a_302183_413# 0.1861  a_302267_315# 2.188  a_302316_1513# 0.8805  a_302478_1135# 0.02628  a_302491_1439# 0.3475
*     a_302592_297# 0.372  a_302698_369# 0.698  w_301170_261# 14.42  w_301170_1050# 29.41  w_n38_261# 26.03
* max: the route adds 157.7656 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 3.846  a_27_47# 1.111  a_109_47# 5.761  a_109_363# 202.2  a_193_47# 1.794  a_327_271# 0.2734
*     a_381_369# 0.5958  a_477_413# 2.433  a_601_413# 0.09505  a_643_307# 6.877  a_957_369# 31.04  a_301235_47# 49.99
*     a_301235_1141# 46.89  a_301317_47# 10.03  a_301317_363# 143.8  a_301317_1141# 144.8  a_301317_1501# 7.759  a_301401_47# 12.47
*     a_301401_1141# 9.718  a_301494_267# 4.873  a_301539_1306# 9.347  a_301589_47# 2.776  a_301656_1501# 1.979  a_301674_413# 3.125
*     a_301751_1513# 1.919  a_301769_413# 0.468  a_301842_159# 1.492  a_301859_1135# 1.07  a_301969_1109# 1.75  a_302055_1413# 0.5323
*     a_302099_413# 1.582  a_302183_413# 0.1855  a_302267_315# 1.919  a_302316_1513# 0.7643  a_302478_1135# 0.02536  a_302491_1439# 0.3056
*     a_302592_297# 0.3247  a_302698_369# 0.599  w_301170_261# 20.17  w_301170_1050# 39.49  w_n38_261# 35.46
* min: the route adds 108.4357 fF; 16 nodes inside the cells dropped
*   coupling that the route adds, aF, to ground in the subcircuit:
*     a_22_214# 1.782  a_27_47# 1.233  a_109_47# 5.459  a_109_363# 103.8  a_193_47# 2.132  a_327_271# 0.2997
*     a_381_369# 0.5616  a_477_413# 2.179  a_601_413# 0.07785  a_643_307# 6.038  a_957_369# 15.86  a_301235_47# 29.78
*     a_301235_1141# 24.4  a_301317_47# 9.668  a_301317_363# 67.19  a_301317_1141# 67.73  a_301317_1501# 7.673  a_301401_47# 11.46
*     a_301401_1141# 9.521  a_301494_267# 3.738  a_301539_1306# 7.352  a_301589_47# 2.409  a_301656_1501# 1.841  a_301674_413# 3.117
*     a_301751_1513# 2.056  a_301769_413# 0.3601  a_301842_159# 1.569  a_301859_1135# 1.058  a_301969_1109# 2.017  a_302055_1413# 0.5902
*     a_302099_413# 1.913  a_302183_413# 0.1795  a_302267_315# 2.339  a_302316_1513# 0.9627  a_302478_1135# 0.02627  a_302491_1439# 0.377
*     a_302592_297# 0.4088  a_302698_369# 0.7694  w_301170_261# 11.07  w_301170_1050# 23.21  w_n38_261# 20.23
.subckt dlclkp2_fan2_1500um__nom drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 28.6332
R2 n1 s1_CLK 6.94704
R3 n1 s2_CLK 6.64347
R4 n1 trunk_74 22.341
R5 trunk_1 trunk_2 17.8571
R6 trunk_2 trunk_3 17.8571
R7 trunk_3 trunk_4 17.8571
R8 trunk_4 trunk_5 17.8571
R9 trunk_5 trunk_6 17.8571
R10 trunk_6 trunk_7 17.8571
R11 trunk_7 trunk_8 17.8571
R12 trunk_8 trunk_9 17.8571
R13 trunk_9 trunk_10 17.8571
R14 trunk_10 trunk_11 17.8571
R15 trunk_11 trunk_12 17.8571
R16 trunk_12 trunk_13 17.8571
R17 trunk_13 trunk_14 17.8571
R18 trunk_14 trunk_15 17.8571
R19 trunk_15 trunk_16 17.8571
R20 trunk_16 trunk_17 17.8571
R21 trunk_17 trunk_18 17.8571
R22 trunk_18 trunk_19 17.8571
R23 trunk_19 trunk_20 17.8571
R24 trunk_20 trunk_21 17.8571
R25 trunk_21 trunk_22 17.8571
R26 trunk_22 trunk_23 17.8571
R27 trunk_23 trunk_24 17.8571
R28 trunk_24 trunk_25 17.8571
R29 trunk_25 trunk_26 17.8571
R30 trunk_26 trunk_27 17.8571
R31 trunk_27 trunk_28 17.8571
R32 trunk_28 trunk_29 17.8571
R33 trunk_29 trunk_30 17.8571
R34 trunk_30 trunk_31 17.8571
R35 trunk_31 trunk_32 17.8571
R36 trunk_32 trunk_33 17.8571
R37 trunk_33 trunk_34 17.8571
R38 trunk_34 trunk_35 17.8571
R39 trunk_35 trunk_36 17.8571
R40 trunk_36 trunk_37 17.8571
R41 trunk_37 trunk_38 17.8571
R42 trunk_38 trunk_39 17.8571
R43 trunk_39 trunk_40 17.8571
R44 trunk_40 trunk_41 17.8571
R45 trunk_41 trunk_42 17.8571
R46 trunk_42 trunk_43 17.8571
R47 trunk_43 trunk_44 17.8571
R48 trunk_44 trunk_45 17.8571
R49 trunk_45 trunk_46 17.8571
R50 trunk_46 trunk_47 17.8571
R51 trunk_47 trunk_48 17.8571
R52 trunk_48 trunk_49 17.8571
R53 trunk_49 trunk_50 17.8571
R54 trunk_50 trunk_51 17.8571
R55 trunk_51 trunk_52 17.8571
R56 trunk_52 trunk_53 17.8571
R57 trunk_53 trunk_54 17.8571
R58 trunk_54 trunk_55 17.8571
R59 trunk_55 trunk_56 17.8571
R60 trunk_56 trunk_57 17.8571
R61 trunk_57 trunk_58 17.8571
R62 trunk_58 trunk_59 17.8571
R63 trunk_59 trunk_60 17.8571
R64 trunk_60 trunk_61 17.8571
R65 trunk_61 trunk_62 17.8571
R66 trunk_62 trunk_63 17.8571
R67 trunk_63 trunk_64 17.8571
R68 trunk_64 trunk_65 17.8571
R69 trunk_65 trunk_66 17.8571
R70 trunk_66 trunk_67 17.8571
R71 trunk_67 trunk_68 17.8571
R72 trunk_68 trunk_69 17.8571
R73 trunk_69 trunk_70 17.8571
R74 trunk_70 trunk_71 17.8571
R75 trunk_71 trunk_72 17.8571
R76 trunk_72 trunk_73 17.8571
R77 trunk_73 trunk_74 17.8571
C1 drv_GCLK 0 8.355216e-16
C2 n1 0 1.168062e-15
C3 s1_CLK 0 2.187940e-16
C4 s2_CLK 0 2.042299e-16
C5 trunk_1 0 2.075937e-15
C6 trunk_2 0 1.693101e-15
C7 trunk_3 0 1.693101e-15
C8 trunk_4 0 1.693101e-15
C9 trunk_5 0 1.693101e-15
C10 trunk_6 0 1.693101e-15
C11 trunk_7 0 1.693101e-15
C12 trunk_8 0 1.693101e-15
C13 trunk_9 0 1.693101e-15
C14 trunk_10 0 1.693101e-15
C15 trunk_11 0 1.693101e-15
C16 trunk_12 0 1.693101e-15
C17 trunk_13 0 1.693101e-15
C18 trunk_14 0 1.693101e-15
C19 trunk_15 0 1.693101e-15
C20 trunk_16 0 1.693101e-15
C21 trunk_17 0 1.693101e-15
C22 trunk_18 0 1.693101e-15
C23 trunk_19 0 1.693101e-15
C24 trunk_20 0 1.693101e-15
C25 trunk_21 0 1.693101e-15
C26 trunk_22 0 1.693101e-15
C27 trunk_23 0 1.693101e-15
C28 trunk_24 0 1.693101e-15
C29 trunk_25 0 1.693101e-15
C30 trunk_26 0 1.693101e-15
C31 trunk_27 0 1.693101e-15
C32 trunk_28 0 1.693101e-15
C33 trunk_29 0 1.693101e-15
C34 trunk_30 0 1.693101e-15
C35 trunk_31 0 1.693101e-15
C36 trunk_32 0 1.693101e-15
C37 trunk_33 0 1.693101e-15
C38 trunk_34 0 1.693101e-15
C39 trunk_35 0 1.693101e-15
C40 trunk_36 0 1.693101e-15
C41 trunk_37 0 1.693101e-15
C42 trunk_38 0 1.693101e-15
C43 trunk_39 0 1.693101e-15
C44 trunk_40 0 1.693101e-15
C45 trunk_41 0 1.693101e-15
C46 trunk_42 0 1.693101e-15
C47 trunk_43 0 1.693101e-15
C48 trunk_44 0 1.693101e-15
C49 trunk_45 0 1.693101e-15
C50 trunk_46 0 1.693101e-15
C51 trunk_47 0 1.693101e-15
C52 trunk_48 0 1.693101e-15
C53 trunk_49 0 1.693101e-15
C54 trunk_50 0 1.693101e-15
C55 trunk_51 0 1.693101e-15
C56 trunk_52 0 1.693101e-15
C57 trunk_53 0 1.693101e-15
C58 trunk_54 0 1.693101e-15
C59 trunk_55 0 1.693101e-15
C60 trunk_56 0 1.693101e-15
C61 trunk_57 0 1.693101e-15
C62 trunk_58 0 1.693101e-15
C63 trunk_59 0 1.693101e-15
C64 trunk_60 0 1.693101e-15
C65 trunk_61 0 1.693101e-15
C66 trunk_62 0 1.693101e-15
C67 trunk_63 0 1.693101e-15
C68 trunk_64 0 1.693101e-15
C69 trunk_65 0 1.693101e-15
C70 trunk_66 0 1.693101e-15
C71 trunk_67 0 1.693101e-15
C72 trunk_68 0 1.693101e-15
C73 trunk_69 0 1.693101e-15
C74 trunk_70 0 1.693101e-15
C75 trunk_71 0 1.693101e-15
C76 trunk_72 0 1.693101e-15
C77 trunk_73 0 1.693101e-15
C78 trunk_74 0 1.872073e-15
.ends dlclkp2_fan2_1500um__nom
.subckt dlclkp2_fan2_1500um__max drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 52.7745
R2 n1 s1_CLK 17.8386
R3 n1 s2_CLK 17.4864
R4 n1 trunk_74 35.6955
R5 trunk_1 trunk_2 20.7143
R6 trunk_2 trunk_3 20.7143
R7 trunk_3 trunk_4 20.7143
R8 trunk_4 trunk_5 20.7143
R9 trunk_5 trunk_6 20.7143
R10 trunk_6 trunk_7 20.7143
R11 trunk_7 trunk_8 20.7143
R12 trunk_8 trunk_9 20.7143
R13 trunk_9 trunk_10 20.7143
R14 trunk_10 trunk_11 20.7143
R15 trunk_11 trunk_12 20.7143
R16 trunk_12 trunk_13 20.7143
R17 trunk_13 trunk_14 20.7143
R18 trunk_14 trunk_15 20.7143
R19 trunk_15 trunk_16 20.7143
R20 trunk_16 trunk_17 20.7143
R21 trunk_17 trunk_18 20.7143
R22 trunk_18 trunk_19 20.7143
R23 trunk_19 trunk_20 20.7143
R24 trunk_20 trunk_21 20.7143
R25 trunk_21 trunk_22 20.7143
R26 trunk_22 trunk_23 20.7143
R27 trunk_23 trunk_24 20.7143
R28 trunk_24 trunk_25 20.7143
R29 trunk_25 trunk_26 20.7143
R30 trunk_26 trunk_27 20.7143
R31 trunk_27 trunk_28 20.7143
R32 trunk_28 trunk_29 20.7143
R33 trunk_29 trunk_30 20.7143
R34 trunk_30 trunk_31 20.7143
R35 trunk_31 trunk_32 20.7143
R36 trunk_32 trunk_33 20.7143
R37 trunk_33 trunk_34 20.7143
R38 trunk_34 trunk_35 20.7143
R39 trunk_35 trunk_36 20.7143
R40 trunk_36 trunk_37 20.7143
R41 trunk_37 trunk_38 20.7143
R42 trunk_38 trunk_39 20.7143
R43 trunk_39 trunk_40 20.7143
R44 trunk_40 trunk_41 20.7143
R45 trunk_41 trunk_42 20.7143
R46 trunk_42 trunk_43 20.7143
R47 trunk_43 trunk_44 20.7143
R48 trunk_44 trunk_45 20.7143
R49 trunk_45 trunk_46 20.7143
R50 trunk_46 trunk_47 20.7143
R51 trunk_47 trunk_48 20.7143
R52 trunk_48 trunk_49 20.7143
R53 trunk_49 trunk_50 20.7143
R54 trunk_50 trunk_51 20.7143
R55 trunk_51 trunk_52 20.7143
R56 trunk_52 trunk_53 20.7143
R57 trunk_53 trunk_54 20.7143
R58 trunk_54 trunk_55 20.7143
R59 trunk_55 trunk_56 20.7143
R60 trunk_56 trunk_57 20.7143
R61 trunk_57 trunk_58 20.7143
R62 trunk_58 trunk_59 20.7143
R63 trunk_59 trunk_60 20.7143
R64 trunk_60 trunk_61 20.7143
R65 trunk_61 trunk_62 20.7143
R66 trunk_62 trunk_63 20.7143
R67 trunk_63 trunk_64 20.7143
R68 trunk_64 trunk_65 20.7143
R69 trunk_65 trunk_66 20.7143
R70 trunk_66 trunk_67 20.7143
R71 trunk_67 trunk_68 20.7143
R72 trunk_68 trunk_69 20.7143
R73 trunk_69 trunk_70 20.7143
R74 trunk_70 trunk_71 20.7143
R75 trunk_71 trunk_72 20.7143
R76 trunk_72 trunk_73 20.7143
R77 trunk_73 trunk_74 20.7143
C1 drv_GCLK 0 7.221060e-16
C2 n1 0 1.266542e-15
C3 s1_CLK 0 2.270445e-16
C4 s2_CLK 0 2.163747e-16
C5 trunk_1 0 2.842269e-15
C6 trunk_2 0 2.082616e-15
C7 trunk_3 0 2.082616e-15
C8 trunk_4 0 2.082616e-15
C9 trunk_5 0 2.082616e-15
C10 trunk_6 0 2.082616e-15
C11 trunk_7 0 2.082616e-15
C12 trunk_8 0 2.082616e-15
C13 trunk_9 0 2.082616e-15
C14 trunk_10 0 2.082616e-15
C15 trunk_11 0 2.082616e-15
C16 trunk_12 0 2.082616e-15
C17 trunk_13 0 2.082616e-15
C18 trunk_14 0 2.082616e-15
C19 trunk_15 0 2.082616e-15
C20 trunk_16 0 2.082616e-15
C21 trunk_17 0 2.082616e-15
C22 trunk_18 0 2.082616e-15
C23 trunk_19 0 2.082616e-15
C24 trunk_20 0 2.082616e-15
C25 trunk_21 0 2.082616e-15
C26 trunk_22 0 2.082616e-15
C27 trunk_23 0 2.082616e-15
C28 trunk_24 0 2.082616e-15
C29 trunk_25 0 2.082616e-15
C30 trunk_26 0 2.082616e-15
C31 trunk_27 0 2.082616e-15
C32 trunk_28 0 2.082616e-15
C33 trunk_29 0 2.082616e-15
C34 trunk_30 0 2.082616e-15
C35 trunk_31 0 2.082616e-15
C36 trunk_32 0 2.082616e-15
C37 trunk_33 0 2.082616e-15
C38 trunk_34 0 2.082616e-15
C39 trunk_35 0 2.082616e-15
C40 trunk_36 0 2.082616e-15
C41 trunk_37 0 2.082616e-15
C42 trunk_38 0 2.082616e-15
C43 trunk_39 0 2.082616e-15
C44 trunk_40 0 2.082616e-15
C45 trunk_41 0 2.082616e-15
C46 trunk_42 0 2.082616e-15
C47 trunk_43 0 2.082616e-15
C48 trunk_44 0 2.082616e-15
C49 trunk_45 0 2.082616e-15
C50 trunk_46 0 2.082616e-15
C51 trunk_47 0 2.082616e-15
C52 trunk_48 0 2.082616e-15
C53 trunk_49 0 2.082616e-15
C54 trunk_50 0 2.082616e-15
C55 trunk_51 0 2.082616e-15
C56 trunk_52 0 2.082616e-15
C57 trunk_53 0 2.082616e-15
C58 trunk_54 0 2.082616e-15
C59 trunk_55 0 2.082616e-15
C60 trunk_56 0 2.082616e-15
C61 trunk_57 0 2.082616e-15
C62 trunk_58 0 2.082616e-15
C63 trunk_59 0 2.082616e-15
C64 trunk_60 0 2.082616e-15
C65 trunk_61 0 2.082616e-15
C66 trunk_62 0 2.082616e-15
C67 trunk_63 0 2.082616e-15
C68 trunk_64 0 2.082616e-15
C69 trunk_65 0 2.082616e-15
C70 trunk_66 0 2.082616e-15
C71 trunk_67 0 2.082616e-15
C72 trunk_68 0 2.082616e-15
C73 trunk_69 0 2.082616e-15
C74 trunk_70 0 2.082616e-15
C75 trunk_71 0 2.082616e-15
C76 trunk_72 0 2.082616e-15
C77 trunk_73 0 2.082616e-15
C78 trunk_74 0 2.542893e-15
.ends dlclkp2_fan2_1500um__max
.subckt dlclkp2_fan2_1500um__min drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK trunk_1 20.4919
R2 n1 s1_CLK 4.05551
R3 n1 s2_CLK 3.80051
R4 n1 trunk_74 16.9864
R5 trunk_1 trunk_2 15
R6 trunk_2 trunk_3 15
R7 trunk_3 trunk_4 15
R8 trunk_4 trunk_5 15
R9 trunk_5 trunk_6 15
R10 trunk_6 trunk_7 15
R11 trunk_7 trunk_8 15
R12 trunk_8 trunk_9 15
R13 trunk_9 trunk_10 15
R14 trunk_10 trunk_11 15
R15 trunk_11 trunk_12 15
R16 trunk_12 trunk_13 15
R17 trunk_13 trunk_14 15
R18 trunk_14 trunk_15 15
R19 trunk_15 trunk_16 15
R20 trunk_16 trunk_17 15
R21 trunk_17 trunk_18 15
R22 trunk_18 trunk_19 15
R23 trunk_19 trunk_20 15
R24 trunk_20 trunk_21 15
R25 trunk_21 trunk_22 15
R26 trunk_22 trunk_23 15
R27 trunk_23 trunk_24 15
R28 trunk_24 trunk_25 15
R29 trunk_25 trunk_26 15
R30 trunk_26 trunk_27 15
R31 trunk_27 trunk_28 15
R32 trunk_28 trunk_29 15
R33 trunk_29 trunk_30 15
R34 trunk_30 trunk_31 15
R35 trunk_31 trunk_32 15
R36 trunk_32 trunk_33 15
R37 trunk_33 trunk_34 15
R38 trunk_34 trunk_35 15
R39 trunk_35 trunk_36 15
R40 trunk_36 trunk_37 15
R41 trunk_37 trunk_38 15
R42 trunk_38 trunk_39 15
R43 trunk_39 trunk_40 15
R44 trunk_40 trunk_41 15
R45 trunk_41 trunk_42 15
R46 trunk_42 trunk_43 15
R47 trunk_43 trunk_44 15
R48 trunk_44 trunk_45 15
R49 trunk_45 trunk_46 15
R50 trunk_46 trunk_47 15
R51 trunk_47 trunk_48 15
R52 trunk_48 trunk_49 15
R53 trunk_49 trunk_50 15
R54 trunk_50 trunk_51 15
R55 trunk_51 trunk_52 15
R56 trunk_52 trunk_53 15
R57 trunk_53 trunk_54 15
R58 trunk_54 trunk_55 15
R59 trunk_55 trunk_56 15
R60 trunk_56 trunk_57 15
R61 trunk_57 trunk_58 15
R62 trunk_58 trunk_59 15
R63 trunk_59 trunk_60 15
R64 trunk_60 trunk_61 15
R65 trunk_61 trunk_62 15
R66 trunk_62 trunk_63 15
R67 trunk_63 trunk_64 15
R68 trunk_64 trunk_65 15
R69 trunk_65 trunk_66 15
R70 trunk_66 trunk_67 15
R71 trunk_67 trunk_68 15
R72 trunk_68 trunk_69 15
R73 trunk_69 trunk_70 15
R74 trunk_70 trunk_71 15
R75 trunk_71 trunk_72 15
R76 trunk_72 trunk_73 15
R77 trunk_73 trunk_74 15
C1 drv_GCLK 0 8.325018e-16
C2 n1 0 1.010929e-15
C3 s1_CLK 0 2.085662e-16
C4 s2_CLK 0 1.881342e-16
C5 trunk_1 0 1.661318e-15
C6 trunk_2 0 1.430769e-15
C7 trunk_3 0 1.430769e-15
C8 trunk_4 0 1.430769e-15
C9 trunk_5 0 1.430769e-15
C10 trunk_6 0 1.430769e-15
C11 trunk_7 0 1.430769e-15
C12 trunk_8 0 1.430769e-15
C13 trunk_9 0 1.430769e-15
C14 trunk_10 0 1.430769e-15
C15 trunk_11 0 1.430769e-15
C16 trunk_12 0 1.430769e-15
C17 trunk_13 0 1.430769e-15
C18 trunk_14 0 1.430769e-15
C19 trunk_15 0 1.430769e-15
C20 trunk_16 0 1.430769e-15
C21 trunk_17 0 1.430769e-15
C22 trunk_18 0 1.430769e-15
C23 trunk_19 0 1.430769e-15
C24 trunk_20 0 1.430769e-15
C25 trunk_21 0 1.430769e-15
C26 trunk_22 0 1.430769e-15
C27 trunk_23 0 1.430769e-15
C28 trunk_24 0 1.430769e-15
C29 trunk_25 0 1.430769e-15
C30 trunk_26 0 1.430769e-15
C31 trunk_27 0 1.430769e-15
C32 trunk_28 0 1.430769e-15
C33 trunk_29 0 1.430769e-15
C34 trunk_30 0 1.430769e-15
C35 trunk_31 0 1.430769e-15
C36 trunk_32 0 1.430769e-15
C37 trunk_33 0 1.430769e-15
C38 trunk_34 0 1.430769e-15
C39 trunk_35 0 1.430769e-15
C40 trunk_36 0 1.430769e-15
C41 trunk_37 0 1.430769e-15
C42 trunk_38 0 1.430769e-15
C43 trunk_39 0 1.430769e-15
C44 trunk_40 0 1.430769e-15
C45 trunk_41 0 1.430769e-15
C46 trunk_42 0 1.430769e-15
C47 trunk_43 0 1.430769e-15
C48 trunk_44 0 1.430769e-15
C49 trunk_45 0 1.430769e-15
C50 trunk_46 0 1.430769e-15
C51 trunk_47 0 1.430769e-15
C52 trunk_48 0 1.430769e-15
C53 trunk_49 0 1.430769e-15
C54 trunk_50 0 1.430769e-15
C55 trunk_51 0 1.430769e-15
C56 trunk_52 0 1.430769e-15
C57 trunk_53 0 1.430769e-15
C58 trunk_54 0 1.430769e-15
C59 trunk_55 0 1.430769e-15
C60 trunk_56 0 1.430769e-15
C61 trunk_57 0 1.430769e-15
C62 trunk_58 0 1.430769e-15
C63 trunk_59 0 1.430769e-15
C64 trunk_60 0 1.430769e-15
C65 trunk_61 0 1.430769e-15
C66 trunk_62 0 1.430769e-15
C67 trunk_63 0 1.430769e-15
C68 trunk_64 0 1.430769e-15
C69 trunk_65 0 1.430769e-15
C70 trunk_66 0 1.430769e-15
C71 trunk_67 0 1.430769e-15
C72 trunk_68 0 1.430769e-15
C73 trunk_69 0 1.430769e-15
C74 trunk_70 0 1.430769e-15
C75 trunk_71 0 1.430769e-15
C76 trunk_72 0 1.430769e-15
C77 trunk_73 0 1.430769e-15
C78 trunk_74 0 1.518915e-15
.ends dlclkp2_fan2_1500um__min
.end
