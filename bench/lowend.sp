Reeline low end
.include $ROOT/netlist/reeline.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* Coupling parts far below the band
* The block's 10 uF against 100 ohm and the tee's 10 mH against 50 ohm put their corners near
* 160 Hz and 800 Hz, three decades under the 1 MHz from which the lift is read, so that the chip
* alone sets the low end. The sweep starts at 10 kHz for the datasheet's plot.
Vport1 source1 0 dc 0 ac 1
Rport1 source1 p1 50
Cblock p1 in 10u
Ltee tee out 10m
Ctee out p2 10u
Rport2 p2 0 50

Xdut in out vdd 0 reeline

.control
set wr_singlescale
set wr_vecnames
save p2
echo "lowend: forward sweep"
ac dec 50 10k 20g
wrdata lowend.dat v(p2)
.endc
.end
