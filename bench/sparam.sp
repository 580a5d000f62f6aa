Reeline S-parameters
.include $ROOT/netlist/reeline.spice
.include $ROOT/bench/fixture.spice

* Supplies
Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* Port 1 with its DC block
Vport1 source1 0 dc 0 ac 1
Rport1 source1 p1 50
Xblock p1 in dc_block

* Port 2 behind the bias tee
Vport2 source2 0 dc 0 ac 0
Rport2 source2 p2 50
Xtee out p2 tee bias_tee

Xdut in out vdd 0 reeline

.control
set wr_singlescale
set wr_vecnames

* Check the bias
op
echo "sparam: operating point"
let cells_ma = -1000 * i(vtee)
let vgb_v = v(xdut.xbody.vgb)
let vcas_v = v(xdut.xbody.vcas)
print cells_ma vgb_v vcas_v
wrdata sparam_bias.dat cells_ma vgb_v vcas_v

* Drive port 1
save p1 p2
echo "sparam: forward sweep"
ac dec 200 100meg 20g
wrdata sparam_fwd.dat v(p1) v(p2)

* Drive port 2, port 1 quiet
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
echo "sparam: reverse sweep"
ac dec 200 100meg 20g
wrdata sparam_rev.dat v(p1) v(p2)
.endc
.end
