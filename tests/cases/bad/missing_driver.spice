* bad_no_driver: drv_GCLK is wired but left out of the port list
.subckt bad_no_driver__nom s1_CLK s2_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 12.5
R3 n1 s2_CLK 8.0
C1 n1 0 0.85f
C2 s1_CLK 0 1.2f
C3 s2_CLK 0 0.9f
.ends bad_no_driver__nom
