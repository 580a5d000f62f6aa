* Gate termination return follower

* The tail and the output sink take their gates from VGB, so the follower's currents follow the
* cells' and it draws nothing from VGB itself. Its offset moves every cell's current by about 0.9%
* a millivolt (the cells' gm/Id is near 9), so the pair is large and the output device runs at the
* loads' Vsg.
.subckt reeline_return in out vgb vdd vss
* input pair and tail
XMt tail vgb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 uA at typical
XMa mirror out tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ lvt near weak inversion, for the tail's headroom
XMb drive in tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 $ equal to XMa

* mirror load
XMla mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 $ long for the first stage's gain
XMlb drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74 $ equal to XMla

* output stage
* No compensation capacitor is needed, because the output drives the return's low impedance and
* its pole lies far above the drive node's. A wider XMo would add gm but raise the output's
* inductance with its gate capacitance.
XMo out drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short, so its Vsg meets the long loads' within 0.5 mV
XMs out vgb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 uA at typical

* estimated wire loads, about 40 um of met1 at each inner node and 60 um at the input
* Remove these once the follower is drawn, because its extraction carries its own.
XWtail tail vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWmirror mirror vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWdrive drive vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XWin in vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
.ends reeline_return
