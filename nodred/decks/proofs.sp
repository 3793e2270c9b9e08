* nodred linear proofs at <<corner>>
<<header>>
*@each net
.include "<<file>>"
.param delay__<<net>> = 1 rise__<<net>> = 1
X<<net>> <<nodes>> <<net>>
X<<net>>__load <<sink_nodes>> <<net>>__load
V<<net>> <<driver_node>> 0 dc 0 ac 1 pulse(0 <<vdd>> {delay__<<net>>} {rise__<<net>>} {rise__<<net>>} 1 2)
.save v(<<driver_node>>) i(V<<net>>)
*@each sink
.save v(<<sink_node>>)
*@end
*@end
.options klu

.control
set num_threads=1
set numdgt=12
version -s

* first moments and total capacitance
ac lin 1 <<frequency>> <<frequency>>
set acplot = $curplot
let omega = 2*pi*<<frequency>>
*@each net
let smallest__<<net>> = -imag(v(<<first_sink_node>>))/omega
let largest__<<net>> = smallest__<<net>>
*@each sink
let first_moment__<<net>>__<<sink>> = -imag(v(<<sink_node>>))/omega
print first_moment__<<net>>__<<sink>>
if first_moment__<<net>>__<<sink>> lt smallest__<<net>>
let smallest__<<net>> = first_moment__<<net>>__<<sink>>
end
if first_moment__<<net>>__<<sink>> gt largest__<<net>>
let largest__<<net>> = first_moment__<<net>>__<<sink>>
end
*@end
* ngspice counts the source current into its positive terminal, so the charging current is negative
let total_capacitance__<<net>> = -imag(i(V<<net>>))/omega
print total_capacitance__<<net>>
*@end

* one net switching at a time
*@each net
setplot $acplot
* rise time rounded down and stop time rounded up to five digits, so that the six digits of $& carry them exactly
let rise_time__<<net>> = <<rise_fraction>>*smallest__<<net>>
let scale__<<net>> = 10^floor(log10(rise_time__<<net>>))
let rise_time__<<net>> = floor(rise_time__<<net>>/scale__<<net>>*1e4 - 1e-6)/1e4*scale__<<net>>
let step_limit__<<net>> = rise_time__<<net>>
let stop_time__<<net>> = <<stop_multiple>>*largest__<<net>>
let scale__<<net>> = 10^floor(log10(stop_time__<<net>>))
let stop_time__<<net>> = ceil(stop_time__<<net>>/scale__<<net>>*1e4 + 1e-6)/1e4*scale__<<net>>
let step_count__<<net>> = stop_time__<<net>>/step_limit__<<net>>
print rise_time__<<net>> step_limit__<<net>> stop_time__<<net>> step_count__<<net>>
if step_count__<<net>> le <<max_steps>>
alterparam delay__<<net>> = 0
alterparam rise__<<net>> = $&rise_time__<<net>>
reset
tran $&step_limit__<<net>> $&stop_time__<<net>> 0 $&step_limit__<<net>>
set tranplot = $curplot
*@each sink
meas tran t50__<<net>>__<<sink>> trig v(<<driver_node>>) val=<<threshold_voltage>> rise=1 targ v(<<sink_node>>) val=<<threshold_voltage>> rise=1
print t50__<<net>>__<<sink>>
*@end
setplot $acplot
destroy $tranplot
alterparam delay__<<net>> = 1
end
*@end
.endc
.end
