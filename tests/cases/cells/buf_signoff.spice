* sky130_fd_sc_hd__buf_1, extracted by Magic
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 1.2e-16
Cw1 A VNB 2e-16
Cw2 A a_27_47 5e-17
Cw3 VNB X 1.5e-16
Cw4 VNB a_27_47 3e-16
Cw5 VPWR X 1e-16
Cw6 VPWR a_27_47 8e-17
Cw7 VGND VPWR 4e-17
.ends sky130_fd_sc_hd__buf_1
