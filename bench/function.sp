Reeline tone gain from power-up
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies ramped from 0 V over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtee tee 0 pwl(0 0 10u {vdd})

* 50 ohm source, -30 dBm tone from 25 us
Vsrc src 0 sin(0 20m 1g 25u)
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 reeline

* Pace the steps with edges every 10 ps from just before the tone, because ngspice keeps one
* largest step for the whole run
Vpace pace 0 pulse(0 1 24.99u 0 0 10p 20p)
Rpace pace 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(src) v(p2) i(vtee)
tran 5p 25.016u 24.99u 10n
let cells_ma = -i(vtee)[0]*1e3
echo "cells_ma = $&cells_ma"
wrdata function.dat v(src) v(p2)
.endc
.end
