* bad_nested: second corner opened before the first was closed
.subckt bad_nested__nom drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.subckt bad_nested__max drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 11.2
C1 s1_CLK 0 0.97f
.ends bad_nested__max
.ends bad_nested__nom
