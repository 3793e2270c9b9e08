* nodred linear validation at <<corner>>
<<header>>
*@each net
.include "<<file>>"
.param delay__<<net>> = 1
X<<net>> <<nodes>> <<net>>
X<<net>>__load <<sink_nodes>> <<net>>__load
*@each sink
Cextra__<<net>>__<<sink>> <<sink_node>> 0 <<extra>>
*@end
V<<net>> <<driver_node>> 0 dc 0 pulse(0 <<vdd>> {delay__<<net>>} <<rise>> <<rise>> 1 2)
*@end
.options klu

.control
set num_threads=1
set numdgt=12
version -s

* one net switching at a time, the others held at 0 by a late start
*@each net
alterparam delay__<<net>> = 0
reset
tran <<step>> <<stop>> 0 <<step>>
*@each sink
meas tran t50__<<net>>__<<sink>> trig v(<<driver_node>>) val=<<threshold_voltage>> rise=1 targ v(<<sink_node>>) val=<<threshold_voltage>> rise=1
print t50__<<net>>__<<sink>>
*@end
destroy $curplot
alterparam delay__<<net>> = 1
*@end
.endc
.end
