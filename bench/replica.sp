Reeline replica loop gain and target step
.include $ROOT/netlist/reeline_bias.spice

* Model the gate line behind its 1 kohm feed and 100 pF bypass
.subckt gate_line_load vgb vss
XRfeed vgb line sky130_fd_pr__res_generic_po w=2 l=40
XCbypass line vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56
XM1g1 vss line vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
XM1g2 vss line vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
XM1g3 vss line vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
XM1g4 vss line vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
.ends gate_line_load

* Model one cascode gate feed. Lg is left out, because it is a short at loop frequencies.
.subckt cascode_gate_load vcas vss
XRfeed vcas gate sky130_fd_pr__res_generic_po w=1 l=39
XCbypass gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 m=3
XM2g vss gate vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08
.ends cascode_gate_load

Vdd vdd 0 {vdd}

* Break the loop at the sense gate and close it at DC through Lclose
Xbias vgb vcas xr sense vdd 0 reeline_bias
Lclose xr sense 1e6
Cinject sense inject 1
Vinject inject 0 dc 0 ac 1

* Load the return node with a copy of the sense device
XMdummy dummy_drain xr dummy_source vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Vdummy_source dummy_source 0 0
Vdummy_drain dummy_drain 0 0

* Load VGB and VCAS
Xgate_line vgb 0 gate_line_load
Xcascode1 vcas 0 cascode_gate_load
Xcascode2 vcas 0 cascode_gate_load
Xcascode3 vcas 0 cascode_gate_load
Xcascode4 vcas 0 cascode_gate_load

* Build a closed-loop copy whose divider tap steps by 10 mV at 2 us
Xcore_step vbp_step vdd 0 reeline_bias_core
Xreplica_step vgb_step vcas_step xr_step vbp_step vdd 0 reeline_bias_replica
Xamplifier_step vcas_step target_step xr_step vbp_step vdd 0 reeline_bias_amplifier
Xdivider_step tap_step vdd 0 reeline_bias_divider
Vstep target_step tap_step pwl(0 0 2u 0 2.01u 10m)
Xgate_line_step vgb_step 0 gate_line_load
Xcascode1_step vcas_step 0 cascode_gate_load
Xcascode2_step vcas_step 0 cascode_gate_load
Xcascode3_step vcas_step 0 cascode_gate_load
Xcascode4_step vcas_step 0 cascode_gate_load

.control
set wr_singlescale
set wr_vecnames

* Find the operating point and bias the dummy like the sense device
echo "replica: operating point"
op
let vcas_op = v(vcas)
let vgb_op = v(vgb)
let xr_op = v(xr)
alter vdummy_source dc = v(xbias.xamplifier.tail)
alter vdummy_drain dc = v(xbias.xamplifier.fold_b)
echo "vcas = $&vcas_op"
echo "vgb = $&vgb_op"
echo "xr = $&xr_op"

* Sweep the return ratio
echo "replica: loop gain"
save v(xr) v(sense)
ac dec 20 10 1g
let loop = -v(xr)/v(sense)
wrdata replica.dat loop
let loop_db = db(loop)
meas ac loop_dc_db find loop_db at=10
echo "loop_dc_db = $&loop_dc_db"

* Shrink the break parts before the step, because the 1 MH inductor stalls the time step
alter lclose = 1e-9
alter cinject = 1e-12

* Step the target
echo "replica: target step"
save v(xr_step) v(vcas_step)
tran 2n 12u
wrdata replica_step.dat v(xr_step)
.endc
.end
