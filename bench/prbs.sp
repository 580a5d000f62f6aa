Reeline PRBS eye on transistors
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/prbs_source.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* PRBS through the 50 ohm source, the DC block and the bias tee into 50 ohm
Xsource src prbs_source
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 reeline

* Gear integration, because the trapezoidal rule lost its step at 20 ns at the slow corner
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(src) v(p2)

* The operating point holds the source at the pattern's mean, so nothing is stepped at time 0
tran 2p 47.625n 0 2p
wrdata prbs.dat v(src) v(p2)
.endc
.end
