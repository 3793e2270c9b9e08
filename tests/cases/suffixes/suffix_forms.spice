* suffix_forms: a legal net with its values written in every form Magic and SPICE use
.subckt suffix_forms__nom drv_GCLK s1_CLK s2_CLK s3_CLK
R1 drv_GCLK n1 9.3
R2 n1 s1_CLK 12.5ohm
R3 n1 n2 0.0081k
R4 n2 s2_CLK 1.05e1
R5 n2 s3_CLK 7.5Ohm
C1 n1 0 1.2f
C2 s1_CLK 0 1.2e-15
C3 s2_CLK 0 1.2fF
C4 s3_CLK 0 1.2F
C5 n2 0 1.2E-15
C6 n2 0 .5f
C7 drv_GCLK 0 0.0004p
.ends suffix_forms__nom
.end
