* Reeline distributed amplifier
* The drain line is a subcircuit of its own, reeline_drain, one file a variant: include
* reeline_drain_uniform.spice or reeline_drain_taper.spice beside this file.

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

* low-end feedback into the return
* The drain line's file feeds a share of OUT through its own series resistor into sense_in, sized
* to its far-end termination's shelf. XRvgb holds sense_in at VGB and forms the divider's lower leg.
XRvgb vgb sense_in poly_resistor w=1 l=204.5 contacts=2
XCsense sense_in vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* drain line with its pads, far-end termination and low-end feed
* Its subcircuit comes from the variant's own file, netlist/reeline_drain_VARIANT.spice, which the
* sign-off configuration includes beside this one.
Xdrain out d1 d2 d3 d4 sense_in vss reeline_drain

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
