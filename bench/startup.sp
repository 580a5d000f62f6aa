Reeline start-up from a supply ramp
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies ramped from 0 V over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtee tee 0 pwl(0 0 10u {vdd})

* Quiet 50 ohm ports
Vsrc src 0 0
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 reeline

.control
set wr_singlescale
set wr_vecnames
save i(l.xdut.xbody.xdrain.xdrain4.l2)
tran 10n 40u 0 20n

* Take the mean cell current from the drain coil at OUT, which carries all four
let i_cell = -i(l.xdut.xbody.xdrain.xdrain4.l2) / 4
wrdata startup.dat i_cell
.endc
.end
