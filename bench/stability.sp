Reeline ring after a kick into each cascode source
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies ramped from 0 V over 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtee tee 0 pwl(0 0 10u {vdd})

* Quiet 50 ohm ports
Vsrc src 0 0
Xports src p1 in out p2 tee test_ports
Xdut in out vdd 0 xb1 xb2 xb3 xb4 xr xr reeline_body

* Kick each cascode source with 2 fC, 20 ns apart
* Each kick is a 2 mA triangle 2 ps wide and zero outside it.
Ikick1 0 xb1 pwl(30u 0 30.000001u 2m 30.000002u 0)
Ikick2 0 xb2 pwl(30.02u 0 30.020001u 2m 30.020002u 0)
Ikick3 0 xb3 pwl(30.04u 0 30.040001u 2m 30.040002u 0)
Ikick4 0 xb4 pwl(30.06u 0 30.060001u 2m 30.060002u 0)

* Kick the gate return's follower at its gain node and at its output
* Its gain node drifts by a few millivolts for tens of nanoseconds while the return settles, so
* the ring is read at its output and input instead.
Ikick5 0 xdut.xreturn.drive pwl(30.08u 0 30.080001u 2m 30.080002u 0)
Ikick6 0 xdut.return pwl(30.10u 0 30.100001u 2m 30.100002u 0)

* Pace the steps with edges every 10 ps from just before the first kick, because ngspice keeps
* one largest step for the whole run
Vpace pace 0 pulse(0 1 29.99u 0 0 10p 20p)
Rpace pace 0 1k

.control
set wr_singlescale
set wr_vecnames
save out xb1 xb2 xb3 xb4 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.cg1 xdut.cg2 xdut.cg3 xdut.cg4
+ xdut.return xdut.sense_in
tran 5p 30.12u 29.99u 10n
wrdata stability.dat v(out) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
+ v(xb1) v(xb2) v(xb3) v(xb4) v(xdut.cg1) v(xdut.cg2) v(xdut.cg3) v(xdut.cg4)
+ v(xdut.return) v(xdut.sense_in)
.endc
.end
