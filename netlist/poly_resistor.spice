* Poly resistor with its contact heads

* The kit's res_generic_po is rsh x l / w alone. Each end's licon row is a separate resistance,
* the kit's rcp1 per contact with its own tempco, so it follows the corner's res high and low.
* The kit's generator draws (w - 0.14) / 0.34 contacts across each end, at least one, and every
* instance states its count.
.subckt poly_resistor a b w=1 l=1 contacts=1
Rhead_a a body_a {rcp1/contacts} tc1={tc1rcgp} tc2={tc2rcgp}
XR body_a body_b sky130_fd_pr__res_generic_po w={w} l={l}
Rhead_b body_b b {rcp1/contacts} tc1={tc1rcgp} tc2={tc2rcgp}
.ends poly_resistor
