* subcircuit heads for the pin reader
.subckt one_line A B C
R1 A B 1k
.ends one_line

.SUBCKT Continued CLK
+ GATE VGND
+ VPWR GCLK
R1 CLK GCLK 1k
.ends Continued

.subckt with_parameters A B w=1 l=2
R1 A B {w*l}
.ends with_parameters

.subckt with_params_keyword A B params: w=1
R1 A B {w}
.ends with_params_keyword

.subckt params_continued A B
+ C params: w=1
+ l=2
R1 A C {w*l}
.ends params_continued
