* bad_after_end: an element after .end
.subckt bad_after_end__nom drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_after_end__nom
.end
C2 s1_CLK 0 0.2f
