Reeline output 1 dB compression at 1 GHz
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* 50 ohm source, amplitude set for each step
Vsrc src 0 sin(0 0 1g 0)
Xports src p1 in tee_out p2 tee test_ports
Xdut in out vdd 0 reeline

* Drain current into OUT
* It is read here and not at Vtee, because the tee's 10 uH holds its operating-point current
* through a step, while the rise of the drain's mean current under drive comes through the 1 nF.
Vdrain tee_out out 0

.control
set wr_singlescale
set wr_vecnames
save v(src) v(p2) v(vdd) v(tee) i(vdd) i(vtee) i(vdrain)
* each M2's drain, source and gate, for its peak voltages
save xdut.xbody.d1 xdut.xbody.d2 xdut.xbody.d3 xdut.xbody.d4 xdut.xb1 xdut.xb2
+ xdut.xb3 xdut.xb4 xdut.xbody.cg1 xdut.xbody.cg2 xdut.xbody.cg3 xdut.xbody.cg4
shell rm -f p1db_steps.txt

* Check the bias of the starting point
op
let cells_ma = -i(vtee)*1e3
echo "cells_ma = $&cells_ma"

* Step the available input power in 2 dB steps
* Each step's file holds time, v(src), v(p2), v(vdd) with i(vdd), v(tee) with i(vdrain), then each
* M2's drain, source and gate. p1db_steps.txt lists the files from the lowest step up.
foreach pin -24 -20 -16 -12 -10 -8 -6 -4 -2 0 2 4 6
  let amplitude = 2*sqrt(0.1*10^($pin/10))
  alter @vsrc[sin] = [ 0 $&amplitude 1g 0 ]
  tran 5p 20n 0 5p
  set file = p1db_{$pin}dbm.dat
  wrdata $file v(src) v(p2) v(vdd) i(vdd) v(tee) i(vdrain)
  + v(xdut.xbody.d1) v(xdut.xbody.d2) v(xdut.xbody.d3) v(xdut.xbody.d4)
  + v(xdut.xb1) v(xdut.xb2) v(xdut.xb3) v(xdut.xb4)
  + v(xdut.xbody.cg1) v(xdut.xbody.cg2) v(xdut.xbody.cg3) v(xdut.xbody.cg4)
  echo $file >> p1db_steps.txt
end
.endc
.end
