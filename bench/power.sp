Reeline supply power after power-up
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
save vdd i(vdd) i(vtee) v(xdut.xbody.vgb) v(xdut.xbody.vcas)
+ i(l.xdut.xbody.xdrain.xdrain1.l2) i(l.xdut.xbody.xdrain.xdrain2.l2) i(l.xdut.xbody.xdrain.xdrain3.l2) i(l.xdut.xbody.xdrain.xdrain4.l2)
+ @m.xdut.xbody.xreturn.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbody.xreturn.xms.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 20n

* Average the settled currents over the last 5 us
meas tran supply_v avg v(vdd) from=25u to=30u
meas tran bias_a avg i(vdd) from=25u to=30u
meas tran tee_a avg i(vtee) from=25u to=30u
meas tran vgb_v avg v(xdut.xbody.vgb) from=25u to=30u
meas tran vcas_v avg v(xdut.xbody.vcas) from=25u to=30u
let power_mw = -1000 * supply_v * (bias_a + tee_a)

* Split the gate return's follower from the bias branches
* The follower's tail and sink carry all of its supply current, because its gates draw none.
meas tran tail_a avg @m.xdut.xbody.xreturn.xmt.msky130_fd_pr__nfet_01v8[id] from=25u to=30u
meas tran sink_a avg @m.xdut.xbody.xreturn.xms.msky130_fd_pr__nfet_01v8[id] from=25u to=30u
let return_ma = 1000 * (tail_a + sink_a)
let bias_ma = -1000 * bias_a - return_ma

* Split the drain-line current between the cells
* Each drain coil carries the sum of the cells to its left, flowing toward them.
meas tran line1_a avg i(l.xdut.xbody.xdrain.xdrain1.l2) from=25u to=30u
meas tran line2_a avg i(l.xdut.xbody.xdrain.xdrain2.l2) from=25u to=30u
meas tran line3_a avg i(l.xdut.xbody.xdrain.xdrain3.l2) from=25u to=30u
meas tran line4_a avg i(l.xdut.xbody.xdrain.xdrain4.l2) from=25u to=30u
let cell1_ma = -1000 * line1_a
let cell2_ma = 1000 * (line1_a - line2_a)
let cell3_ma = 1000 * (line2_a - line3_a)
let cell4_ma = 1000 * (line3_a - line4_a)
print power_mw bias_ma return_ma cell1_ma cell2_ma cell3_ma cell4_ma vgb_v vcas_v
.endc
.end
