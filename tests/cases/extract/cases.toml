ci_sample = ["two_sinks"]

[[case]]
name = "two_sinks"
driver = "sky130_fd_sc_hd__dlclkp_2"
driver_pin = "GCLK"
trunk_layer = "met2"
trunk_width_um = 0.14
segment_um = 5.0
sinks = [
    {cell = "sky130_fd_sc_hd__dfxbp_1", pin = "CLK", row = 0, tap_um = 20.0},
    {cell = "sky130_fd_sc_hd__dlxtp_1", pin = "GATE", row = 1, tap_um = 40.0},
]

[[segment]]
name = "one_segment"
driver = "sky130_fd_sc_hd__dlclkp_2"
driver_pin = "GCLK"
trunk_layer = "met1"
trunk_width_um = 0.14
segment_um = 10.0
sinks = [{cell = "sky130_fd_sc_hd__dfxbp_1", pin = "CLK", row = 0, tap_um = 50.0}]
