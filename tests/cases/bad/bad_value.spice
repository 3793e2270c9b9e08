* bad_value: capacitor value with an unknown suffix
.subckt bad_value__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 12.5
C1 n1 0 0.85f
C2 s1_CLK 0 1.2x
.ends bad_value__nom
