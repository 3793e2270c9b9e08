* bad_case: n1 and N1, which SPICE reads as one node
.subckt bad_case__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 N1 s1_CLK 12.5
C1 n1 0 0.85f
.ends bad_case__nom
