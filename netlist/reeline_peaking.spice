* Cell peaking network

.subckt reeline_peaking xa xb cg vcas vss

* interstage coil (50 pH) damped by 25 ohm
* The plain cascode's own Gm pole is near 27 GHz at the slow corner, so Lp only has to stretch
* that. A coil of 1 nH or more narrows Gm below 12 GHz and drives the drain's real part negative.
Xlp xa xb coil l=50p
XRp xa xb sky130_fd_pr__res_generic_po w=4 l=2.05

* cascode gate coil (30 pH), series damping (5 ohm) and local bypass (5.1 pF)
* Above about 50 pH the drain's real part goes negative near 20 GHz at the fast corner.
Xlg cg damp coil l=30p
XRg damp bypass sky130_fd_pr__res_generic_po w=10 l=1.03
XCb bypass vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=3

* feed from VCAS (1 kohm)
XRf vcas bypass sky130_fd_pr__res_generic_po w=1 l=19.6
.ends reeline_peaking
