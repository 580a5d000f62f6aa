* Cascode gain cell

.subckt reeline_cell g xa xb cg d vss

* common source, about 63 mS at 7 mA (typical)
* 50 fingers of 5 um with the 25 drain strips inside
XM1 xa g vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50
+ ad=36.25 as=37.7 pd=264.5 ps=275.08

* cascode, same size as M1 so that its Vgs tracks the replica
XM2 d cg xb vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50
+ ad=36.25 as=37.7 pd=264.5 ps=275.08
.ends reeline_cell
