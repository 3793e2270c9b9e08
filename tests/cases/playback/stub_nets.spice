* an RC net and a copy with 4% more trunk capacitance, standing in for a reduced model, and copies with the far
* sink cut from the trunk, standing in for a model or a full net that never reaches a threshold
.subckt stubnet drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
C1 n1 0 5f
R2 n1 s1_CLK 100
R3 n1 s2_CLK 200
C2 s1_CLK 0 3f
C3 s2_CLK 0 3f
.ends stubnet

.subckt stubnet_q4 drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
C1 n1 0 5.2f
R2 n1 s1_CLK 100
R3 n1 s2_CLK 200
C2 s1_CLK 0 3f
C3 s2_CLK 0 3f
.ends stubnet_q4

* a cut model
.subckt stubnet_q2 drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
C1 n1 0 5f
R2 n1 s1_CLK 100
Rhold s2_CLK 0 1meg
C2 s1_CLK 0 3f
C3 s2_CLK 0 3f
.ends stubnet_q2

* a cut full net and its whole model
.subckt stubcut drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
C1 n1 0 5f
R2 n1 s1_CLK 100
Rhold s2_CLK 0 1meg
C2 s1_CLK 0 3f
C3 s2_CLK 0 3f
.ends stubcut

.subckt stubcut_q4 drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
C1 n1 0 5f
R2 n1 s1_CLK 100
R3 n1 s2_CLK 200
C2 s1_CLK 0 3f
C3 s2_CLK 0 3f
.ends stubcut_q4
