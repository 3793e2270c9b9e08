* bad_zero: a resistor of 0 ohm
.subckt bad_zero__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 0
C1 n1 0 0.85f
C2 s1_CLK 0 1.2f
.ends bad_zero__nom
