* Reeline drain line, tapered

.subckt reeline_drain out d1 d2 d3 d4 sense_in vss

* tapered coils, DC from OUT to the cells
* The far end is raised by a long outer half that carries no DC, and the line shortens toward the
* port. The sizes come from a search held to S22 at slow and fast, to the -3 dB edge at slow and
* to the eye at fast. A steeper taper gains more at 1 GHz but tilts the fast corner's gain upward
* from 0.5 to 2 GHz, which closes the eye at fast.
Xdrain1 drain_end d1 drain_mid1 centre_tapped_coil l1=1.18n l2=0.77n k=0.16 $ raised far end, 49 ohm at cell 1
Xdrain2 drain_mid1 d2 drain_mid2 centre_tapped_coil l1=1.15n l2=0.86n k=0.16 $ 44 ohm at cell 2
Xdrain3 drain_mid2 d3 drain_mid3 centre_tapped_coil l1=1.13n l2=0.73n k=0.16 $ 51 ohm at cell 3
Xdrain4 drain_mid3 d4 out centre_tapped_coil l1=0.72n l2=0.23n k=0.16 $ short run to OUT, 45 ohm at cell 4

* drain pads beside 0.18 pF of cell and wiring
XCd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6 $ 0.62 pF
XCd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9 $ 0.87 pF
XCd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 $ 0.54 pF
XCd4 d4 vss sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9 $ 0.28 pF, kept small beside the port for S22 near 4 GHz

* far-end termination (46 ohm with its heads), AC-coupled by 102 pF
* Below the line's delay the port sees this and the coils' resistance in series, so S22 at 0.1 GHz
* at slow, where the poly and the heads are high, sets its length.
XRtd drain_end back_end poly_resistor w=30 l=26.49 contacts=87 $ S22 -11.03 dB at 0.11 GHz (sparam bench at slow, extracted core)
XCtd back_end vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 102 pF, corner below the band

* low-end feed from OUT into the return's follower
XCblock out feed sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 $ 25 pF, the uniform line's divider
XRfeed feed sense_in poly_resistor w=1 l=780 contacts=2 $ lift 0 to 0.34 dB from 1 to 100 MHz (lowend bench, extracted core)

.ends reeline_drain
