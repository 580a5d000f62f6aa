Reeline start-up from a supply ramp of any length
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* The ramp time comes from the corner's parameter ramp.
.csparam ramp = {ramp}
.csparam stop = {ramp + 30u}

* Supplies ramped from 0 V
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vtee tee 0 pwl(0 0 {ramp} {vdd})

* Quiet 50 ohm ports
Vsrc src 0 0
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 reeline

.control
set wr_singlescale
set wr_vecnames
echo "startup_ramp: supply ramp of $&ramp s"
save i(l.xdut.xbody.xdrain.xdrain4.l2)
tran 10n $&stop 0 20n

* Take the mean cell current from the drain coil at OUT, which carries all four
let i_cell = -i(l.xdut.xbody.xdrain.xdrain4.l2) / 4
wrdata startup.dat i_cell
.endc
.end
