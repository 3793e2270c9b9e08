* linear stand-ins for a gating cell and a sink cell, so that the playback deck runs in well under a second
.subckt stub_gate CLK GATE VGND VPWR GCLK
Efollow inner VGND CLK VGND 1
Rout inner GCLK 2k
.ends stub_gate

.subckt stub_sink CLK D VGND VPWR Q
Cpin CLK VGND 2f
Rq Q VGND 1k
.ends stub_sink
