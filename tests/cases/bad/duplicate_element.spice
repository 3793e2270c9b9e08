* bad_duplicate: two resistors named R2
.subckt bad_duplicate__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 n1 n2 12.5
R2 n2 s1_CLK 4.1
C1 n1 0 0.85f
C2 s1_CLK 0 1.2f
.ends bad_duplicate__nom
