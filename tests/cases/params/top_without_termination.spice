* Top netlist without its drain termination resistor

.subckt reeline_body in out vdd vss xb1 xb2 xb3 xb4 xr sense
Xgate0 in g1 coil l=1.25n
Xgate1 g1 g2 coil
+ l=2.5n $ continued on the next line
Xgate2 g2 g3 coil l=2.5n
Xgate3 g3 g4 coil l=2.5n
Xgate4 g4 gate_end coil l=1.25n
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=16.75 l=16.75
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=16.75 l=16.75
XCg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=16.75 l=16.75
XCg4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=16.75 l=16.75
XRtg gate_end vgb_bypass sky130_fd_pr__res_generic_po w=10 l=7.22
XCvgb vgb_bypass vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XRvgb vgb vgb_bypass sky130_fd_pr__res_generic_po w=1 l=9.8
Xdrain0 drain_end d1 coil l=1.25n
Xdrain1 d1 d2 coil l=2.5n
Xdrain2 d2 d3 coil l=2.5n
Xdrain3 d3 d4 coil l=2.5n
Xdrain4 d4 out coil l=1.25n
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12
XCd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12
XCd4 d4 vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12
XCtd back_end vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
.ends reeline_body
