* bad_type: an inductor in an RC net
.subckt bad_type__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
L1 n1 s1_CLK 1n
C1 n1 0 0.85f
.ends bad_type__nom
