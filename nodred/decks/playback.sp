* nodred playback of reduced subcircuits against the full extracted nets
<<header>>
.param ramp_rise = 1e-10 ramp_fall = 1e-10 width = 1e-9 period = 1e-8 extra_load = 0
Vsupply supply 0 {vdd}
Vclk clk 0 pulse(0 {vdd} <<start>> {ramp_rise} {ramp_fall} {width} {period})

* one copy of the driver, the net and the sink cells per model, full net first
*@each net
*@each copy
Xdriver__<<copy_tag>> <<driver_pins>> <<driver_cell>>
X<<copy_tag>> <<copy_nodes>> <<subckt>>
*@each sink
Xsink__<<copy_tag>>__<<sink>> <<sink_pins>> <<sink_cell>>
Cextra__<<copy_tag>>__<<sink>> <<sink_node>> 0 {extra_load}
*@end
*@end
*@end

.save v(clk)
*@each net
*@each copy
*@each sink
.save v(<<sink_node>>) v(<<state_node>>)
*@end
.save v(<<driver_node>>)
*@end
*@end

* KLU takes about a fifth off the transients of these decks and gave the same measures to seven digits
.options klu

.control
set numdgt=12
version -s

* the corner is known by its supply, which sets the slews, the settling times and the models listed as missing
let supply_voltage = @vsupply[dc]
let corner_index = 0
*@each corner
if abs(supply_voltage - <<vdd>>) lt 1e-6
let corner_index = <<corner_index>>
*@each listing
let <<flag>> = <<listed>>
*@end
end
*@end
if corner_index eq 0
echo nodred: supply $&supply_voltage V is none of the corners of this deck and nothing is simulated
end

let clock_rise = <<clock_rise>>*supply_voltage
let clock_fall = <<clock_fall>>*supply_voltage
let sink_rise = <<sink_rise>>*supply_voltage
let sink_fall = <<sink_fall>>*supply_voltage
let lower_rise = <<lower_rise>>*supply_voltage
let upper_rise = <<upper_rise>>*supply_voltage
let lower_fall = <<lower_fall>>*supply_voltage
let upper_fall = <<upper_fall>>*supply_voltage
let driver_rise = <<driver_rise>>*supply_voltage
let driver_fall = <<driver_fall>>*supply_voltage

*@each point
if corner_index gt 0
* point <<point>>: <<load_ff>> fF extra at every sink, and the slew and settling time of each corner
*@each slew
if corner_index eq <<corner_index>>
* <<slew_ps>> ps input slew
let settle = <<settle>>
let ramp_rise = <<ramp_rise>>
let ramp_fall = <<ramp_fall>>
alterparam ramp_rise = <<ramp_rise>>
alterparam ramp_fall = <<ramp_fall>>
end
*@end
* a first rising edge sets every sink cell's state, then the measured fall and rise follow
let fall_start = <<start>> + ramp_rise + settle
let rise_start = fall_start + ramp_fall + settle
let stop_time = rise_start + ramp_rise + settle
let run_time = stop_time + 2*<<step>>
let width = settle
let period = rise_start - <<start>>
alterparam width = $&width
alterparam period = $&period
alterparam extra_load = <<extra_load>>
reset
tran <<step>> $&run_time 0 <<step>>
set tranplot = $curplot
echo nodred point <<point>> stop $&stop_time

* a measure that fails keeps its preset, which no error passes
*@each net
*@each copy
let <<copy_prefix>>driver_rise = <<preset>>
meas tran <<copy_prefix>>driver_rise trig v(clk) val=$&clock_rise rise=2 targ v(<<driver_node>>) val=$&driver_rise rise=2
let <<copy_prefix>>driver_fall = <<preset>>
meas tran <<copy_prefix>>driver_fall trig v(clk) val=$&clock_fall fall=1 targ v(<<driver_node>>) val=$&driver_fall fall=1
*@each sink
let <<figure_prefix>>state = <<preset>>
meas tran <<figure_prefix>>state find v(<<state_node>>) at=$&fall_start
let <<figure_prefix>>level_high = <<preset>>
meas tran <<figure_prefix>>level_high find v(<<sink_node>>) at=$&fall_start
let <<figure_prefix>>delay_fall = <<preset>>
meas tran <<figure_prefix>>delay_fall trig v(clk) val=$&clock_fall fall=1 targ v(<<sink_node>>) val=$&sink_fall fall=1
let <<figure_prefix>>slew_fall = <<preset>>
meas tran <<figure_prefix>>slew_fall trig v(<<sink_node>>) val=$&upper_fall fall=1 targ v(<<sink_node>>) val=$&lower_fall fall=1
let <<figure_prefix>>level_low = <<preset>>
meas tran <<figure_prefix>>level_low find v(<<sink_node>>) at=$&rise_start
let <<figure_prefix>>delay_rise = <<preset>>
meas tran <<figure_prefix>>delay_rise trig v(clk) val=$&clock_rise rise=2 targ v(<<sink_node>>) val=$&sink_rise rise=2
let <<figure_prefix>>slew_rise = <<preset>>
meas tran <<figure_prefix>>slew_rise trig v(<<sink_node>>) val=$&lower_rise rise=2 targ v(<<sink_node>>) val=$&upper_rise rise=2
let <<figure_prefix>>level_end = <<preset>>
meas tran <<figure_prefix>>level_end find v(<<sink_node>>) at=$&stop_time
*@end
*@end
*@end

* each reduced model against the full net, each shift measured between the two crossings so that it carries
* seven digits of its own, a bound being the larger of 5% of the full net's value and 2 ps
*@each net
*@each model
*@each edge
let <<model_prefix>>driver_shift_<<edge>> = <<driver_shift_preset>>
meas tran <<model_prefix>>driver_shift_<<edge>> trig v(<<full_driver_node>>) val=$&driver_<<edge>> <<crossing>> targ v(<<model_driver_node>>) val=$&driver_<<edge>> <<crossing>>
*@end
*@each sink
*@each edge
let <<model_prefix>>shift_<<edge>> = <<shift_preset>>
meas tran <<model_prefix>>shift_<<edge>> trig v(<<full_node>>) val=$&sink_<<edge>> <<crossing>> targ v(<<model_node>>) val=$&sink_<<edge>> <<crossing>>
let <<model_prefix>>lower_shift_<<edge>> = <<lower_shift_preset>>
meas tran <<model_prefix>>lower_shift_<<edge>> trig v(<<full_node>>) val=$&lower_<<edge>> <<crossing>> targ v(<<model_node>>) val=$&lower_<<edge>> <<crossing>>
let <<model_prefix>>upper_shift_<<edge>> = <<upper_shift_preset>>
meas tran <<model_prefix>>upper_shift_<<edge>> trig v(<<full_node>>) val=$&upper_<<edge>> <<crossing>> targ v(<<model_node>>) val=$&upper_<<edge>> <<crossing>>
let error = abs(<<model_prefix>>shift_<<edge>>)
let bound = 0.05*<<full_prefix>>delay_<<edge>>
if bound lt 2e-12
let bound = 2e-12
end
let slew_error = abs(<<model_prefix>>upper_shift_<<edge>> - <<model_prefix>>lower_shift_<<edge>>)
let slew_bound = 0.05*<<full_prefix>>slew_<<edge>>
if slew_bound lt 2e-12
let slew_bound = 2e-12
end
if <<flag>> eq 1
let listed_delay_error_of_bound = error/bound
print listed_delay_error_of_bound
let listed_slew_error_of_bound = slew_error/slew_bound
print listed_slew_error_of_bound
let listed_delay_error_pct = 100*error/abs(<<full_prefix>>delay_<<edge>>)
print listed_delay_error_pct
else
let delay_error_of_bound = error/bound
print delay_error_of_bound
let slew_error_of_bound = slew_error/slew_bound
print slew_error_of_bound
let delay_error_pct = 100*error/abs(<<full_prefix>>delay_<<edge>>)
print delay_error_pct
end
*@end
*@end
*@end
*@end
destroy $tranplot
end
*@end
.endc
.end
