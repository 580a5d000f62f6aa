* Cell peaking network

.subckt reeline_peaking xa xb cg vcas vss

* interstage coil (70 pH) damped by 108 ohm with its heads
* The shunt resistor sets the Gm peak at the fast corner, where the cascode source is least damped.
* It is drawn narrow, so that its heads (58 of its 108 ohm at typical) carry the contacts' wide
* corner spread: 149 ohm at the slow corner lifts its Gm edge, and 64 ohm at the fast corner
* holds its Gm peak near 0.7 dB. A resistor in series with Lp would carry the cell current and
* cost more bandwidth at slow for the same peak.
Xlp xa xb coil l=70p
XRp xa xb poly_resistor w=2 l=2 contacts=5

* cascode gate coil (20 pH), series damping (1.8 ohm with its heads) and local bypass (3.4 pF)
* The drawn gate's 3.8 ohm already damps this loop. Every ohm added here raises the cascode's
* source impedance and lowers the Gm edge at slow, so Rg is drawn 100 um wide at the generator's
* least length, where its 293 contacts an end leave 1.0 ohm of heads.
* A 5.1 pF bypass left the drain's real part at 0.02 ohm near 7 GHz at slow and 6.8 pF drove it
* negative, so the bypass is two units.
Xlg cg damp coil l=20p
XRg damp bypass poly_resistor w=100 l=1.65 contacts=293
XCb bypass vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=2

* feed from VCAS (1 kohm with its heads)
XRf vcas bypass poly_resistor w=1 l=16.7 contacts=2
.ends reeline_peaking
