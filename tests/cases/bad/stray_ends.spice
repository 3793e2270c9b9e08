* bad_stray: a second .ends
.subckt bad_stray__nom drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_stray__nom
.ends bad_stray__nom
