* linear stand-ins for the six kit cells with the kit's own pins, so that the playback of a whole run takes
* seconds; a gating cell follows its clock behind a resistance, a sink cell loads its clock pin and holds its
* outputs low
.subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE VGND VNB VPB VPWR GCLK
Efollow inner VGND CLK VGND 1
Rout inner GCLK 2k
.ends sky130_fd_sc_hd__dlclkp_2

.subckt sky130_fd_sc_hd__sdlclkp_4 CLK GATE SCE VGND VNB VPB VPWR GCLK
Efollow inner VGND CLK VGND 1
Rout inner GCLK 1k
.ends sky130_fd_sc_hd__sdlclkp_4

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
Cpin CLK VGND 2f
Rq Q VGND 1k
.ends sky130_fd_sc_hd__dfrtp_1

.subckt sky130_fd_sc_hd__sdfxtp_2 CLK D SCD SCE VGND VNB VPB VPWR Q
Cpin CLK VGND 2f
Rq Q VGND 1k
.ends sky130_fd_sc_hd__sdfxtp_2

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
Cpin GATE VGND 2f
Rq Q VGND 1k
.ends sky130_fd_sc_hd__dlxtp_1

.subckt sky130_fd_sc_hd__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
Cpin CLK VGND 2f
Rq Q VGND 1k
Rqn Q_N VGND 1k
.ends sky130_fd_sc_hd__dfxbp_1
