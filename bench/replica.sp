Reeline replica loop gain, target step and bias headroom
.include $ROOT/netlist/reeline.spice
.include $ROOT/netlist/reeline_bias.spice
.include $ROOT/bench/fixture.spice

Vdd vdd 0 {vdd}
Vtee tee 0 {vdd}

* Break the loop between xr and sense outside the core, closed at DC through Lclose
Vsource source 0 0
Xports source p1 in out p2 tee test_ports
Xdut in out vdd 0 xb1 xb2 xb3 xb4 xr sense reeline_body
Lclose xr sense 1e6
Cinject sense inject 1
Vinject inject 0 dc 0 ac 1

* Load the return with a copy of the sense device
XMdummy dummy_drain xr dummy_source vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
Vdummy_source dummy_source 0 0
Vdummy_drain dummy_drain 0 0

* Build a closed-loop copy whose target steps by 10 mV at 2 us
* A source in series from sense to xr raises xr by its value once the loop settles, which is the
* same as a step of the divider tap.
Vsource_step source_step 0 0
Xports_step source_step p1_step in_step out_step p2_step tee test_ports
Xstep in_step out_step vdd 0 xb1_step xb2_step xb3_step xb4_step xr_step sense_step reeline_body
Vstep xr_step sense_step pwl(0 0 2u 0 2.01u 10m)

* Copy the bias as a schematic for its operating point
* Device probes reach no further than a schematic, and the core is simulated from its
* extracted netlist. The top draws no DC current from VGB or VCAS, so the unloaded copy has the
* same operating point as the core.
Xcopy vgb_copy vcas_copy xr_copy xr_copy vdd 0 reeline_bias

.control
set wr_singlescale
set wr_vecnames

* Find the operating point and bias the dummy like the sense device
echo "replica: operating point"
op
let vcas = v(xdut.vcas)
let vgb = v(xdut.vgb)
let xr_v = v(xr)
alter vdummy_source dc = v(xcopy.xamplifier.tail)
alter vdummy_drain dc = v(xcopy.xamplifier.fold_b)
echo "vcas = $&vcas"
echo "vgb = $&vgb"
echo "xr = $&xr_v"

* Record Vds and Vdsat of every bias transistor
* The start-up switches XMs1 to XMs5 sit in triode or off once the core runs, so they are left out.
* ngspice gives both values in each device's own sense, source to drain for a pfet.
let vds_xmp1 = @m.xcopy.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmp1 = @m.xcopy.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmp2 = @m.xcopy.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmp2 = @m.xcopy.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmc1 = @m.xcopy.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_xmc1 = @m.xcopy.xcore.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_xmc2 = @m.xcopy.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat_xmc2 = @m.xcopy.xcore.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_xmn1 = @m.xcopy.xcore.xmn1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmn1 = @m.xcopy.xcore.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmn2 = @m.xcopy.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmn2 = @m.xcopy.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmpr = @m.xcopy.xreplica.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmpr = @m.xcopy.xreplica.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xm2r = @m.xcopy.xreplica.xm2r.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xm2r = @m.xcopy.xreplica.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xm1r = @m.xcopy.xreplica.xm1r.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xm1r = @m.xcopy.xreplica.xm1r.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmt = @m.xcopy.xamplifier.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmt = @m.xcopy.xamplifier.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmia = @m.xcopy.xamplifier.xmia.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmia = @m.xcopy.xamplifier.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmib = @m.xcopy.xamplifier.xmib.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmib = @m.xcopy.xamplifier.xmib.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmsa = @m.xcopy.xamplifier.xmsa.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmsa = @m.xcopy.xamplifier.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmsb = @m.xcopy.xamplifier.xmsb.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmsb = @m.xcopy.xamplifier.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmca = @m.xcopy.xamplifier.xmca.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmca = @m.xcopy.xamplifier.xmca.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmcb = @m.xcopy.xamplifier.xmcb.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmcb = @m.xcopy.xamplifier.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmpa = @m.xcopy.xamplifier.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmpa = @m.xcopy.xamplifier.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmpb = @m.xcopy.xamplifier.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmpb = @m.xcopy.xamplifier.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmla = @m.xcopy.xamplifier.xmla.msky130_fd_pr__pfet_01v8[vds]
let vdsat_xmla = @m.xcopy.xamplifier.xmla.msky130_fd_pr__pfet_01v8[vdsat]
let vds_xmlb = @m.xcopy.xamplifier.xmlb.msky130_fd_pr__pfet_01v8[vds]
let vdsat_xmlb = @m.xcopy.xamplifier.xmlb.msky130_fd_pr__pfet_01v8[vdsat]
let vds_xmb1 = @m.xcopy.xamplifier.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmb1 = @m.xcopy.xamplifier.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmb2 = @m.xcopy.xamplifier.xmb2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmb2 = @m.xcopy.xamplifier.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmb3 = @m.xcopy.xamplifier.xmb3.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmb3 = @m.xcopy.xamplifier.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_xmb4 = @m.xcopy.xamplifier.xmb4.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmb4 = @m.xcopy.xamplifier.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmb5 = @m.xcopy.xamplifier.xmb5.msky130_fd_pr__nfet_01v8[vds]
let vdsat_xmb5 = @m.xcopy.xamplifier.xmb5.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xmb6 = @m.xcopy.xamplifier.xmb6.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_xmb6 = @m.xcopy.xamplifier.xmb6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata headroom.dat vds_xmp1 vdsat_xmp1 vds_xmp2 vdsat_xmp2 vds_xmc1 vdsat_xmc1 vds_xmc2 vdsat_xmc2
+ vds_xmn1 vdsat_xmn1 vds_xmn2 vdsat_xmn2 vds_xmpr vdsat_xmpr vds_xm2r vdsat_xm2r vds_xm1r
+ vdsat_xm1r vds_xmt vdsat_xmt vds_xmia vdsat_xmia vds_xmib vdsat_xmib vds_xmsa vdsat_xmsa vds_xmsb
+ vdsat_xmsb vds_xmca vdsat_xmca vds_xmcb vdsat_xmcb vds_xmpa vdsat_xmpa vds_xmpb vdsat_xmpb
+ vds_xmla vdsat_xmla vds_xmlb vdsat_xmlb vds_xmb1 vdsat_xmb1 vds_xmb2 vdsat_xmb2 vds_xmb3
+ vdsat_xmb3 vds_xmb4 vdsat_xmb4 vds_xmb5 vdsat_xmb5 vds_xmb6 vdsat_xmb6

* Sweep the return ratio
echo "replica: loop gain"
save v(xr) v(sense)
ac dec 20 10 1g
let loop = -v(xr)/v(sense)
wrdata replica.dat loop

* Shrink the break parts before the step, because the 1 MH inductor stalls the time step
alter lclose = 1e-9
alter cinject = 1e-12

* Step the target
echo "replica: target step"
save v(xr_step)
tran 2n 12u
wrdata replica_step.dat v(xr_step)
.endc
.end
