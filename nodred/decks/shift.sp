* nodred pi swap shift of <<name>> at <<corner>>
.lib "<<models>>" <<section>>
.include "<<driver_file>>"
.temp <<temperature>>
.options klu
Vsupply supply 0 <<vdd>>

* net blocks repeat per input slew, sink blocks per pi copy
*@each net
Vclk__<<slew>> clk__<<slew>> 0 pulse(0 <<vdd>> <<start>> <<rise_ramp>> <<fall_ramp>> <<width>> <<period>>)
*@each sink
X<<copy>>__<<slew>> <<pins>> <<cell>>
Cnear__<<copy>>__<<slew>> gclk__<<copy>>__<<slew>> 0 <<near>>
R__<<copy>>__<<slew>> gclk__<<copy>>__<<slew>> far__<<copy>>__<<slew>> <<resistance>>
Cfar__<<copy>>__<<slew>> far__<<copy>>__<<slew>> 0 <<far>>
*@end
*@end

.control
set num_threads=1
set numdgt=12
version -s
tran <<step_limit>> <<stop_time>> 0 <<step_limit>>
*@each net
*@each sink
meas tran level_rise__<<name>>__<<copy>>_<<slew>> find v(gclk__<<copy>>__<<slew>>) at=<<start>>
print level_rise__<<name>>__<<copy>>_<<slew>>
meas tran delay_rise__<<name>>__<<copy>>_<<slew>> trig v(clk__<<slew>>) val=<<clock_rise>> rise=1 targ v(gclk__<<copy>>__<<slew>>) val=<<gclk_rise>> rise=1
print delay_rise__<<name>>__<<copy>>_<<slew>>
meas tran level_fall__<<name>>__<<copy>>_<<slew>> find v(gclk__<<copy>>__<<slew>>) at=<<fall_start>>
print level_fall__<<name>>__<<copy>>_<<slew>>
meas tran delay_fall__<<name>>__<<copy>>_<<slew>> trig v(clk__<<slew>>) val=<<clock_fall>> fall=1 targ v(gclk__<<copy>>__<<slew>>) val=<<gclk_fall>> fall=1
print delay_fall__<<name>>__<<copy>>_<<slew>>
*@end
*@end
.endc
.end
