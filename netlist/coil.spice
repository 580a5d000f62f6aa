* Lumped coils

.subckt coil a b l=2.5n q=10
* Loss is set by Q at 4 GHz and held flat in frequency, which is pessimistic below 4 GHz. It
* sits after node m, with the metal-5 tempco, so that a testbench can read its DC drop.
L1 a m {l}
R1 m b {6.2831853*4e9*l/q} tc1=3.5e-3
.ends coil

.subckt centre_tapped_coil a tap b l1=1.25n l2=1.25n k=0 q=10
* The coupling is written as the exact T equivalent, arms of l1 + M and l2 + M and -M to the tap,
* because ngspice's transient with K lost the operating point at the larger compression steps.
* Each half's loss counts its share of M, so that the whole coil, end to end, has the Q of q at
* 4 GHz whatever k is.
L1 a m1 {l1 + k*sqrt(l1*l2)}
R1 m1 t {6.2831853*4e9*(l1 + k*sqrt(l1*l2))/q} tc1=3.5e-3
L2 t m2 {l2 + k*sqrt(l1*l2)}
R2 m2 b {6.2831853*4e9*(l2 + k*sqrt(l1*l2))/q} tc1=3.5e-3
Lm tap t {-k*sqrt(l1*l2)}
.ends centre_tapped_coil
