* bad_negative_c: node n1 has -0.25 fF to ground in total
.subckt bad_negative_c__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 12.5
C1 n1 0 0.85f
C2 s1_CLK 0 1.2f
C3 n1 0 -1.1f
.ends bad_negative_c__nom
