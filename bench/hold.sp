Reeline step held 2 us on transistors
.include $ROOT/netlist/reeline.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* Incident wave stepped from -5 to +5 mV at 1 ns, a raised cosine over 30 ps sampled every 5 ps
* as in the PRBS source, written as the open-circuit voltage behind 50 ohm (twice the incident)
* The step is small because the gain rises toward 25 at the low end, and a larger output step
* would take the drains out of their headroom.
Vsource src 0 pwl(0 -0.01 1n -0.01 1.005n -0.00866 1.01n -0.005 1.015n 0 1.02n 0.005 1.025n 0.00866 1.03n 0.01)
Rsource src p1 50 noisy=0
Rload p2 0 50 noisy=0

* Coupling parts large enough to leave the low end to the amplifier
* Over the 2 us held, the 100 uF input block (10 ms or more into the 50 ohm source and the gate
* line's DC path) droops under 0.02%, the 100 mH tee feed (2 ms against the 50 ohm load) under
* 0.1% and the 100 uF output coupling (5 ms) under 0.04%.
Cblock p1 in 100u
Ltee tee out 100m
Ctee out p2 100u
Xdut in out vdd 0 reeline

* Breakpoints every 10 ps for 5 ns from the edge, so that the lines' ringing is stepped finely,
* and not connected to the amplifier
Vpace pace 0 pulse(0 1 0.99n 0 0 10p 20p 250)
Rpace pace 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(p2)

* The operating point holds the source at its first level, so only the step moves the couplings
tran 5p 2.001u 0 0.1n
wrdata hold.dat v(p2)
.endc
.end
