Reeline line passives at the corner
.include $SIGNOFF_HEADER
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/poly_resistor.spice

* The runner copies each element from the top netlist between its probe node and ground.
.include passives_elements.spice

.control
set wr_singlescale
set wr_vecnames

* Drive every probe at 1 GHz
* A resistor reads as Re(Z), a pad as Im(Y) / omega and a coil as R + j omega L.
ac lin 1 1g 1g
wrdata passives.dat $PASSIVE_PROBES
.endc
.end
