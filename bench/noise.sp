Reeline noise figure at 1 GHz
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* 50 ohm ports
Vsrc src 0 dc 0 ac 1
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 reeline

.control
set wr_singlescale
set wr_vecnames

* Check the bias before trusting .noise
op
let cells_ma = -i(vtee)*1e3
echo "cells_ma = $&cells_ma"

noise v(p2) vsrc lin 60 0.1g 6g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
