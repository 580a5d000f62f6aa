Reeline cell Gm
.include $ROOT/netlist/coil.spice
.include $ROOT/netlist/gate_resistance.spice
.include $ROOT/netlist/poly_resistor.spice
.include $ROOT/netlist/reeline_peaking.spice
.include $ROOT/netlist/reeline_core.spice

Vsupply vdd 0 {vdd}

* peaked cell 1, its drain held at VDD
Xpeaked pk_m1g pk_xa pk_xb pk_cg pk_drain
+ pk_vgb pk_xa2 pk_xb2 pk_cg2 vdd pk_vgb pk_xa3 pk_xb3 pk_cg3 vdd pk_vgb pk_xa4 pk_xb4 pk_cg4 vdd
+ pk_vgb pk_vcas pk_xr pk_xr vdd 0 reeline_core
Xpk_peak1 pk_xa pk_xb pk_cg_feed pk_vcas 0 reeline_peaking
Xpk_peak2 pk_xa2 pk_xb2 pk_cg2 pk_vcas 0 reeline_peaking
Xpk_peak3 pk_xa3 pk_xb3 pk_cg3 pk_vcas 0 reeline_peaking
Xpk_peak4 pk_xa4 pk_xb4 pk_cg4 pk_vcas 0 reeline_peaking
Vpk_drain vdd pk_drain 0

* plain cascode in cell 1, cascode gate on the bypassed VCAS
Xplain pl_m1g pl_x pl_x pl_cg pl_drain
+ pl_vgb pl_xa2 pl_xb2 pl_cg2 vdd pl_vgb pl_xa3 pl_xb3 pl_cg3 vdd pl_vgb pl_xa4 pl_xb4 pl_cg4 vdd
+ pl_vgb pl_vcas pl_xr pl_xr vdd 0 reeline_core
XCpl_bypass pl_vcas 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=3
Xpl_peak2 pl_xa2 pl_xb2 pl_cg2 pl_vcas 0 reeline_peaking
Xpl_peak3 pl_xa3 pl_xb3 pl_cg3 pl_vcas 0 reeline_peaking
Xpl_peak4 pl_xa4 pl_xb4 pl_cg4 pl_vcas 0 reeline_peaking
Vpl_drain vdd pl_drain 0

* gate resistance of the drawn gates, as in the top netlist
XRpk_gate pk_gate pk_m1g gate_resistance
XRpk_cascode pk_cg_feed pk_cg gate_resistance
XRpl_gate pl_gate pl_m1g gate_resistance
XRpl_cascode pl_vcas pl_cg gate_resistance

* 50 ohm drive, DC block and gate feed from VGB (1 kohm)
Vpk_source pk_source 0 dc 0 ac 1
Rpk_source pk_source pk_port 50
Cpk_block pk_port pk_feed 1n
XRpk_feed pk_vgb pk_feed poly_resistor w=1 l=19.6 contacts=2
Vpk_gate pk_feed pk_gate 0

Vpl_source pl_source 0 dc 0 ac 1
Rpl_source pl_source pl_port 50
Cpl_block pl_port pl_feed 1n
XRpl_feed pl_vgb pl_feed poly_resistor w=1 l=19.6 contacts=2
Vpl_gate pl_feed pl_gate 0

.control
set wr_singlescale
set wr_vecnames

* check both cells' bias
op
echo "gm: operating point"
let peaked_ma = 1000 * i(Vpk_drain)
let plain_ma = 1000 * i(Vpl_drain)
print peaked_ma plain_ma

* sweep Gm and input admittance
save pk_gate pl_gate Vpk_drain#branch Vpl_drain#branch Vpk_gate#branch
echo "gm: AC sweep"
ac dec 100 100meg 50g
let gm_peaked = i(Vpk_drain) / v(pk_gate)
let gm_plain = i(Vpl_drain) / v(pl_gate)
let yin_peaked = i(Vpk_gate) / v(pk_gate)
wrdata gm.dat gm_peaked gm_plain yin_peaked
.endc
.end
