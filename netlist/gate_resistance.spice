* Drawn gate resistance

* The kit's models carry no gate resistance, so this stands for one drawn M1 or M2 gate (3.8 ohm):
* 50 poly fingers of 5 um contacted on both ends (2.68 ohm), their poly contacts (0.81 ohm) and
* the bars (0.33 ohm).
.subckt gate_resistance line gate
XR line gate sky130_fd_pr__res_generic_po w=9 l=0.72 $ 3.86 ohm
.ends gate_resistance
