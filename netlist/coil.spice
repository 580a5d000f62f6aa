* Lumped coil

.subckt coil a b l=2.5n q=10
* Loss is set by Q at 4 GHz and held flat in frequency, which is pessimistic below 4 GHz. It
* sits after node m, with the metal-5 tempco, so that a testbench can read its DC drop.
L1 a m {l}
R1 m b {6.2831853*4e9*l/q} tc1=3.5e-3
.ends coil
