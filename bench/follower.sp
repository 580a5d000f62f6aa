Reeline gate return follower at the amplifier's bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $TOP

* The runner copies the follower twice from the top netlist, each copy with the kit passives that
* hold its input, and takes VGB from the cell bench.
.include $FOLLOWER_ELEMENTS

Vsupply vdd 0 {vdd}
Vvgb vgb 0 dc $VGB
Vquiet quiet 0 dc $VGB

* Test currents, into the first copy's input and into the second copy's output
* The first copy's output is open, so v(gain_out) / v(gain_in) is the open-circuit gain, and
* v(zout_out) is the output impedance with the input held by its own source impedance.
Igain 0 gain_in dc 0 ac 1
Izout 0 zout_out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save gain_in gain_out zout_out
ac dec 20 0.1meg 10g
wrdata $FOLLOWER_OUTPUT gain_in gain_out zout_out
.endc
.end
