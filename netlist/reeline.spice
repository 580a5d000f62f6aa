* Reeline distributed amplifier

.include coil.spice
.include gate_resistance.spice
.include poly_resistor.spice
.include reeline_peaking.spice
.include reeline_core.spice
.include reeline_return.spice

* The replica loop closes here, from the replica's internal node to the OTA's sense input.
.subckt reeline in out vdd vss
Xbody in out vdd vss xb1 xb2 xb3 xb4 xr xr reeline_body
.ends reeline

* Amplifier with its cascode sources and its replica loop brought out for testbenches
.subckt reeline_body in out vdd vss xb1 xb2 xb3 xb4 xr sense

* gate line, one centre-tapped coil at each cell
* The inner taps carry 2.81 nH end to end with k = 0.08, which with 1.07 pF a node gives 51 ohm.
* The end taps keep uncoupled halves and a short outer half of 0.92 nH, which with the smaller
* end pads holds the port's match up to the cut-off.
Xgate1 in g1 gate_mid1 centre_tapped_coil l1=0.92n l2=1.30n k=0
Xgate2 gate_mid1 g2 gate_mid2 centre_tapped_coil l1=1.30n l2=1.30n k=0.08
Xgate3 gate_mid2 g3 gate_mid3 centre_tapped_coil l1=1.30n l2=1.30n k=0.08
Xgate4 gate_mid3 g4 gate_end centre_tapped_coil l1=1.30n l2=0.92n k=0

* gate pads, 0.64 pF inside and 0.35 pF at the end taps, beside 0.43 pF of cell and wiring
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
XCg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
XCg4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* gate termination (40 ohm with its heads) and its return
* Above a few tens of MHz the line ends in XRb and its 160 pF bypass. Below that the follower holds
* the return at VGB through XRs (26 ohm), so the line keeps a termination near 50 ohm down to DC.
* XRb is near sqrt(L / C) of the follower's output inductance and XCb, which keeps the two
* branches from ringing, and low enough for S11 at 0.1 GHz at slow. The terminations are 30 um
* wide, because their heads vary 3.5 times between res low and res high and 87 contacts keep them
* to 3 ohm, which holds the fast corner's terminations up and its gain flat.
XRb gate_end bypass poly_resistor w=30 l=23.02 contacts=87
XCb bypass vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=88
XRs return gate_end poly_resistor w=30 l=14.1 contacts=87
Xreturn sense_in return vgb vdd vss reeline_return

* low-end feedback from OUT into the return
* About a fifth of OUT reaches the follower's input, and the return's handover to XCb low-passes
* it near the drain termination's corner, so the gate line's gain halves where the drain's doubles.
* The divider, XRb and XCb are poly and MIM, as the drain termination is, so the corners move
* together. XCblock with the divider has its corner near 150 kHz.
XCblock out feed sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRfeed feed sense_in poly_resistor w=1 l=780 contacts=2
XRvgb vgb sense_in poly_resistor w=1 l=204.5 contacts=2
XCsense sense_in vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* drain line, one centre-tapped coil at each cell, DC from OUT to the cells
* Every tap has k = 0.16 and 2.48 nH end to end, which with 0.94 pF a node gives 51 ohm. The
* coupling takes the gain peak at the cut-off out of the band, as an m-derived section does.
* The outer halves at both ends are cut to 0.35 nH to match the ends up to 4 GHz.
Xdrain1 drain_end d1 drain_mid1 centre_tapped_coil l1=0.35n l2=1.07n k=0.16
Xdrain2 drain_mid1 d2 drain_mid2 centre_tapped_coil l1=1.07n l2=1.07n k=0.16
Xdrain3 drain_mid2 d3 drain_mid3 centre_tapped_coil l1=1.07n l2=1.07n k=0.16
Xdrain4 drain_mid3 d4 out centre_tapped_coil l1=1.07n l2=0.35n k=0.16

* drain pads, 0.76 pF inside and 0.57 pF at the end taps, beside 0.18 pF of cell and wiring
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCd4 d4 vss sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7

* drain termination (46 ohm with its heads), AC-coupled by 102 pF
* More would cost S22 at 0.1 GHz at slow, where the poly and the heads are high.
XRtd drain_end back_end poly_resistor w=30 l=26.62 contacts=87
XCtd back_end vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

* cell peaking
Xpeak1 xa1 xb1 cascode_feed1 vcas vss reeline_peaking
Xpeak2 xa2 xb2 cascode_feed2 vcas vss reeline_peaking
Xpeak3 xa3 xb3 cascode_feed3 vcas vss reeline_peaking
Xpeak4 xa4 xb4 cascode_feed4 vcas vss reeline_peaking

* gate resistance of the drawn M1 and M2
XRgate1 g1 gate1 gate_resistance
XRgate2 g2 gate2 gate_resistance
XRgate3 g3 gate3 gate_resistance
XRgate4 g4 gate4 gate_resistance
XRcascode1 cascode_feed1 cg1 gate_resistance
XRcascode2 cascode_feed2 cg2 gate_resistance
XRcascode3 cascode_feed3 cg3 gate_resistance
XRcascode4 cascode_feed4 cg4 gate_resistance

* cells and bias, drawn
* The routes from the pads, coils and resistors to the core's pins are not drawn. Their
* capacitance is taken as part of each pad and their inductance as part of each coil.
Xcore gate1 xa1 xb1 cg1 d1 gate2 xa2 xb2 cg2 d2 gate3 xa3 xb3 cg3 d3 gate4 xa4 xb4 cg4 d4
+ vgb vcas xr sense vdd vss reeline_core

.ends reeline_body
