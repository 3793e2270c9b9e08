* eight real dfrtp_1 clock pins against eight lumped pin capacitances of the library on dlclkp_2 GCLK, 35 ps clock
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "GATING"
.include "FLOP"
.temp 25
.param crise = 8*RISE cfall = 8*FALL
Vs supply 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.0583333n 1.8 5n 1.8 5.0583333n 0)
Xreal clk supply 0 0 supply supply greal sky130_fd_sc_hd__dlclkp_2
Xs1 greal 0 supply 0 0 supply supply q1 sky130_fd_sc_hd__dfrtp_1
Xs2 greal 0 supply 0 0 supply supply q2 sky130_fd_sc_hd__dfrtp_1
Xs3 greal 0 supply 0 0 supply supply q3 sky130_fd_sc_hd__dfrtp_1
Xs4 greal 0 supply 0 0 supply supply q4 sky130_fd_sc_hd__dfrtp_1
Xs5 greal 0 supply 0 0 supply supply q5 sky130_fd_sc_hd__dfrtp_1
Xs6 greal 0 supply 0 0 supply supply q6 sky130_fd_sc_hd__dfrtp_1
Xs7 greal 0 supply 0 0 supply supply q7 sky130_fd_sc_hd__dfrtp_1
Xs8 greal 0 supply 0 0 supply supply q8 sky130_fd_sc_hd__dfrtp_1
Xrise clk supply 0 0 supply supply grise sky130_fd_sc_hd__dlclkp_2
Crise grise 0 {crise}
Xfall clk supply 0 0 supply supply gfall sky130_fd_sc_hd__dlclkp_2
Cfall gfall 0 {cfall}
.options klu reltol=1e-5 trtol=1
.control
set num_threads=1
tran 10p 9n 0 9.8e-12
meas tran real_rise trig v(clk) val=0.9 rise=1 targ v(greal) val=0.9 rise=1
print real_rise
meas tran real_fall trig v(clk) val=0.9 fall=1 targ v(greal) val=0.9 fall=1
print real_fall
meas tran lumped_rise trig v(clk) val=0.9 rise=1 targ v(grise) val=0.9 rise=1
print lumped_rise
meas tran lumped_fall trig v(clk) val=0.9 fall=1 targ v(gfall) val=0.9 fall=1
print lumped_fall
.endc
.end
