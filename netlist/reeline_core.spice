* Reeline core

.include reeline_cell.spice
.include reeline_bias.spice

.subckt reeline_core g1 xa1 xb1 cg1 d1 g2 xa2 xb2 cg2 d2 g3 xa3 xb3 cg3 d3 g4 xa4 xb4 cg4 d4
+ vgb vcas xr sense vdd vss

* gain cells
Xcell1 g1 xa1 xb1 cg1 d1 vss reeline_cell
Xcell2 g2 xa2 xb2 cg2 d2 vss reeline_cell
Xcell3 g3 xa3 xb3 cg3 d3 vss reeline_cell
Xcell4 g4 xa4 xb4 cg4 d4 vss reeline_cell

* bias and replica
* The OTA's sense input is a port, so that the replica loop closes in the top and a testbench
* can break it outside the drawn core.
Xbias vgb vcas xr sense vdd vss reeline_bias
.ends reeline_core
