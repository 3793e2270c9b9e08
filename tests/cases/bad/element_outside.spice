* bad_outside: a capacitor before the subcircuit
C9 n1 0 0.3f
.subckt bad_outside__nom drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_outside__nom
