* an RC net and a copy with 4% more trunk capacitance, standing in for a reduced model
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
