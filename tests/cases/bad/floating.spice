* bad_floating: n8 and n9 joined to each other but not to the driver
.subckt bad_floating__nom drv_GCLK s1_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 12.5
C1 n1 0 0.85f
C2 s1_CLK 0 1.2f
R3 n8 n9 4.1
C3 n8 0 0.3f
C4 n9 0 0.2f
.ends bad_floating__nom
