* Cell peaking network

.subckt reeline_peaking xa xb cg vcas vss

* interstage coil (70 pH) damped by 80 ohm
* The shunt resistor sets the Gm peak at the fast corner, where the cascode source is least damped
* (0.76 dB at 27 GHz with 80 ohm, about 1.3 dB with 150 ohm). A resistor in series with Lp would
* carry the cell current and cost more bandwidth at slow for the same peak.
Xlp xa xb coil l=70p
XRp xa xb poly_resistor w=4 l=6.64 contacts=11

* cascode gate coil (20 pH), series damping (1 ohm) and local bypass (3.4 pF)
* The drawn gate's 3.8 ohm already damps this loop. Every ohm added here raises the cascode's
* source impedance and lowers the Gm edge at slow, so Rg is kept at 1 ohm.
* A 5.1 pF bypass left the drain's real part at 0.02 ohm near 7 GHz at slow and 6.8 pF drove it
* negative, so the bypass is two units.
Xlg cg damp coil l=20p
XRg damp bypass poly_resistor w=20 l=0.415 contacts=58
XCb bypass vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=2

* feed from VCAS (1 kohm)
XRf vcas bypass poly_resistor w=1 l=19.6 contacts=2
.ends reeline_peaking
