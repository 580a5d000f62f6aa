* Reeline drain line, uniform

.subckt reeline_drain out d1 d2 d3 d4 sense_in vss

* one centre-tapped coil at each cell, DC from OUT to the cells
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

* far-end termination (46 ohm with its heads), AC-coupled by 102 pF
* More would cost S22 at 0.1 GHz at slow, where the poly and the heads are high.
XRtd drain_end back_end poly_resistor w=30 l=26.62 contacts=87
XCtd back_end vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

* low-end feed from OUT into the return's follower
* About a fifth of OUT reaches the follower's input, with XRvgb of the top as the lower leg, and
* the return's handover to XCb low-passes it near this termination's corner, so the gate line's
* gain halves where the drain's doubles. The divider, XRb and XCb are poly and MIM, as this
* termination is, so the corners move together. XCblock with the divider has its corner near
* 150 kHz.
XCblock out feed sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRfeed feed sense_in poly_resistor w=1 l=780 contacts=2

.ends reeline_drain
