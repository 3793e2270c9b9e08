* bad_truncated: the file stops inside the second corner
.subckt bad_truncated__nom drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_truncated__nom
.subckt bad_truncated__max drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 11.2
C1 s1_CLK 0 0.97f
