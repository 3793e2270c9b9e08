* bad_control: a parameter card in a net file
.subckt bad_control__nom drv_GCLK s1_CLK
.param rw=9.3
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_control__nom
