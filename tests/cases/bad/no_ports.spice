* bad_no_ports: a subcircuit line with a name and no port
.subckt bad_no_ports__nom
R1 drv_GCLK s1_CLK 9.3
C1 s1_CLK 0 0.85f
.ends bad_no_ports__nom
