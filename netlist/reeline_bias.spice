* Reeline bias

* Every pfet in the bias but the OTA's loads is lvt, because pfet_01v8 needs more than 1 V of gate
* drive at ss, 1.62 V and -40 C. The vbp mirrors share one finger of 4 um by 1 um (10 uA).

.subckt reeline_bias_core vbp start vdd vss
* pfet mirror
XMp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=14
+ ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 140 uA, matched with XMp2 and XMpr
XMp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=14
+ ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 140 uA

* Cascode both nfets so that their drains hold still at any supply. Without this, Mn2's drain
* follows VDD, and drain-induced barrier lowering at L = 0.15 um makes gm times Rb drift by 15%
* across the corners instead of 3%. Each cascode's Vgs sets the Vds of the nfet below it, so they
* are wide lvt devices in weak inversion, and XMc2 runs at a quarter of XMc1's density because
* Mn2 also loses I x Rb.
XMc1 vbn vbn drain1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 0.5 um long for matching
XMc2 vbp vbn drain2 vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.3 ps=349.9 $ four times XMc1 at the same current

* 1:32 pair with Rb
* The pair's Vth mismatch against I x Rb sets the cell current's spread, so Mn1 is a whole finger
* at 140 uA and the 1:32 ratio raises I x Rb to about 0.19 V. Both keep L = 0.15 um and the cell's
* 5 um finger so that their gm tracks the cells.
XMn1 drain1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 28 uA/um, the cells' density
XMn2 drain2 vbn rb vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 32 fingers of XMn1, common centroid
XRb rb vss sky130_fd_pr__res_generic_po w=4 l=110 $ about 1.3 kohm, 440 um2 for 0.6% matching

* start-up
XMs1 start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 0.6 to 2.1 uA
XMs2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls start low once the core runs
XMs3 vbp start vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from vbp into vbn
.ends reeline_bias_core

* Fingers stay at the cell's 5 um, because the model's width bins give a 5.2 um finger
* about 4% more current per um at this bias. The replica is therefore 4/50 of a cell.
.subckt reeline_bias_replica vgb vcas xr vbp vdd vss
XMpr vgb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=1 nf=56
+ ad=32.48 as=33.64 pd=240.2 ps=248.8 $ 4 x XMp2, 0.57 mA at typical
XM2r vgb vcas xr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 of the cell's 50 fingers, in the cells' M2 array
XM1r xr vgb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 4 of the cell's 50 fingers, in the cells' M1 array
.ends reeline_bias_replica

.subckt reeline_bias_amplifier vcas target sense vbp vdd vss
* input pair
* The tail sets the slew of VCAS into its 45 pF (Cc and the four cascode-gate bypasses).
XMt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA, 0.9 V/us
* The pair's bulk is tied to vdd so that body effect lifts the tail, which keeps the
* pair saturated at ff and 85 C.
XMia fold_a target tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gm/Id 14 to 18
XMib fold_b sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gm/Id 14 to 18

* folding sinks and nfet cascodes
XMsa fold_a vsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 40 uA, wide for a low saturation voltage
XMsb fold_b vsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 40 uA
XMca mirror vcn fold_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, short for a low folding node
XMcb vcas vcn fold_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ equal to XMca

* Low-voltage cascode load
* VCAS sits at 1.26 V with 1.62 V at slow_cold, so XMlb and XMpb share about 0.36 V. The loads
* are pfet_01v8, whose larger Vsg leaves room for XMla and XMpa in series on the mirror side at
* ff and 85 C.
XMpa mirror vcp load_a load_a sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ bulk at source, for a low Vsg
XMpb vcas vcp load_b load_b sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ bulk at source, for a low Vsg
XMla load_a mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 20 uA, long for matching
XMlb load_b mirror vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ equal to XMla

* bias lines
XMb1 vsink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMb2 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ a quarter of one sink
XMb3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMb4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=3
+ ad=0.232 as=0.232 pd=2.18 ps=2.18 $ long, folding nodes at 0.17 to 0.33 V

* cascode load bias
* XMb6 copies XMpa at the loads' current density, so the loads' Vds equals the drop across
* XRcp, about 0.17 V at typical. The drop is a vbp mirror current in the same poly as Rb, so it
* scales with the core's I x Rb and rises with temperature like the loads' saturation voltage.
XMb5 vcp vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 uA
XMb6 vcp vcp vcp_source vcp_source sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ half of XMpa, bulk at source
XRcp vdd vcp_source sky130_fd_pr__res_generic_po w=0.5 l=130 $ about 12.5 kohm

* VCAS bypass, the loop's dominant pole
XCc vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 $ 25 pF
.ends reeline_bias_amplifier

* Five equal segments put the tap at VDD/5 with 10 uA at 1.8 V.
.subckt reeline_bias_divider target vdd vss
XR1 vdd tap1 vss sky130_fd_pr__res_high_po w=0.69 l=70
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=70
XR3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=70
XR4 tap3 target vss sky130_fd_pr__res_high_po w=0.69 l=70
XR5 target vss vss sky130_fd_pr__res_high_po w=0.69 l=70
.ends reeline_bias_divider

.subckt reeline_bias vgb vcas xr sense vdd vss
Xcore vbp start vdd vss reeline_bias_core
Xreplica vgb vcas xr vbp vdd vss reeline_bias_replica
Xamplifier vcas target sense vbp vdd vss reeline_bias_amplifier
Xdivider target vdd vss reeline_bias_divider

* start-up of VCAS
* While start is high, lift VCAS toward VDD - Vth and hold xr at ground. Before the replica
* conducts, xr floats up with the supply through the sense gate and would drive VCAS down, and
* VGB would run ahead of VCAS into the gate line.
XMs4 vdd start vcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once the core runs
XMs5 xr start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once the core runs
.ends reeline_bias
