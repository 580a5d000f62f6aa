* Reeline bias

* Every pfet in the bias is lvt, because pfet_01v8 needs more than 1 V of gate drive
* at ss, 1.62 V and -40 C. The vbp mirrors share one finger of 4 um by 1 um (10 uA).

.subckt reeline_bias_core vbp vdd vss
* pfet mirror
XMp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 50 uA, drain near VGB like the replica feed
XMp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 50 uA

* Cascode both nfets so that their drains sit near 0.25 V at any supply. Without this,
* Mn2's drain follows VDD, and drain-induced barrier lowering at L = 0.15 um makes
* gm times Rb drift by 15% across the corners instead of 3%.
XMc1 vbn vbn drain1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide, for a low Vgs
XMc2 vbp vbn drain2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equal to XMc1

* 1:4 pair with Rb
XMn1 drain1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
+ ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 50 uA at the replica's 28 uA/um
XMn2 drain2 vbn rb vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=4
+ ad=1.044 as=1.566 pd=8.36 ps=12.54 $ four fingers of XMn1
XRb rb vss sky130_fd_pr__res_generic_po w=1 l=38 $ about 1.9 kohm, 50 uA at typical

* start-up
XMs1 start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, 0.6 to 2.1 uA
XMs2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls start low once the core runs
XMs3 vbp start vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from vbp into vbn
.ends reeline_bias_core

* Fingers stay at the cell's 5 um, because the model's width bins give a 5.2 um finger
* about 4% more current per um at this bias. The replica is therefore 3/50 of a cell.
.subckt reeline_bias_replica vgb vcas xr vbp vdd vss
XMpr vgb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=42
+ ad=24.36 as=25.52 pd=180.2 ps=188.8 $ 8.4 x XMp1, 0.43 mA at typical
XM2r vgb vcas xr vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 of the cell's 50 fingers
XM1r xr vgb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3 of the cell's 50 fingers
.ends reeline_bias_replica

.subckt reeline_bias_amplifier vcas target sense vbp vdd vss
* input pair
XMt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA
* The pair's bulk is tied to vdd so that body effect lifts the tail, which keeps the
* pair saturated at ff and 85 C.
XMia fold_a target tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gm/Id 14 to 18
XMib fold_b sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gm/Id 14 to 18

* folding sinks and nfet cascodes
XMsa fold_a vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA
XMsb fold_b vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA
XMca mirror vcn fold_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, short for a low folding node
XMcb vcas vcn fold_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMca

* Low-voltage cascode load. VCAS sits at 1.26 V with 1.62 V at slow_cold, so the two
* pfets share about 0.36 V and are made wide for a saturation voltage near 0.1 V.
XMpa mirror vcp load_a load_a sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ bulk at source, for a low Vsg
XMpb vcas vcp load_b load_b sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ bulk at source, for a low Vsg
XMla load_a mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ wide for 0.1 V of saturation, long for matching
XMlb load_b mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 $ equal to XMla

* bias lines
XMb1 vsink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMb2 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of one sink
XMb3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMb4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, folding nodes at 0.26 to 0.39 V
XMb5 vcp vsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
XMb6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ loads at 0.14 to 0.21 V across corners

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
Xcore vbp vdd vss reeline_bias_core
Xreplica vgb vcas xr vbp vdd vss reeline_bias_replica
Xamplifier vcas target sense vbp vdd vss reeline_bias_amplifier
Xdivider target vdd vss reeline_bias_divider
.ends reeline_bias
