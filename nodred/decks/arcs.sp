* nodred characterisation of <<cell>> at <<corner>>
<<header>>
*@each parameter
.param <<name>> = <<value>>
*@end
Vsupply supply 0 {vdd}
*@each source
<<line>>
*@end
Xcell <<nodes>> <<cell>>
*@each output
Cload_<<pin>> <<node>> 0 {load_<<pin>>}
*@end

* ngspice picks its own steps under the limit; a tight reltol puts the delays within 0.1% of a 1 ps fixed step,
* and trtol = 1 the output transitions at the smallest loads within 0.5%, where the default left them 3 to 6% high
.options klu reltol=<<reltol>> trtol=<<trtol>>

.control
version -s
*@each run
* <<comment>>
*@each alteration
alterparam <<name>> = <<value>>
*@end
reset
tran <<step>> <<stop>> 0 <<limit>>
*@each line
<<text>>
*@end
destroy all
*@end
.endc
.end
