* Reeline drain line, tapered

.subckt reeline_drain out d1 d2 d3 d4 sense_in vss

* tapered coils, DC from OUT to the cells
* The line falls from a 78 ohm half-section at the far end through two 61 ohm sections to the
* port, where cells 3 and 4 sit together. The raised far end takes a larger share of each cell's
* current toward OUT at 1 GHz while the termination stays low enough for S22 at 0.1 GHz. The
* sizes come from a search held to the match at slow and fast. The short run from cell 3 to OUT
* keeps cell 1's DC drop to 0.18 V against 0.31 V on the uniform line (p1db bench at slow,
* extracted core).
Xdrain1 drain_end d1 drain_mid1 centre_tapped_coil l1=2.22n l2=0.87n k=0.16 $ 78 ohm half toward the termination
Xdrain2 drain_mid1 d2 drain_mid2 centre_tapped_coil l1=2.06n l2=0.58n k=0.16 $ 61 ohm sections either side
Xdrain3 drain_mid2 d3 drain_mid3 centre_tapped_coil l1=1.67n l2=0.21n k=0.16 $ 61 ohm in, short run to OUT
Xdrain4 drain_mid3 d4 out centre_tapped_coil l1=0.04n l2=0.04n k=0.16 $ cell 4 on the port's wire

* drain pads beside 0.18 pF of cell and wiring
* Cells 3 and 4 carry no pad, because they sit on the port, where a pad would load the 50 ohm
* port directly and cost S22 toward 4 GHz.
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ 0.63 pF, 78 and 61 ohm halves
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7 $ 0.79 pF, two 61 ohm halves

* far-end termination (43 ohm with its heads), AC-coupled by 102 pF
* Below the line's delay the port sees this and the coils' resistance in series, so S22 at 0.1 GHz
* at slow, where the poly and the heads are high, sets its length.
XRtd drain_end back_end poly_resistor w=30 l=25 contacts=87
XCtd back_end vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

* low-end feed from OUT into the return's follower
* The uniform line's divider is kept. With it the lift from 1 to 100 MHz reads 0 to 0.06 dB at the
* four corners (lowend bench, extracted core), and a longer XRfeed (820 um) raised it to 0.24 dB.
XCblock out feed sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRfeed feed sense_in poly_resistor w=1 l=780 contacts=2

.ends reeline_drain
