* charge drawn by the GATE pin of dlxtp_1 over one rising and one falling ramp: a fixed deck with its own
* sources and integration windows, the second computation of the characteriser's pin capacitance
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "NETLIST"
.temp 25
Vsupply supply 0 1.8
* a 100 ps Liberty slew between 20 and 80% is a 166.7 ps ramp; D stays low and Q open
Vgate gate 0 pwl(0 0 1n 0 1.1666667n 1.8 6n 1.8 6.1666667n 0)
Vd d 0 0
X1 d gate 0 0 supply supply q sky130_fd_sc_hd__dlxtp_1
.options klu reltol=1e-5
.control
set num_threads=1
tran 10p 11n
meas tran charge_rise integ i(vgate) from=1n to=1.1666667n
meas tran charge_fall integ i(vgate) from=6n to=6.1666667n
print charge_rise charge_fall
.endc
.end
