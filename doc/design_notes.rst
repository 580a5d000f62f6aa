Design notes
============

Each note records a failure met while the design was built and drawn, with its cause and its fix.
Each figure names the run that made it and says whether it comes from the schematic or the
extracted core.

Peaking coils of 1 to 2 nH made the cell unstable
-------------------------------------------------

With Lp at 1.5 nH across 30 ohm and Lg at 1.5 nH behind 100 ohm, Rollett k came out at 0.26 at the
typical corner and -0.38 at the fast corner, where S21 reached +41 dB at 5.9 GHz. The peaked cell's
Gm bandwidth fell to 0.27 to 0.37 of the plain cascode's, and the least Re(Yin) reached -0.9 mS.
These figures come from the ``sparam`` and ``gm`` decks run in plain ngspice with the kit's corner
models, on the schematic.

The cause is the internal pole of the cascode. At W = 250 um and L = 0.15 um the plain cascode's
Gm pole sits near 27 GHz at the slow corner, not near 8 GHz, so the plain cell keeps 0.98 of its
100 MHz Gm at 4 GHz. A coil of a nanohenry resonates the internal node well inside the band and
turns the drain's real part negative near 20 GHz.

The coils were cut to 50 pH for Lp (across 25 ohm) and 30 pH for Lg (behind 5 ohm), found by a
search over about 1,400 pairs. Above about 60 pH on Lp or 50 pH on Lg, the drain's real part or
Re(Yin) breaks its bound at the fast corner. With these values the peaked cell keeps 0.99 of its
Gm at 4 GHz at the slow corner, and its Gm bandwidth is 1.83 times the plain cascode's there
(``gm`` bench in ``signoff run signoff/reeline.toml`` of the first cut, on the schematic).
Note that coils this small stand for the whole loop from xa to xb and from cg to its bypass,
routing included, so the drawn core must keep those loops short or the values must be tuned again.

The Lg damping resistor is small at 5 ohm, and shorting it moved almost nothing in plain ngspice
runs of the ``sparam`` and ``gm`` decks. A planted fault that shorts it would not be caught, so
the planted stability fault writes Lg in nanohenries (30 nH) instead, which the stability row
catches at every corner.

pfet_01v8 ran out of gate drive in the bias at slow_cold
--------------------------------------------------------

At ss, 1.62 V and -40 C a pfet_01v8 mirror needs more than 1 V of gate drive, which leaves no room
for the constant-gm core below it. Every pfet in the bias is a pfet_01v8_lvt except the OTA's
loads, whose larger Vsg has room above the folding nodes (see the note on the cascode load).

The constant-gm current drifted with supply
-------------------------------------------

Without cascodes on the core's nfet pair, the wide device's drain follows VDD, and drain-induced
barrier lowering at L = 0.15 um made gm times Rb drift from 0.89 to 1.02 across the corners, in
plain ngspice runs of the bias alone at the four corners. lvt cascodes (10 um by 0.15 um) hold both
drains near 0.25 V and keep gm times Rb at 0.84 to 0.86 in the same runs. The cascodes have since
grown for the 1:32 pair (see the note on XMn2's Vds).

VCAS sits higher than first estimated
-------------------------------------

The replica loop settles VCAS at 1.24 to 1.29 V over the corners (``replica`` bench of the first
cut in plain ngspice at the four corners, on the schematic), against an estimate of about 1.05 V, because M2 needs about 0.9 V of Vgs at 28 uA/um. The folded-cascode OTA still regulates,
with about 0.36 V left for its pfet load at 1.62 V, so the load is a low-voltage cascode of wide
devices (64 um by 1 um).

The replica reads high at the fast corner
-----------------------------------------

In the first cut, whose replica had three fingers, a full cell at the replica's VGB and VCAS
carried 17.0 to 17.2 times the replica current at the typical, slow and slow_cold corners (a plain
ngspice deck with one cell beside the bias, on the schematic), against a scale of 16.7, and 18.2
times at the fast corner.
The cells' M2 drains sit at VDD while the replica's sits at VGB, which lifts the cells' internal
node by 20 to 70 mV, and drain-induced barrier lowering in M1 then adds current. The error is left
as it is, because it raises the cell current at the fast corner only, where compression and gain
have margin.

Transient benches read the tone 4 dB low
----------------------------------------

The first ``function`` run (``signoff sim`` at the typical corner, on the schematic) reported 9.9 dB against 13.9 dB
of S21. ngspice had taken steps of
about 0.4 ns across the tone, because its truncation-error control follows the large DC levels and
passes a 20 mV tone. ngspice keeps one largest step for the whole run, and a run of 25 us at 5 ps
steps is too slow. The tone and kick benches therefore carry a pacing pulse, not connected to the
amplifier, whose edges every 10 ps are breakpoints from just before the tone. The ``function`` gain
then reads 13.9 dB at the typical corner.

The kit's mult parameter does not multiply
------------------------------------------

``mult`` on cap_mim_m3_1 and res_generic_po enters only the mismatch term in ngspice, so
``mult=3`` left a 30 um by 30 um capacitor at 1.82 pF in a plain ngspice deck. Arrays of unit capacitors use ``m``.

The constant-gm pair set a 15% spread of the cell current
---------------------------------------------------------

Over 100 mismatch samples at slow, the first cut's total cell current had a sigma of 3.66 mA, 14.6%
of its 25.0 mA, and S21 at 1 GHz fell to 10.31 dB in sample 88
(``signoff sim signoff/reeline.toml sparam --corner slow --samples 100``, on the schematic). In
scratch copies of the schematic run the same way, with every other device's mismatch switched off through the kit's mult
parameter, the constant-gm pair alone gave a sigma of 3.47 mA. Rb, the replica's XM1r and the vbp
mirror's XMp2 gave about 0.65 mA each.

The cause is the pair's Vth mismatch against I x Rb. The kit scales the Vth mismatch of nfet_01v8 by
1.42 at L = 0.15 um, so the 1.8 um XMn1 has a sigma near 12 mV, while I x Rb was about 0.1 V. At a
fixed current density that ratio falls only with the square root of the pair's current, so the pair
now spends 140 uA in one 5 um finger at the cells' density and raises I x Rb to about 0.19 V with a
1:32 ratio. The pair keeps L = 0.15 um and the cell's finger, so its gm still tracks the cells, and
the cell current moves over the corners much as before (20.2 mA at slow_cold and 34.7 mA at fast,
against 20.2 and 33.7 mA in the first cut, from ``sparam`` in ``signoff run`` on the schematic).
Rb grew to 440 um2, the replica to four fingers and the vbp mirrors to 56 um. ``make mismatch`` then
gave a sigma of 4.2% of the mean and a worst S21 of 11.98 dB on the extracted core, and with
today's lines it gives 4.2% and 12.83 dB (``doc/mismatch.rst``).

The price is bias current. The bias branches draw 0.96 mA at typical, 1.09 mA at fast and 1.31 mA at
ff, 1.62 V, 85 C with passives low (``make crossings``, on the extracted core), against 1.5 mA.

These groups must match in the layout, each common-centroid with dummies at its ends:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Unit
   * - Constant-gm pair
     - XMn1 (1 finger) and XMn2 (32 fingers)
     - nfet_01v8, 5 um by 0.15 um
   * - vbp mirrors
     - XMp1 and XMp2 (14 fingers each), XMpr (56 fingers), and the OTA's XMt, XMb1 and XMb3
     - pfet_01v8_lvt, 4 um by 1 um (XMb3 is one 2 um finger)
   * - Replica and cells
     - XM1r with the cells' M1 and XM2r with the cells' M2, four fingers each in the cells' arrays
     - nfet_01v8, 5 um by 0.15 um
   * - Pair cascodes
     - XMc1 (8 fingers) and XMc2 (32 fingers)
     - nfet_01v8_lvt, 10 um by 0.5 um
   * - OTA input pair
     - XMia and XMib (8 fingers each)
     - pfet_01v8_lvt, 4 um by 0.5 um
   * - OTA cascodes
     - XMca and XMcb (2 fingers each)
     - nfet_01v8, 4 um by 0.5 um
   * - OTA cascode load
     - XMpa and XMpb (16 fingers each) with XMb6 (8 fingers)
     - pfet_01v8_lvt, 4 um by 1 um, each in its own well
   * - OTA loads
     - XMla and XMlb (16 fingers each)
     - pfet_01v8, 4 um by 1 um
   * - Sink mirror
     - XMb2, XMsa, XMsb and XMb5
     - nfet_01v8, 2 um by 1 um
   * - Divider
     - XR1 to XR5
     - res_high_po, 0.69 um by 70 um

A 1:32 pair starved XMn2 of Vds
-------------------------------

With the 1:32 pair and cascodes of 20 um by 0.5 um, XMn2 had -39 mV of Vds - Vdsat at slow and
-51 mV at ff, 1.62 V, 85 C with passives low, in a scratch operating-point deck with device probes
run through ``signoff sim`` on the schematic. The self-biased cascode gives XMn2 a Vds of its own Vgs less the
cascode's Vgs, and at 1/32 of the cells' density XMn2's Vgs is low. The cascodes are now wide lvt
devices in weak inversion, XMc1 80 um and XMc2 320 um, so XMc2 runs at a quarter of XMc1's density.
XMn2 then keeps 85 mV at slow and 78 mV at that crossing in the same deck.

VCAS lagged the core and VGB ran ahead of it at start-up
--------------------------------------------------------

The first cut settled at 19.04 us at slow_cold (``signoff sim signoff/reeline.toml startup
--corner slow_cold``, on the schematic). The OTA can source no more than its tail current, about 13 uA at slow_cold,
into about 45 pF, so VCAS reached its 1.26 V near 15 us. Meanwhile XM2r carried little, XMpr charged VGB and the gate line above their
final values, and the cells overshot when VCAS arrived.

Doubling the tail to 40 uA removed the overshoot but left 16.4 us at slow_cold in a scratch copy of the schematic,
because the bias cannot run before the supply reaches about 1.3 V, 8.3 us into the ramp, and the gate
line and the 1 nF input block of the bench then settle from VGB through 1 kohm with a time constant
near 1.5 us. The VGB feed in the top is therefore about 470 ohm, which needs no change to the RF
path because the 102 pF bypass grounds the termination. With the final OTA, xr floated up with the
supply through the sense gate to about 0.8 V before the replica conducted, so the OTA drove VCAS down
for the first microsecond after the core started, and the cells overshot to 1.30 times their final
current. XMs4 now lifts VCAS and XMs5 holds xr at ground while the start-up node is high. The start
at slow_cold then took 13.96 us with no overshoot on the extracted core (``startup`` in ``signoff
run signoff/reeline.toml``). With the return follower it takes 14.93 us, and the cell current
peaks at up to 2.24 times its final value after a 10 us ramp, and ``doc/startup.rst`` gives every
corner, every crossing and the 100 ns and 1 ms ramps.

The OTA's cascode load had no room at ff, 1.62 V, 85 C
------------------------------------------------------

In the first cut XMpa had 0.082 V across it against a saturation voltage of 0.133 V at ff, 1.62 V,
85 C with passives low, in the scratch operating-point deck on the schematic. XMb6 ran at about ten times the loads'
current density, so vcp gave the loads about 0.23 V, and the lvt loads' Vsg of 0.31 V left XMpa the
rest. On the mirror side the load and its cascode share the load's Vsg, and both need about 0.13 V
of saturation voltage there.

XMb6 now copies XMpa at the loads' current density above a 12.5 kohm drop, so the loads' Vds is the
drop. The loads are pfet_01v8, whose Vsg near 1 V leaves the mirror side ample room. The sinks carry
twice the current in four times the width and XMb4 lowers vcn, so the folding nodes sit low enough
under the lower mirror node.
On the output side XMlb and XMpb still share VDD - VCAS, about 0.36 V at 1.62 V, and a drop of about
0.25 V left XMpb -21 mV at the same crossing. The drop is set between XMlb when cold and XMpb when
hot. The least Vds - Vdsat over the bias transistors is now 39 mV at slow_cold (XMlb) and 30 mV at
ss, 1.62 V, 85 C with passives low (XMpb), from the schematic copy of the bias in ``replica``, in
``signoff run signoff/reeline.toml`` and in ``make crossings``. The core there is extracted, and
its capacitance leaves the operating point unchanged.

The kit's generator contacts only every other gate end
------------------------------------------------------

At L = 0.15 um the kit's nfet generator alternates the poly contacts from one finger end to the
other, whatever its top and bottom contact options say, so a 50-finger device drawn from it has
each finger contacted on one end only. Its gate resistance would have been about 10.7 ohm. The
cell layout adds its own poly bar on both ends of M1 and M2, with two contacts on every finger end.
From the drawn geometry, each device's gate comes to 3.8 ohm: 2.68 ohm of fingers (48.2 ohm/sq,
R/12 for a finger contacted on both ends), 0.81 ohm of contacts (152 ohm each) and 0.33 ohm of bars.
A first estimate of 2.7 ohm had left out the contacts. The top places a res_generic_po of 9 um by
0.72 um (3.86 ohm) before each g_k and cg_k, because the kit's models carry no gate resistance.

The drawn core carries more capacitance than its wire loads
-----------------------------------------------------------

The schematic carried estimated wire loads at the core's ports. With the core drawn, each gate-line
node holds 429 fF of cell and wiring against 392 fF with the estimates, and each drain-line node
172 fF against 165 fF, at 1 GHz at the typical corner, in a scratch deck that drives each node in
turn through ``signoff sim`` on the extracted core and on the schematic. The interstage nodes gained
most, about 88 fF each on xa and xb against 14 fF estimated, mostly from the coupling between the
finger strips inside the devices (vss to xa 70 fF, d to xb 60 fF). The wire loads are gone from the
top and from the ``gm`` bench, and the line pads are re-tuned to hold 1 pF a node: the gate pads
from 17.3 um to 16.75 um square and the drain pads from 20.2 um to 20.12 um square.

The peaked and plain cascodes' Gm edges moved down together. In the first cut the peaked cell's Gm
edge lay at 49.2 GHz and the plain cascode's at 26.9 GHz at the slow corner, a ratio of 1.83
(``gm`` bench of the first cut, schematic, rerun with ``signoff sim``). The gate resistance alone
brings them to 32.0 and 24.8 GHz, 1.29 (``signoff sim signoff/reeline.toml gm --corner slow
--schematic``), because it damps the peak that carried the peaked edge. On the extracted core they
are 24.8 and 19.1 GHz, 1.30 (``gm`` in ``signoff run signoff/reeline_core.toml``). The stretch row
of 1.5 is therefore missed at every corner, from 1.01 at fast to 1.29, while the peaked cell keeps
0.98 of its Gm at 4 GHz at slow against the binding 0.9. The coils have since been re-tuned for
the drawn core (see Peaking re-tuned on the extracted core).

The extracted core made the transients fifteen times slower
-----------------------------------------------------------

Magic writes every finger as a transistor of its own, 730 in all against 48 devices in the
schematic. On that netlist ``p1db`` took 756 s at slow_cold and ``function`` 349 s at typical, and
a whole sign-off run would have passed the 30 minutes of CI. ``make extract`` therefore runs
``signoff extract`` and then ``layout/merge_fingers.tcl``, which writes each device's parallel
fingers as one device with the total w and nf, as the schematic does, and copies every capacitor
unchanged. The sign-off simulates that netlist (``extracted`` in ``signoff/reeline.toml``), and
``p1db`` then takes 45 s. The kit's mismatch term scales with 1/sqrt(l*w*mult) of the instance, so a
merged device keeps the spread of its whole area, as 50 fingers with draws of their own would. Its
threshold correction for narrow devices also reads the instance's w, so a lone 5 um finger reads
a shift that a 250 um device of 50 fingers does not. Merging lowers the total cell current at the
fast corner from 35.5 to 34.7 mA and moves ``ratio_4g`` at slow from 0.988 (the core's own
configuration, on Magic's netlist) to 0.982 (``signoff run signoff/reeline.toml``).

The cells' ground returned through the bias's wires
---------------------------------------------------

The first drawn core had its only vss pin at the far end of the bias, about 660 um from the cells,
and one narrow m4 wire carried the last 180 um. If the chip had joined ground there alone, the
cells' 28 mA would have dropped about 0.25 V along it. The extraction holds capacitance only, so no
run showed it. The vss pin is now the cell row's own ground bus along the bottom edge (m2, 200 um
long), which faces the gate line, and the bias reaches ground through that bus.

Magic's GDS lost the high-resistance implant after DRC
------------------------------------------------------

Once Magic's full DRC had run in a session, its GDS writer dropped the RPM layer, and the divider's
res_high_po extracted as res_generic_po in LVS. The layout script writes the GDS before the DRC
run, under a scratch name, and renames it only when DRC is clean. A single res_high_po of 0.69 um
from the kit's generator also falls under KLayout's least RPM width, so the five divider segments
are drawn as one generator cell that shares one implant.

A via left out of the cascode gate column was no fault
------------------------------------------------------

The first planted layout fault left out the via2 array between the cascode gate column's m2 and its
m3 pin. LVS still matched, because the m3 strap over M2's upper gate bar reaches the pin on its own
through its via stacks. The planted fault now leaves out the via3 where VGB leaves the replica for
the bias, which splits the replica's drain and M1r's gate from XMpr and the vgb pin, and LVS fails
on it (``signoff run signoff/reeline_core.toml``).

The model's soft limit could not be fitted at first
---------------------------------------------------

The model bench fits ISAT by sliding the model's compression curve along both axes, which is exact
because the rest of the model is linear. With ISAT at each cell's drain current the model
compressed about 6 dB earlier than the transistors, so the curve had to slide toward lower input
power. The model's testbench stepped the same -24 to +6 dBm as the p1db bench, so no data lay below
the transistors' first step and the fit stopped at the edge of its range. The testbench now steps
-36 to +12 dBm in 2 dB steps. ISAT comes out at 1.49 to 2.11 times the cell's drain current, and
the model's output 1 dB point reads 0.25 to 0.85 dB below the transistors' (model bench in
``signoff run signoff/reeline.toml``, extracted core).

The group delay cannot hold within 10 ps from 0.1 GHz
------------------------------------------------------

The model's group delay moves by 346 to 690 ps over 0.1 to 4 GHz against the 10 ps of the stretch
row. Below 0.2 GHz the 100 pF termination coupling of the specification turns the delay negative
(-334 ps at 0.1 GHz at typical). With both bypasses made 1 uF in the model the delay still rises
from 186 to 274 ps toward the lines' cut-off, and with 50 ohm terminations as well from 207 to
259 ps (``make records``, model fitted on the extracted core). The lines themselves set that rise,
so the row stays in ``signoff/pending`` with its figures.

Peaking loops as drawn
----------------------

Lp and Lg are lumped coils outside the core that stand for their whole loops, routing included.
The routes inside the core are estimated with 0.2 l [ln(2l/(w+t)) + 0.5] nH, l in mm and t of
0.845 um, for straight m3 segments with the current taken at the device centre.

.. list-table::
   :header-rows: 1

   * - Route
     - Drawn
     - Estimate
     - Coil that it belongs to
   * - xa, M1 drain to its pin
     - 28.9 um by 9 um plate, then a 22.2 um by 9 um column
     - 22 pH
     - Lp, 70 pH across 108 ohm with its heads
   * - xb, M2 source to its pin
     - 19.5 um by 9 um plate, then a 12.8 um by 9 um column
     - 11 pH
     - Lp
   * - cg, M2 gate to its pin
     - 3.4 um by 2 um column
     - 0.9 pH
     - Lg, 20 pH behind 1.8 ohm with its heads
   * - g, M1 gate to its pin
     - 10.1 um by 4 um column
     - 3.9 pH
     - gate-line half section, 1.25 nH

The xa and xb routes add to 33 pH, an upper bound because their opposite currents run side by side,
so the strap between the xa and xb pins must stay under about 37 pH (about 60 um of 9 um metal),
and the run from cg to its bypass under about 19 pH.

Current density of the drawn core
---------------------------------

Every strip, via array, column and bus that carries DC current in the core is listed below at the
currents of the hottest, highest-current crossing, ff at 1.98 V and 85 C with passives low:
11.01 mA in cell 4, 43.4 mA in the four cells and 1.39 mA in the bias (``signoff sim
bench/crossings.toml power --corner fast_hot_high_supply``, on the extracted core). The mirror
group's device currents come from a scratch deck of the bias alone at the same crossing, through
``signoff sim`` on the schematic: 1.29 mA from VDD, of which XMpr sends 0.82 mA into VGB. The
limits are the average DC figures at Tj 90 C of the technology LEF of the kit's sky130_fd_sc_hd
library (nominal corner), layer entries met1 to met4 and mcon to via3: 2.8 mA/um on met1 and met2,
6.8 mA/um on met3 and met4, and 0.36, 0.29 and 0.48 mA a cut for mcon, via and via2 or via3. The
geometry is the layout script's own, and the cut counts were read from the written GDS. A strip
or bus drawn on two layers of equal sheet resistance is taken to share its current equally, and
one of m2 and m3 in the ratio of their sheets (0.125 and 0.047 ohm/sq). The ground bus's current
is split between its two taps as worked out in the note on the ground bus below.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Current
     - Density
     - Limit
   * - M1 source strip to the ground bus (26 a cell, two fingers each)
     - m1 and m2, 0.30 um, then m2 0.40 um
     - 0.44 mA
     - 0.73 mA/um a layer, 1.10 mA/um in the m2 exit
     - 2.8 mA/um
   * - Cell row ground bus, into the nearer of its two taps
     - m2 9.0 um over m1 8.86 um, via1 along its length
     - 23.7 mA
     - 1.33 mA/um a layer
     - 2.8 mA/um
   * - Ground bus taps, one at each end of the row
     - m3, 11.8 um by 8.74 um, 588 via2 cuts
     - 23.7 mA
     - 2.0 mA/um, 0.040 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - M1 drain strip up to the lower plate (25 a cell)
     - m1 0.26 um, four via and via2 stacks
     - 0.44 mA
     - 1.69 mA/um, 0.11 mA a cut
     - 2.8 mA/um, 0.29 and 0.48 mA a cut
   * - Interstage plates and the xa and xb columns
     - m3, 9.0 um
     - 11.0 mA
     - 1.22 mA/um
     - 6.8 mA/um
   * - M2 source strip down from the upper plate (26 a cell)
     - m1 0.26 um, four via and via2 stacks
     - 0.44 mA
     - 1.69 mA/um, 0.11 mA a cut
     - 2.8 mA/um, 0.29 and 0.48 mA a cut
   * - M2 drain strip to the drain bus (25 a cell)
     - m1 and m2, 0.30 um, then m2 0.40 um
     - 0.44 mA
     - 0.73 mA/um a layer, 1.10 mA/um in the m2 exit
     - 2.8 mA/um
   * - Drain bus, half the cell to its pin's far end
     - m3 over m2, 2.0 um, via2 along its length
     - 5.51 mA
     - 2.00 mA/um in m3, 0.75 mA/um in m2
     - 6.8 and 2.8 mA/um
   * - Strip contacts, li to m1 (about 13 mcon a strip)
     - mcon
     - 0.44 mA
     - 0.034 mA a cut
     - 0.36 mA a cut
   * - Bias supply bus to the vdd pin
     - m4, 1.0 um
     - 1.39 mA
     - 1.39 mA/um
     - 6.8 mA/um
   * - Mirror group supply risers (XMp1, XMp2, XMpr, XMt, XMb1)
     - four m3 risers of 0.4 um, one via3 and a via2 a track each
     - 1.29 mA
     - 0.81 mA/um, 0.32 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - Mirror group VGB risers (XMpr's drain)
     - three m3 risers of 0.4 um, one via3 and a via2 a track each
     - 0.82 mA
     - 0.68 mA/um, 0.27 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - VGB bus to the replica pair
     - m4, 0.5 um, four via3 cuts at the replica
     - 0.82 mA
     - 1.64 mA/um, 0.20 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - Bias device tracks, XMpr's source in each of its two rows
     - m2, 0.4 um
     - 0.41 mA
     - 1.02 mA/um
     - 2.8 mA/um

Each riser and via array in the table is held under 0.4 mA a cut. At the fast corner (35.0 mA in
the cells, 1.09 mA in the bias) the mirror group's cuts carried 0.37 mA on three VDD risers and
0.35 mA on two VGB risers, and at this crossing those would have come to 0.43 and 0.41 mA, so VDD
now has four risers and VGB three (``riser_counts`` in the bias script). The via3 where VGB leaves
the replica went from two cuts at 0.41 mA each to four. Over the 20 mismatch samples at this
crossing the cells reach 46.1 mA and the bias 1.46 mA, 6% above the figures in the table, and every
path stays within its limit. With one tap the ground bus carried 45.6 mA to its end at 2.55 mA/um
a layer.

The lines' gain rose across the band at the fast corner
-------------------------------------------------------

With 1.25 nH halves, no coupling and 35 ohm terminations, S21 spanned 4.83 dB from 0.1 to 4 GHz at
the fast corner and peaked 5.27 dB above its 1 GHz value at 6.0 GHz, and the group delay moved
107 ps from its mean over 0.5 to 4 GHz (``signoff sim signoff/reeline.toml sparam --corner fast``,
extracted core). The typical corner spanned 1.89 dB with a 2.32 dB peak.

The rise has two causes. Below about 0.5 GHz the lines are short against a wavelength, so each
cell's backward wave comes back from the drain termination in phase and the gate line acts as a
divider. The gain there follows each termination, with half of its line's coil resistance, against
the 50 ohm port. Above about 2 GHz the backward waves are absorbed and the gain follows the lines'
impedance. The two meet when the termination is near 50 ohm less half the coil resistance of its
line, about 37 ohm at the typical corner. At the fast corner res_generic_po is 18% low and the cold
coils 23% low, so the 35 ohm drawn terminations read 29 ohm against about 40 ohm wanted and the
gain climbs from 0.25 GHz to 2 GHz. Drawing them 8.78 um long, so that the fast corner sees the
typical corner's 35 ohm, cut its spread to 3.23 dB (same command, scratch copy), so the
terminations are the largest part. The rest is the peak at the cut-off, which the cold coils damp
less and which coupling removes.

Coupling the halves of every coil at k = 0.2, with the halves cut to 1.04 nH to keep 50 ohm,
took the fast corner's peak from 5.27 to 1.86 dB and raised the least Rollett k from 1.62 to 2.88,
but left its spread at 4.15 dB (scratch copy, fast). Drawing both terminations 48.5 ohm on top of
it gave 1.26 dB at the fast corner and 5.00 dB at the slow one, where the terminations read 59 ohm
and the hot coils 20% high, with the match at -10.59 dB (scratch copy, fast and slow). The low and
high ends of the band therefore cannot both be flat at the fast and slow corners with one drawn
termination. The resistors' corners and the coils' tempco both move the wanted and the drawn values
apart, by about 1.5 times between the fast and slow corners, and no element of the lines moves
against them.

The lines were then sized for the least spread at the worse of the fast and slow corners, with the
match held near -11.5 dB. The inner taps of each line keep about 51 ohm, and the gate line's
halves are coupled at k = 0.08 and the drain line's at k = 0.16, which pushes the peak at the cut-off
out of the band. The outer halves at the end taps are shortened (0.92 nH on the gate line, 0.35 nH
on the drain line) and the end pads are smaller. With end pads of the inner pads' size the match
fell to -9.53 dB at slow and -9.64 dB at slow_cold (scratch copy), because the end sections then
look capacitive near 4 GHz. The gate termination is drawn 37 ohm and the drain termination 49 ohm.
The drain line's short end half puts its termination almost straight onto the first tap, so it
wants a higher value than the gate's.

The fast and slow corners still span 2.6 dB against 2 dB, and their peak (the rise at 2 GHz at the
fast corner, the low end at 0.1 GHz at the slow one) is 1.3 dB against 1 dB. Both are set by the
divider below 0.5 GHz and not by the lines above it. The group delay moves 70 ps from its mean at
the fast corner, where the same in-phase backward waves pull the delay at 0.5 GHz down to about
120 ps against a mean of 171 ps. At the other corners it moves 22 to 27 ps.

.. list-table:: Lines as built, extracted core, ``signoff sim signoff/reeline.toml sparam`` at each corner
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
   * - S21 spread, 0.1 to 4 GHz (dB)
     - 0.70
     - 2.56
     - 2.62
     - 1.12
   * - Peak above S21 at 1 GHz, 0.1 to 20 GHz (dB)
     - 0.29
     - 1.26
     - 1.29
     - 0.60
   * - Group delay deviation, 0.5 to 4 GHz (ps)
     - 27.4
     - 22.1
     - 69.8
     - 24.6
   * - S21 at 1 GHz (dB)
     - 14.45
     - 13.29
     - 15.22
     - 14.00
   * - Upper -3 dB edge (GHz)
     - 6.31
     - 5.84
     - 6.79
     - 6.25
   * - Worse of S11 and S22, 0.1 to 4 GHz (dB)
     - -14.69
     - -11.68
     - -12.69
     - -14.46
   * - Least Rollett k, 0.1 to 20 GHz
     - 5.89
     - 9.34
     - 3.73
     - 5.83

The noise figure at 1 GHz is 5.33 dB at slow (``noise`` bench). After a 2 fC kick the ring is
0.0011 mVpp at slow_cold and 0.0016 mVpp at fast, and the slowest decay is 343 ps at 6.70 GHz
(Q 7.2) at slow_cold and 232 ps at 6.83 GHz (Q 5.0) at fast (``stability`` bench), against 1.04 ns
at slow_cold with the uncoupled lines. Both come from ``signoff sim`` on the extracted core.

The drain termination is now close to one square, so a swap of its width and length moves it by
only 4% and no row catches it. The planted termination fault writes its length as 1.02 um where
10.2 um is meant, which the match row catches (-5.12 dB at the slow corner on a patched copy).

Peaking re-tuned on the extracted core
--------------------------------------

The first cut's peaking (Lp 50 pH across 25 ohm, Lg 30 pH behind 5 ohm, 5.1 pF bypass) was sized
on the schematic without the drawn gate resistance, and on the extracted core it gave a Gm bandwidth
of only 1.01 to 1.29 times the plain cascode's. The network is now Lp 70 pH across 80 ohm, Lg 20 pH
behind 1 ohm and a 3.4 pF bypass. The values came from sweeps of Lp, its shunt and series
resistors, Lg, its series and shunt resistors and the bypass in a scratch copy of the ``gm`` deck,
run through ``signoff sim`` at every corner on the extracted core. That deck also drove the cascode
source and the drain of cell 1 with a current to read their impedances.

Each attempt was then run with ``signoff sim signoff/reeline.toml gm`` and ``sparam`` at each
corner, ``--samples 0``, on the extracted core. The first cut's figures come from the same runs
before any change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Network
     - Outcome
   * - First cut
     - Lp 50 pH across 25 ohm, Lg 30 pH behind 5 ohm, 5.1 pF
     - The 25 ohm across Lp takes almost all of its peaking.
   * - 1
     - Lp 70 pH across 100 ohm, Lg unchanged
     - 1.47 at slow. The Gm peak at fast is already 0.98 dB at 26.8 GHz, so Lp cannot grow further.
   * - 2
     - Lp 90 pH with 2 ohm in series, 150 ohm across, Lg unchanged
     - 1.41 at slow with a 0.97 dB peak at fast. The series resistor adds to the cascode source's
       own 5 to 7 ohm in band, and it carries the cell current, which costs 0.13 to 0.26 dB of S21.
   * - 3
     - Lp 70 pH across 80 ohm, Lg 20 pH behind 1 ohm, 5.1 pF
     - Meets 1.5 at typical, slow and slow_cold. The drain's real part only reaches 0.02 ohm near
       7 GHz at slow.
   * - 4 (kept)
     - As attempt 3 with a 3.4 pF bypass
     - Meets 1.5 at typical, slow and slow_cold, with the drain's real part at least 1.3 ohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - gm.bw_ratio, typical / slow / fast / slow_cold
     - ratio_4g, same order
     - yin_re_min_ms, same order
     - k_min, same order
   * - First cut
     - 1.29 / 1.24 / 1.01 / 1.28
     - 0.992 / 0.982 / 1.000 / 0.985
     - 0.0001 / 0.0003 / -0.0001 / 0.0002
     - 3.25 / 6.75 / 1.62 / 2.94
   * - 1
     - 1.52 / 1.47 / 1.06 / 1.57
     - 0.995 / 0.985 / 1.003 / 0.988
     - 0.0000 / 0.0002 / -0.0001 / 0.0002
     - 3.12 / 6.55 / 1.53 / 2.82
   * - 2
     - 1.44 / 1.41 / 0.98 / 1.50
     - 0.996 / 0.985 / 1.004 / 0.989
     - 0.0000 / 0.0003 / -0.0001 / 0.0002
     - 3.36 / 7.05 / 1.70 / 3.02
   * - 3
     - 1.72 / 1.73 / 1.14 / 1.83
     - 0.994 / 0.983 / 1.003 / 0.987
     - 0.0000 / 0.0002 / -0.0001 / 0.0002
     - 3.71 / 7.99 / 1.84 / 3.51
   * - 4 (kept)
     - 1.71 / 1.70 / 1.14 / 1.81
     - 0.993 / 0.983 / 1.002 / 0.986
     - -0.0002 / 0.0000 / -0.0004 / -0.0001
     - 3.60 / 7.76 / 1.79 / 3.43

Every least Re(Yin) lies at 0.1 GHz, far above the bound of -0.5 mS. With the kept network, S21 at
1 GHz is 0.03 to 0.08 dB lower than in the first cut (13.79 dB at typical, 12.45 dB at slow), the
upper edge moves by at most 0.02 GHz and the worse match by at most 0.12 dB. The peaked Gm rises
0.76 dB above its 100 MHz value at 26.8 GHz at fast and does not rise at the other corners. The
noise figure at slow stays at 5.55 dB, the replica loop keeps 87.3 degrees at fast and start-up
settles in 13.97 us at slow_cold (``noise``, ``replica`` and ``startup`` through ``signoff sim``,
extracted core).

The scratch deck gives these real parts from 0.1 to 20 GHz, extracted core. The cascode source
stays at 5.0 ohm or more at every corner in every attempt. The drain is the one that moves.

.. list-table::
   :header-rows: 1

   * - Network
     - Least Re(Z) at the drain, typical / slow / fast / slow_cold
   * - Plain cascode (no coils, 15 pF on the cascode gate)
     - 0.96 / -2.19 / 1.39 / -1.00 ohm
   * - First cut
     - 1.29 / -2.15 / 1.57 / -1.02 ohm
   * - Attempt 3
     - 2.24 / 0.02 / 2.83 / 0.85 ohm
   * - Kept
     - 2.85 / 1.29 / 3.65 / 1.90 ohm

Note that the first cut and the plain cascode already broke the drain's bound at slow near 7 GHz.
The dip comes from the cascode gate's impedance. More series resistance or a larger bypass deepens
it, so the kept network has 1 ohm behind Lg and two bypass units.

The stability bench (``signoff sim signoff/reeline.toml stability``, extracted core) was run before
and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_mvpp, first cut
     - ring_mvpp, kept
     - Slowest decay, first cut
     - Slowest decay, kept
   * - fast
     - 0.0022
     - 0.0021
     - 920 ps at 6.15 GHz (xb1)
     - 870 ps at 6.12 GHz (xb1)
   * - slow_cold
     - 0.0017
     - 0.0016
     - 1041 ps at 5.66 GHz (xb1)
     - 887 ps at 5.63 GHz (cg1)

The stretch row of 1.5 is met at typical, slow and slow_cold, and it cannot be met at fast with
the ``gm`` bench as it stands. There the plain cascode's edge is already at 41.3 GHz and the sweep
ends at 50 GHz, so the largest ratio that the bench can report is 50 / 41.3 = 1.21, and a peaked
edge beyond the sweep leaves the ratio unmeasured. The plain cascode rolls off slowly at fast
(-2.9 dB at 40 GHz), while the peaked cell's resonance, least damped at fast where the cascode
source is lowest (5.1 ohm), puts a peak near 27 GHz and a steep fall above it. Any network in the
sweeps that lifted the slow edge by more than about 1.9 times lifted the fast peak above 1 dB.
Lg above about 30 pH also lifts it past 1 dB (1.27 dB at 40 pH), while Lp from 70 to 100 pH moves
it only from 0.75 to 0.95 dB but lowers the typical ratio from 1.71 to 1.52. The best figure at
fast is therefore 1.14.

The planted fault now writes Lg as 20 nH, and k_min falls to -0.22, -0.51, -1.73 and -44.5 at
typical, slow, fast and slow_cold (``sparam`` through ``signoff sim`` with the fault applied,
extracted core).

The noise figure read high by 317/290
-------------------------------------

The noise bench's 50 ohm source was written with temp=16.85 to sit at 290 K, but a one-resistor
``.noise`` deck in ngspice reads that resistor at 317 K at -40, 27 and 85 C alike, so every noise
figure was overstated. The source resistor is now noiseless and the measurement adds the 290 K
source's own noise, F = 1 + (input-referred noise)^2 / (4 k 290 K x 50 ohm). The noise figure at
slow fell from 5.55 to 5.44 dB (``signoff sim signoff/reeline.toml noise --corner slow``,
extracted core, before the lines were re-tuned). The tests read matched pads of 6 and 10 dB at
their loss.

The transient with coupled coils lost the operating point
---------------------------------------------------------

With the coils' halves coupled by K elements, the ``p1db`` transients left the operating point at
the larger steps. The gain scattered from step to step between 14.2 and -9.4 dB, M2's Vds fell to
0.2 V, and the output 1 dB point read -8.07 dBm at typical against +6 to +7 dBm expected
(``signoff sim signoff/reeline.toml p1db --corner typical``, extracted core). Two-coil decks with
unequal DC currents in the halves stepped cleanly, so the cause lies in ngspice's handling of K in
the larger network and was not pinned further. The centre-tapped coil now writes its coupling as
the exact T equivalent: arms of l1 + M and l2 + M and an arm of -M from the tap. ngspice takes the
negative inductor, and an arm of 0 H at k = 0, in every analysis. The S-parameters at fast are
unchanged to five digits, and the same compression run reads +6.27 dBm with the gain falling
smoothly from 14.15 dB.

The terminations drawn for the eye at the slicer
------------------------------------------------

The lines drawn for flat gain left the model's eye (2^7-1 PRBS at 8 Gb/s, 100 mVpp) at 0.41 of the
outer swing at fast, against 0.55 at typical, 0.56 at slow and 0.52 at slow_cold (``signoff sim
signoff/reeline.toml model`` at each corner, model fitted on the extracted core). Two things close
it at fast. The gain climbs 2.6 dB from 0.3 to 2 GHz, and below about 40 MHz both termination
capacitors open, so S21 rises from 14.7 dB at 0.1 GHz to 25.7 dB at 10 MHz (model sweep at fast).
The pattern repeats at 63 MHz, so its lowest lines fall on that step and the baseline wanders.

The model was then solved with each part changed alone, with the PRBS testbench run on the fast
corner's parameter package and the values overridden by defparam. Making the gate bypass 1 uF
raised the eye to 0.50, making the drain coupling 1 uF as well raised it to 0.54, and drawing the
fast corner's terminations at their typical values raised it to 0.49. The drain coupling is the
specification's 100 pF and stays. A grid of 60 designs (gate termination 1.0 to 1.4 times, drain
termination 0.9 to 1.2 times and gate bypass 1 to 3 times their values of that cut) at the four
corners showed that every design whose worst eye reached 0.52 spanned 3.4 to 4.1 dB at slow, and
its spread from the model's own S21 agreed with the transistors' within 0.13 dB. A drain
termination 20% up left S22 at -10.16 dB at slow (scratch copy, ``sparam``), so it is 10% up.

The gate termination is now 48 ohm drawn (30% up), the drain termination 54 ohm (10% up) and the
gate bypass 448 pF (4.4 times). In the sign-off run (``signoff run signoff/reeline.toml``,
extracted core) the eye is 0.62, 0.56, 0.54 and 0.54 at typical, slow, fast and slow_cold, the
worse match is -10.88 dB at slow, the noise figure at slow falls to 4.95 dB because the larger gate
termination makes less noise, and start-up at slow_cold takes 15.79 us because the larger bypass
charges from VGB. The price is flatness at slow, where the hot coils and the high poly lift the
low end.

.. list-table:: Flatness and peaking attempts, ``signoff sim signoff/reeline.toml sparam`` at each corner on the extracted core with the re-tuned peaking, except the last row, which is the sign-off run
   :header-rows: 1

   * - Attempt
     - Lines
     - flat_db, typical / slow / fast / slow_cold
     - peak_db, same order
     - Why it fell short
   * - 0
     - Uncoupled halves of 1.25 nH, 35 ohm terminations, the first cut's pads
     - 1.86 / 1.52 / 4.80 / 1.47
     - 1.97 / 0.71 / 4.80 / 2.82
     - The fast corner's low terminations and its peak at the cut-off
   * - 1
     - As 0 with the terminations drawn 8.78 um (42 ohm)
     - 0.65 / 2.86 / 3.22 / 1.25
     - 1.68 / 1.60 / 4.52 / 2.75
     - The peak at the cut-off stays
   * - 2
     - Halves of 1.04 nH coupled at k = 0.2, 35 ohm terminations
     - 1.35 / 2.67 / 4.12 / 0.89
     - 0.44 / 0.82 / 1.85 / 0.14
     - The fast corner's low end stays low
   * - 3
     - As 2 with 48.5 ohm terminations
     - 2.54 / 5.05 / 1.21 / 3.26
     - 1.06 / 2.32 / 0.96 / 1.58
     - The slow corner tilts the other way, and its match is -10.53 dB
   * - 4
     - Coupled inner taps (k = 0.08 gate, 0.16 drain), short end halves, smaller end pads, 37 and
       49 ohm terminations
     - 0.70 / 2.56 / 2.62 / 1.12
     - 0.29 / 1.26 / 1.29 / 0.60
     - The eye at fast is 0.41
   * - 5 (kept)
     - As 4 with 48 and 54 ohm terminations and a 448 pF gate bypass
     - 1.58 / 3.69 / 1.10 / 2.26
     - 0.78 / 1.89 / 0.61 / 1.27
     - Drawn for the eye, which is 0.54 or more at every corner

Attempt 4 was run before the peaking was re-tuned, and its figures come from that cut. The rows
hold the project's own limits of 2 dB and 1 dB at every corner, and no attempt met both at every
corner. Below 0.5 GHz the gain follows each termination with half its line's coil resistance
against the 50 ohm port, and above 2 GHz the lines' impedance. The poly's corners (18% low at fast,
22% high at slow) and the coils' tempco (23% low cold, 20% high hot) move the drawn terminations
against the wanted ones by about 1.5 times between the fast and slow corners, and the match at
0.1 GHz bounds how high they may be drawn. No element of the lines moves against both.

Group delay attempts
--------------------

The stretch row holds the model's group delay within 10 ps of its mean from 0.1 to 4 GHz.

.. list-table:: Group delay deviation from its mean over 0.1 to 4 GHz, model fitted on the extracted core
   :header-rows: 1

   * - Attempt
     - Lines
     - typical / slow / fast / slow_cold (ps)
     - Run
   * - 1
     - Uncoupled halves, 35 ohm terminations, 102 pF gate bypass
     - 512 / 346 / 690 / 453
     - the sign-off run of that cut
   * - 2
     - Attempt 4 above
     - 400 / 255 / 562 / 337
     - ``signoff sim signoff/reeline.toml model`` at each corner
   * - 3
     - Attempt 5 above
     - 180 / 86 / 291 / 134
     - the sign-off run of that cut
   * - 4 (kept)
     - The same lines with the low end flattened by the return follower, terminations with heads
     - 69 / 120 / 45 / 106
     - the sign-off run

Over 0.5 to 4 GHz the transistors' delay now holds within 18 to 36 ps of its mean (``gd_dev_ps``
in the sign-off run), against 107 ps at fast before, so the lines themselves are close to flat in
delay. Below 0.5 GHz the drain termination's 100 pF coupling turns the delay toward zero on its
own. At typical, with the gate bypass made 1 uF in the model the delay at 0.1 GHz is still -1 ps
against a mean near 194 ps, and with the coupling made 1 uF as well the delay stays between 189 and
219 ps over the band, where the rest is the lines' rise toward their cut-off. The records give the
same split at every corner. The coupling is the specification's, so the row stayed pending with
its best figure, 291 ps at fast.

The fourth attempt is the low end of the return follower. Its feedback cancels the drain
coupling's phase as well as its gain, so the coupling no longer pulls the delay toward zero below
0.5 GHz, and the deviation falls to 45 to 120 ps. The transistors' delay over 0.5 to 4 GHz holds
within 20 to 57 ps of its mean (``gd_dev_ps``). What is left over 0.1 to 4 GHz is the tilt that
the terminations give below 0.5 GHz and the lines' rise toward their cut-off, which the records'
section on gain and group delay separates by making the couplings 1 uF in the model. The row stays
pending with its best figure, 120 ps at slow (45 ps at fast).

The netlist-driven model ran twenty times slower
------------------------------------------------

Once the model read its lines from the netlist, its time loop indexed its node lists at run time,
and Icarus took about 0.25 ms a 1 ps step. The model's testbench took 70.6 s and the 8 Gb/s PRBS
of three patterns 12.5 s (``vvp -n`` on the typical corner's package), against about 5 s and 0.6 s
before. Each parameter package now carries
the step of its network as straight-line statements, written by ``model/step.tcl`` from the lists
that the model builds and checked against them when the model starts. The testbench takes 10 s and
the PRBS 0.93 s, with records identical to those of the loop, and a package without its step or
with a step of another network still runs through the loop.

The eye measure could not read a closed eye
-------------------------------------------

The first eye measure sorted each sample by its level against the decision threshold, so its
height was the gap around the threshold: never negative, and blind to a bit received wrong. The
measure now regenerates the sent pattern from its polynomial and seed, finds the delay through the
amplifier by correlation, and takes the least sent one less the highest sent zero. The caller names
the path's polarity, inverting for Reeline, and a record read with the wrong polarity reads closed.

Two attempts at the sampling phase failed on the tests' records. Taking the best height over the
whole bit read a record with a one and a zero swapped as -5 mV instead of about -200 mV, because at
the crossing phase every transition sits near the threshold and a closed eye reads near zero there.
The phase is now searched only where the means of the sent ones and zeros lie at least 3/4 as far
apart as they do at most. The first delay search started at zero delay and took the first of equal
correlations, which cut a flat eye's scan short and moved its centre by 20 ps. The search now
starts half a bit early and takes the middle of the delays that correlate within 1% of the best.

On open eyes the two measures agree. On the model's 2^7-1 record of the model bench at typical
(extracted core) both give 0.6045 of the outer swing. On the 2^15-1 record of the same run the new
measure gives 0.227, where the old one read 0.146 around a threshold that long runs of
equal bits had moved.

The long pattern costs most of the model bench
----------------------------------------------

The 2^15-1 pattern is 32767 bits, 4.1 us at 1 ps steps. It runs once, with the input held at the
pattern's mean before its first edge and 40 bits more so that the last bits reach the output, and
it is recorded every 5 ps (42 MB). With the package's straight-line step, Icarus took 398 s for it in
the model bench at typical, about 97 us a step, against the 20 us a step measured when the step was
written. The 2^7-1 pattern of three patterns took 4.8 s in the same run, so the whole machine was
that much slower. Reading the long eye took another 49 s of Tcl, and the bench took 10.5 minutes
at typical.

A step of 100 mV compressed the transistors at the low end
-----------------------------------------------------------

The first held step stepped the incident wave from -50 to +50 mV. The transistors' output had
changed by 1.25 V at 2 us against 2.04 V in the model (``signoff sim bench/records.toml hold`` at
typical, extracted core, against the model's package in ``model/params``), because the gain near 23
at the low end swings the drains by more than their headroom, which the model does not hold. The
step is now 10 mV, from -5 to +5 mV, and both stay linear. The model then follows the transistors
within 2.2% up to 1 ns and 3% up to 10 ns, and settles 0.4 to 0.5 dB low from 500 ns on, with 219.5
mV against 232.7 mV at typical and 192.7 mV against 202.6 mV at slow, 2 us after the step (``hold``
of ``bench/records.toml`` on the extracted core, against the model's packages from the model bench
at the same corners).

The stand-in follower's output impedance is not R + sL
-------------------------------------------------------

Before the gate termination's return was driven by a follower, the model was given one as an element
of its own. Its bench was run on a stand-in source follower drawn outside the project (two
nfet_01v8, the current set from VGB, the input held at VGB through about 150 ohm and coupled to
OUT). Its output impedance read 67 ohm at 0.1 MHz, rose to 70 ohm near 1 GHz and fell to
63 - j22 ohm at 10 GHz. R + sL did not hold it within 2% over 0.1 MHz to 10 GHz, and a
capacitance placed beside R + sL still missed by 3.3% with a negative L, so the fit refused it.
The follower that was built is fitted up to 15 MHz only, as the note on the gain's low end
describes.

The contact heads cost the peaking its bandwidth
------------------------------------------------

Each poly resistor outside the core now carries its contact heads, the kit's rcp1 (145.28 ohm at
typical, 213.88 at res high, 61.28 at res low, tc1 1.249e-3) over the contacts that the kit's
generator draws across each end, max(1, floor((w - 0.14) / 0.34)). On the peaking network as it
was drawn, Rp (4 um by 6.64 um, 11 contacts) gained 26 to 39 ohm and Rg (20 um by 0.415 um,
58 contacts) 5 to 7 ohm, and the peaked cell's Gm bandwidth fell to 1.47, 1.32, 1.10 and 1.42
times the plain cascode's at typical, slow, fast and slow_cold, against 1.71, 1.70, 1.14 and 1.81
before. Rg's heads are the cause, because every ohm there raises the cascode's source impedance.
Note also that Rg's 0.415 um lies under the kit generator's least length for res_generic_po,
1.65 um, so it could not have been drawn as written.

Each attempt below was a scratch copy of the ``gm`` deck with its own peaking network, run through
``signoff sim`` at the four corners on the extracted core. The resistances are those of the
corner, heads included, from a plain ngspice deck of each resistor with the kit's corner
libraries. The Gm peak is the largest magnitude of Gm over its 100 MHz value at the fast corner,
read from the same runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rp, w by l (contacts), ohm at typical / slow / fast
     - Rg, w by l (contacts), ohm at typical / slow / fast
     - gm.bw_ratio, typical / slow / fast / slow_cold
     - Gm peak at fast
   * - 0, as drawn
     - 4 by 6.64 um (11), 107 / 136 / 79
     - 20 by 0.415 um (58), 6.0 / 8.9 / 2.7
     - 1.47 / 1.32 / 1.10 / 1.42
     - 0.78 dB
   * - 1
     - 4 by 4.45 um (11), 80 at typical
     - as 0
     - 1.43 / 1.30 / 1.06 / 1.39
     - 0.55 dB
   * - 2
     - as 1
     - 100 by 1.65 um (293), 1.8 / 2.5 / 1.1
     - 1.66 / 1.60 / 1.11 / 1.72
     - 0.59 dB
   * - 3
     - 8 by 11.2 um (23), 80 at typical
     - as 2
     - 1.66 / 1.59 / 1.12 / 1.71
     - 0.67 dB
   * - 4
     - as 0
     - 60 by 1.65 um (176), 3.0 at typical
     - 1.64 / 1.53 / 1.13 / 1.66
     - 0.83 dB
   * - 5
     - as 0
     - as 2
     - 1.72 / 1.65 / 1.15 / 1.79
     - 0.86 dB
   * - 6
     - as 0
     - 150 by 1.65 um (440), 1.2 at typical
     - 1.77 / 1.74 / 1.16 / 1.87
     - 0.88 dB
   * - 7
     - 4 by 5.5 um (11), 93 at typical
     - as 2
     - 1.69 / 1.63 / 1.13 / 1.76
     - 0.73 dB
   * - 8
     - 8 by 13.3 um (23), 93 at typical
     - as 2
     - 1.69 / 1.62 / 1.14 / 1.75
     - 0.80 dB
   * - 9
     - 3 by 3.8 um (8), 97 at typical
     - as 2
     - 1.70 / 1.64 / 1.13 / 1.78
     - 0.72 dB
   * - 10
     - 2 by 1.65 um (5), 98 at typical
     - as 2
     - 1.70 / 1.65 / 1.11 / 1.79
     - 0.60 dB
   * - 11 (kept)
     - 2 by 2 um (5), 108 / 149 / 64
     - as 2
     - 1.72 / 1.67 / 1.13 / 1.80
     - 0.69 dB
   * - 12
     - 2 by 2.5 um (5), 118 at typical
     - as 2
     - 1.74 / 1.68 / 1.14 / 1.83
     - 0.82 dB
   * - 13
     - 1.5 by 1.65 um (4), 126 at typical
     - as 2
     - 1.75 / 1.70 / 1.14 / 1.84
     - 0.81 dB
   * - 14
     - as 11
     - as 6
     - 1.77 / 1.76 / 1.14 / 1.89
     - 0.71 dB

Attempt 1 shows that cutting Rp back to 80 ohm at typical costs bandwidth, and attempt 2 that Rg
drawn wide recovers most of it. Rg is now 100 um by 1.65 um, the generator's least length, where
293 contacts an end leave 1.0 ohm of heads at typical, 1.8 ohm in all. At 60 um (attempt 4) the
slow corner kept only 1.53, and 150 um (attempts 6 and 14) gains 0.09 at slow for half as much
width again. Attempts 3, 5, 7 and 8 show that a larger Rp lifts the slow edge and the fast peak
together, and that a wide Rp, whose heads are a small part of it, does no better than a narrow one
of the same value at typical. A narrow Rp splits the two, because its heads make up most of its
value and the contacts' own spread (61 to 214 ohm) is wider than the poly's. Drawn 2 um wide, Rp
reads 149 ohm at slow and 64 ohm at fast, so the slow edge rises while the fast peak falls to
0.69 dB. From there, a shorter Rp (attempt 10) lowers both the fast peak and the slow edge, and a
longer one or one 1.5 um wide (attempts 12 and 13) raises both, the fast peak past 0.8 dB. At 3 um
(attempt 9) Rp falls between the 4 um and 2 um drawings. Rf is 1 um by 16.7 um, 998 ohm with its
two 73 ohm heads at typical. The attempts drew it 17.7 um long, and the kept row above and the
table below come from its final length.

The kept network was run with ``signoff sim signoff/reeline.toml gm``, ``sparam`` and
``stability`` at each corner, ``--samples 0``, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
   * - Peaked Gm at 4 GHz over 100 MHz (``ratio_4g``)
     - 0.993
     - 0.983
     - 1.002
     - 0.987
   * - Gm bandwidth over the plain cascode's (``bw_ratio``)
     - 1.72
     - 1.67
     - 1.13
     - 1.80
   * - Least Rollett k, 0.1 to 20 GHz
     - 5.89
     - 9.54
     - 3.74
     - 5.66
   * - Ring 5 to 10 ns after the kick (mVpp)
     - 0.0010
     - 0.0008
     - 0.0014
     - 0.0008
   * - Slowest decay
     - 239 ps at 6.73 GHz (Q 5.1, cg4)
     - 454 ps at 6.78 GHz (Q 9.7, cg1)
     - 226 ps at 6.83 GHz (Q 4.9, cg4)
     - 415 ps at 6.73 GHz (Q 8.8, cg1)

The core's own configuration, ``signoff run signoff/reeline_core.toml``, gives 0.989 for the peaked
cell's Gm at 4 GHz at slow on Magic's own extracted netlist. The fast corner still misses the
stretch row of 1.5 for the reason given in the note on the re-tuned peaking. The slowest decay is
the lines' mode near their cut-off, seen at the first cell's cascode gate. With the network as
drawn before and its heads added, Rg's 8.9 ohm damped it to 361 ps (Q 7.6) at slow and 400 ps
(Q 8.4) at slow_cold (a scratch copy of the ``stability`` deck through ``signoff sim``, extracted
core), and the sign-off run before the heads gave 450 ps (Q 9.5) at slow_cold. With the planted
fault, which writes Lg as 20 nH, k_min falls to -0.85, -1.10, -0.84 and -10.2 at typical, slow,
fast and slow_cold (``sparam`` on a patched scratch copy, extracted core).

Rb's and Rcp's heads lower the cell current by up to 3%
-------------------------------------------------------

Inside the drawn core, Rb (4 um by 110 um) and Rcp (0.5 um by 130 um) are res_generic_po without
heads in the schematic and in the extraction, and LVS compares them as drawn. The core's
schematic stays as it is, and the heads' effect is given here. The kit's generator draws 11
contacts across each end of Rb and one across each end of Rcp. The bodies below come from a plain
ngspice deck of each resistor with the kit's corner libraries.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rb's body
     - Its heads
     - Cell current from 1 / (mobility x Rb^2)
     - Cells without and with the heads
     - Bias branches without and with the heads
   * - typical
     - 1341 ohm
     - 26.4 ohm (2.0%)
     - -3.8%
     - 29.06 to 28.35 mA (-2.5%)
     - 0.964 to 0.940 mA
   * - slow
     - 1581 ohm
     - 40.8 ohm (2.6%)
     - -5.0%
     - 24.87 to 24.13 mA (-3.0%)
     - 0.832 to 0.807 mA
   * - fast
     - 1147 ohm
     - 9.9 ohm (0.9%)
     - -1.7%
     - 34.82 to 34.41 mA (-1.2%)
     - 1.088 to 1.076 mA
   * - slow_cold
     - 1416 ohm
     - 34.5 ohm (2.4%)
     - -4.7%
     - 20.19 to 19.60 mA (-2.9%)
     - 0.674 to 0.654 mA
   * - ff, 1.98 V, 85 C, passives low
     - 1281 ohm
     - 11.7 ohm (0.9%)
     - -1.8%
     - 43.37 to 42.83 mA (-1.2%)
     - 1.386 to 1.368 mA

The currents come from the ``power`` bench through ``signoff sim`` on the extracted core, once as
extracted and once on a scratch copy of the merged extracted netlist with each head added in series
as a resistor of the corner's rcp1 over its contacts (a scratch configuration outside
``signoff/``). The cells lose about 60% of what the square law predicts, because the 1:32 pair
runs in moderate inversion, where the current follows Rb to a power of about 1.3 rather than 2.
The heads of Rcp (291 ohm at typical, 2.1% of its 14.1 kohm) leave its drop within 1 mV, because
the mirror current through it falls with the core's current. In a schematic copy of the bias with
both resistors' heads, XMpb's Vds - Vdsat moves from 29.9 to 32.4 mV at ss, 1.62 V, 85 C with
passives low, its least case, and from 254 to 258 mV at typical. The heads therefore lower the
gain slightly at the slow corners and need no change to the core.

The ground bus lifted the far cells' sources
--------------------------------------------

The extraction holds capacitance only, so no run sees the resistance of the cell row's ground bus,
and every bench gives the four cells the same source voltage. The bus is 200.5 um of m2 (9.0 um
wide) over m1 (8.86 um), joined by via1 along its length. Both sheets are 0.125 ohm/sq, so the
bus has 0.125 / (9.0 + 8.86) = 7.0 mohm a micron, 1.40 ohm end to end. Each cell's current enters
it through its 26 M1 source strips, spread over 24 um and centred at x = 14.2, 62.1, 138.4 and
186.3 um, the replica's at 100.3 um, and the bias's at the east end through the bypass bank's
bottom plate.

At the hottest crossing (ff, 1.98 V, 85 C, passives low) the cells carry 10.71, 10.77, 10.88 and
11.01 mA, the replica 0.87 mA and the bias 1.39 mA, 45.6 mA in all (``signoff sim
bench/crossings.toml power --corner fast_hot_high_supply``, extracted core). Taking each cell's
current at its centre, a tap at the west end alone puts the sources at

.. list-table::
   :header-rows: 1

   * - Node
     - Bus current on the way to it
     - Rise over the segment
     - Voltage above the tap
   * - cell 1, 14.2 um from the tap
     - 45.6 mA
     - 7.0 mohm/um x 45.6 mA x 14.2 um = 4.5 mV
     - 4.5 mV
   * - cell 2, 47.9 um further
     - 34.9 mA
     - 11.7 mV
     - 16.3 mV
   * - cell 3, 76.3 um further
     - 24.2 mA, then 23.3 mA past the replica
     - 12.7 mV
     - 28.9 mV
   * - cell 4, 47.9 um further
     - 12.4 mA
     - 4.2 mV
     - 33.1 mV

so the sources differ by 28.5 mV. With gm/Id near 10 /V in the cells, that would move the far
cells' currents by more than 20% against the near ones, which no bench shows. At the typical
corner the same sum gives 2.8 to 21.9 mV.

With a tap at each end the west tap takes each current times its distance from the east end,
over the bus's length: (10.71 x 186.3 + 10.77 x 138.4 + 0.87 x 100.3 + 10.88 x 62.1 + 11.01 x
14.2) / 200.5 = 22.0 mA. The east tap takes the other 23.7 mA, the bias's 1.39 mA among them.
The sources then sit 2.2, 6.0, 6.0 and 2.2 mV above ground (cell 2 at 7.0 mohm/um x 22.0 mA x
14.2 um + 7.0 mohm/um x 11.3 mA x 47.9 um = 6.0 mV), so the cells differ by 3.8 mV at most.
Spreading each cell's current over its 26 strips gives 1.9, 5.7, 5.7 and 1.9 mV, the same
difference. The worst of the 20 mismatch samples at that crossing draws 46.1 mA in the cells, and
the difference scales to 4.0 mV, so the inner cells carry about 4% less than the outer ones.

The core now taps the bus at both ends (``layout/reeline_core.tcl``), each tap an m3 plate of
11.8 um by 8.74 um between the core's edge and the g1 or g4 column, tied to the bus by 588 via2
cuts and labelled vss. The chip's ground must join both taps. With one tap the bus would have to
be about six times as wide to hold the difference under 5 mV. ``make layout`` finds the core clean
in Magic's full DRC, and ``signoff run signoff/reeline_core.toml`` finds no error in the kit's
KLayout deck, matches the schematic in LVS with the two vss pins and still catches the planted VGB
via fault.

The gain doubled twice below 20 MHz
-----------------------------------

With coupling parts large enough not to set the low end, S21 from 10 kHz to 1 MHz stood about 12 dB
above its 1 GHz value at every corner (27.0 dB against 15.0 dB at typical). Below about 9 MHz the
gate termination's 448 pF bypass, fed from VGB through 470 ohm, let the gate line end open, and its
voltage doubled. Below about 15 MHz the drain termination's 100 pF coupling opened, and each cell's
backward current reached the load as well. A 2^7-1 pattern at 8 Gb/s has no content under 63 MHz,
so the eye row never saw this, while the model's 2^15-1 eye was 0.23 at typical and 0.14 at slow.

The gate line now ends in a constant resistance from DC up. Rb (40 ohm with its heads) and its
158 pF bypass hold the line in the band. Below a few tens of MHz Rs (26 ohm) and a unity-gain
follower (``netlist/reeline_return.spice``) hold the return at VGB. The follower's output looks
like 29 ohm + 210 nH at typical, and Rb is drawn near sqrt(L / C) of that inductance and the
bypass, so the two branches hand over without ringing. Its tail and output sink take their gates
from VGB, so it is biased from the constant-gm core and draws 0.25 mA. Its offset at the
amplifier's operating point is 0.16 to 0.57 mV over the corners, which moves the cell current by
under 0.6%.

The drain side's doubling is cancelled by feedback. The follower's input takes about a fifth of
OUT through a 25 pF block and a 38 kohm to 10 kohm divider to VGB, so where the drain coupling
opens the return follows the output and the gate line's gain falls by the factor that the drain's
rises. The divider, its MIM and the drain termination are all poly and MIM, so their corners move
together. The drain termination is redrawn to 46 ohm with its heads, which holds S22 at 0.1 GHz at
slow. The outer loop, from OUT back to the return, crosses unity at 3.6 to 22.9 MHz with 115 to
157 degrees of margin (a loop-gain injection at the DC block on a scratch copy, extracted core).
With the terminations drawn 30 um wide (below) the feedback took too much, and S21 at 1 MHz sat
0.67 dB (typical) to 1.33 dB (fast) under its 100 MHz value, a sag that lift_db does not see. The
divider now takes a fifth of OUT (XRfeed 780 um long instead of 650 um), and the low-end bench
reads a lift of 0.06, 0.59, 0 and 0.32 dB and a sag of 0.33, 0.43, 0.69 and 0.47 dB at typical,
slow, fast and slow_cold (``signoff run signoff/reeline.toml``, extracted core). Below about
300 kHz the feedback's own 25 pF block opens, and S21 rises by 6.5 to 7.3 dB at 10 kHz, which
stands open in ``signoff/pending``.

These attempts fell short on the way, each run on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Figure
     - Cause and fix
   * - Follower with a 5 um by 0.35 um pfet output
     - 36 ohm and 170 nH at typical
     - The output device gave only 0.47 mS. It is now 10 um wide, with longer loads.
   * - Follower with a pfet input pair and an nfet output
     - tail at 1.603 V of 1.62 V at slow_cold
     - VGB sits too high for a pfet pair at the low supply. The pair is lvt nfet.
   * - Rb 45 ohm, Rs 32 ohm, 80 pF bypass, the drain termination at 64 ohm
     - lift 0.37, 0.24 and 1.04 dB (typical, slow, fast), match -7.83 dB at slow
     - S22 at 0.1 GHz read 109 ohm at slow. The drain termination is now 44 ohm.
   * - Rb 31 ohm
     - match -9.80 dB at fast (S11, 1.53 GHz), lift 2.0 to 3.7 dB
     - Rb well below sqrt(L / C) leaves the two branches underdamped.
   * - Rb 38 ohm with an 80 pF bypass
     - lift 1.5 to 2.7 dB
     - The feedback was too weak and its corner too low.
   * - 160 pF bypass, feedback re-tuned, the first wide follower
     - lift 0.06, 0.63, 1.18 and 0.09 dB
     - At fast the follower's 125 to 260 nH with the bypass put a pole near 30 MHz in the outer
       loop, which peaked near 50 MHz and dipped 1.8 dB at 300 MHz. The follower was redrawn for
       65 to 142 nH and the network re-tuned.
   * - Kicks into the follower's input in the stability bench
     - 1.85 to 2.73 mVpp at the drains 5 to 10 ns later
     - A kick into the input is a 10 mV step through the whole amplifier, which the window reads
       as ring though nothing rings. The bench kicks the follower's gain node and output and reads
       the ring at its output and input.
   * - Long-channel tail and sink for less noise
     - noise figure 5.27 dB at typical
     - The slower follower let more of its noise through. Reverted.

The terminations were first drawn 10 um wide with 29 contacts a head, and their heads then swung
from 4 ohm at res low to 15 ohm at res high. To hold S22 at 0.1 GHz at slow, the fast corner's
terminations fell to 28 and 33 ohm, S21 rose 3.3 dB from 0.3 to 2.3 GHz there, and the model's
PRBS7 eye at fast read 0.45 against the project's 0.5 (``signoff run signoff/reeline.toml``,
extracted core). Rb, Rs and the drain termination are now 30 um wide with 87 contacts a head,
drawn to the same values at slow, so their heads swing by 3 ohm instead of 10. The fast corner's
terminations rise to 33 and 38 ohm, its spread falls from 3.34 to 2.11 dB and its eye rises to
0.53, while the match at slow moves from -10.85 to -10.70 dB (``sparam`` and ``model`` at each
corner on the extracted core).

The low end costs noise figure. At 1 GHz the follower is 16 to 20% of the output noise and Rb about
30%, and the lower terminations give 0.7 dB less gain, so the noise figure is 5.82 dB at slow
against 4.72 dB before (``noise`` on the extracted core). A smaller bypass was not tried below
88 units, because with 66 units the dip near 300 MHz grew from -0.29 to -0.75 dB.

The power bench splits the follower's current from the bias branches. The follower's tail and
sink carry all of its supply current, because its gates draw none, so the bench reads their drain
currents and prints them as ``return_ma``, and ``bias_ma`` is the supply's current less that. The
follower is a driver of the gate line's return, not a bias branch, and its 0.25 mA counts in the
supply power.

The model stands for the follower as a gain and an output impedance measured at the corner
(``bench/follower.sp``). Its open output peaks near 1 GHz (1.6 times, with a negative real part
from 0.3 to 1 GHz), while in the amplifier the return's 20 mS of passives swamp its output
admittance there. The fit therefore stops at 15 MHz, where R + sL holds within 1.6% at every
corner (at 20 MHz it misses by 2.8% at slow, at 100 MHz by 8.9% at typical). A first fit ran to
20 MHz and placed a capacitance beside R + sL wherever that alone missed its 2%. At slow and
slow_cold it found 3.8 and 4.1 pF, which then stood at the return at 1 GHz, where the real
follower is nearly open, and put the model's S21 1.5 to 1.6 dB under the transistors' at 1 GHz,
against the specification's 0.5 dB (``signoff run signoff/reeline.toml``, extracted core). The
output is now R + sL alone, and a follower that it does not hold fails the model bench.

Three costs of the follower stand open
--------------------------------------

The most serious is the follower's swing. Its output stage is class A, and it can sink no more than
its sink's bias of about 150 uA. Holding the return against the low-frequency content of a
100 mVpp pattern takes about 0.7 mA into Rs, the gate line and the 50 ohm source. The records'
held step shows it (``make records``, extracted core): after a 10 mV step the transistors' output
grows from -56 mV at 1 ns to -128 mV at 100 ns at typical, the follower's input falls by 25 mV and
its output rises by 5 mV with the gate line instead of following it, so the drain side's doubling
comes back. The model is linear and holds -57 mV over the same time, and the low-end bench is a
small-signal AC run, so neither sees it. The transistors' PRBS7 eye at fast is 0.48 against the
model's 0.54. A sink biased for the signal's current, or a class AB output, is the fix, and none
has been tried.

The start-up record (``make startup``, extracted core) shows the cell current peaking at up to
2.24 times its final value after a 10 us ramp (ff, 1.98 V, -40 C, passives high) and 1.98 times
after a 100 ns ramp at fast, where it peaked at 1.06 times before the follower drove the return. A
100 ns ramp at ff, 1.98 V, -40 C with passives high, which the record does not run, peaks higher.
Every start still settles within 14.93 us against 20 us. The follower pulls its output up through
its pfet but down only through its sink of about 150 uA, which has to discharge the gate line and
the bench's 1 nF input block, and that asymmetry is the suspected cause. No fix has been tried.

The crossings record (``make crossings``) shows the noise figure at 6.32 dB at ff, 1.62 V, 85 C
and 6.29 dB at ff, 1.98 V, 85 C, both with passives low, against the specification's 6 dB, where
the thinnest crossing read 5.85 dB before. The follower's output devices put a noise current of
about 18% of the gate termination's into the gate line at 1 GHz, because their current has no path
but XRs, and the terminations are lower than before. A 10 pF capacitor from the follower's output
to ground was tried to shunt that current: it made XRs a second gate termination at 1 GHz (about
15 ohm together), and the match fell to -6.7 dB at fast (``signoff sim bench/crossings.toml noise
lowend sparam`` on a scratch copy), so it was dropped. Both stand in ``signoff/pending``.

The transistors' PRBS lost its step at slow
-------------------------------------------

With the return follower in the netlist, the PRBS transient of the records stopped at 20.4 ns at
the slow corner with ngspice's "timestep too small" on the supply's branch, while typical ran. The
deck (``bench/prbs.sp``) now integrates by Gear's method at every corner, and the slow corner's
eye then reads 0.587 of the outer swing (``signoff sim bench/records.toml prbs --corner slow``,
extracted core).

A wiggle ahead of a ring voided the decay reading
-------------------------------------------------

With the terminations drawn 30 um wide, the stability bench's post stopped at typical: cg4 "shows
0 swings above 2% of the largest", because a small wiggle came before the kicked ring and the
decay fit kept swings from the first one only until one fell under 2% of the largest. The fit now
starts at the largest swing, refuses a ring whose largest swing is among its last three as
growing, and takes the frequency from the extremes that it used. cg4 then decays in 207 ps (Q 3.8)
at typical (``meas/decay.tcl`` on the sign-off run's record, extracted core), and a test with a
wiggle ahead of a known ring reads its time constant and frequency.

The tapered drain line
----------------------

The variant ``taper`` (``netlist/reeline_drain_taper.spice``, run with ``-D variant=taper``)
replaces the uniform drain line to raise the output 1 dB point at 1.62 V. The thesis's tapered
structure (Ultra-Wideband Power and Low Noise Distributed Amplifiers with Area Reduction Methods,
section 2.3.4 Tapered Structures) lowers each section's impedance as Z0 / k toward the output, so
that no cell's current is lost in the far-end termination. Three things limit that here. The match
row holds S22 at 0.1 GHz, where the line is electrically short and the port sees the far-end
termination with the coils' resistance in series, so that sum must stay between about 26 and
96 ohm, far below the 200 ohm of a Z0 N / k taper. The coils' loss is held flat down to DC, so
every added nanohenry between OUT and a cell costs that cell's drain about 3 mV a milliampere at
85 C. The eye rows hold the gain's shape at fast, where a line that sends more of the backward
current to OUT at 1 GHz than at 0.1 GHz tilts the gain upward and closes the eye.

The cells compress at a fixed input power. On the uniform line and on every searched line below
the input 1 dB point stayed within -7.7 to -7.5 dBm at slow, so the output 1 dB point follows S21
at 1 GHz one for one, and the taper must raise the gain at 1 GHz without raising the termination
at 0.1 GHz. Any such rise is a tilt between 0.1 and 1 GHz, and the eye at fast sets how much of it
the line can take.

The line as built raises its far end by a long outer half on Xdrain1 and shortens toward the port.
Its sections and pads were found by a search over the coils' halves, the pads and the termination
on a linear estimate of the two lines. The estimate's S21 was corrected at each frequency by its
ratio to the sparam bench's S21 on a nearby line, and the search took the largest sum of S21 at
1 GHz at slow and half of it at fast, held to S22 at slow and fast, to S21 at 4.2 GHz within 2 dB
of its 1 GHz value at slow, to the uniform line's spread and peak at fast, and to an estimate of
both eyes at fast. Each candidate was then checked by the sparam bench, and the chosen ones by the
model bench at fast.

The eye estimate passes each PRBS, with the model's 30 ps edges, through the sparam bench's S21 by
FFT and reads its eye as the model bench does. It is not part of the project. Against the model
bench at fast it read 0.452 and 0.414 (PRBS7 and PRBS15) on the previous line, where the model
reads 0.448 and 0.427, 0.529 and 0.492 on the line 60% of the way to the uniform line (0.536 and
0.521), and 0.559 and 0.516
on the line as built (0.565 and 0.547). It therefore reads the long pattern 0.01 to 0.03 low.

.. list-table:: Tapered drain line as built
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - XRtd with XCtd
     - 46 ohm with its heads (26.49 um by 30 um), 102 pF
     - S22 at 0.1 GHz at slow, where the poly and the heads are high, reads -11.03 dB
   * - Xdrain1, outer half
     - 1.18 nH, against 0.35 nH on the uniform line
     - raises the far end above the termination at 1 GHz, and carries no DC
   * - Xdrain1 to Xdrain3
     - 49, 44 and 51 ohm at cells 1 to 3 (1.95, 2.01 and 1.86 nH on 0.80, 1.05 and 0.72 pF)
     - near 50 ohm, so little of the backward current is turned toward OUT and the gain tilts less at fast
   * - Xdrain4
     - 0.72 and 0.23 nH, 45 ohm at cell 4
     - a short run from OUT to the cells, which lowers the far drains' DC drop
   * - XCd1 to XCd4
     - 0.62, 0.87, 0.54 and 0.28 pF
     - sized with the coils by the search, beside 0.18 pF of cell and wiring
   * - XCblock, XRfeed
     - 25 pF, 38 kohm (780 um), as on the uniform line
     - the lift from 1 to 100 MHz reads 0 to 0.34 dB at the four corners with the uniform line's feed

A longer XRfeed (820 um) on the previous line moved the low end up by about 0.2 dB at every
corner, which took the fast corner's dip at 3 MHz from 1.04 to 0.83 dB below its 100 MHz value but
raised the lift at slow from 0.06 to 0.24 dB (lowend bench at the four corners, scratch variant,
extracted core), so the uniform line's divider was kept.

The far drains' DC drop at slow and 1.62 V is 0.25 V at cell 1, 0.20 V at cell 2, 0.12 V at cell 3
and 0.02 V at cell 4, against 0.31 and 0.26 V at cells 1 and 2 on the uniform line (p1db bench at
its first step, slow, extracted core).

.. list-table:: Tapered line, extracted core, ``signoff sim signoff/reeline.toml BENCH -D variant=taper`` at each corner, no mismatch samples unless stated
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
   * - S21 at 1 GHz (dB)
     - 14.76
     - 13.60
     - 15.40
     - 14.26
   * - S21 at 1 GHz, 20 mismatch samples, least (dB)
     -
     - 13.33
     -
     -
   * - Upper -3 dB edge (GHz)
     - 5.95
     - 5.39
     - 6.41
     - 5.97
   * - Worse of S11 and S22, 0.1 to 4 GHz (dB)
     - -13.95
     - -11.03
     - -13.28
     - -12.81
   * - S21 spread, 0.1 to 4 GHz (dB)
     - 1.48
     - 3.58
     - 2.25
     - 1.99
   * - S21 peak over its 1 GHz value (dB)
     - 0.59
     - 1.71
     - 1.34
     - 1.02
   * - Noise figure at 1 GHz (dB)
     - 5.20
     - 5.77
     - 4.60
     - 4.29
   * - Output 1 dB point at 1.62 V (dBm)
     - 5.95
     - 4.92
     - 6.70
     - 5.65
   * - Lift of S21 from 1 to 100 MHz (dB)
     - 0
     - 0.34
     - 0
     - 0.15
   * - Model S21 against the transistors at 1 GHz (dB)
     - 0.101
     - 0.098
     - 0.154
     - 0.088
   * - Eye height over outer swing, PRBS7, from the model
     - 0.775
     - 0.688
     - 0.565
     - 0.740
   * - Eye height over outer swing, PRBS15, from the model
     - 0.737
     - 0.635
     - 0.547
     - 0.701

Every locked row holds at the four corners. The supply power is 54.8 mW at typical, start-up
settles within 14.93 us at slow_cold, and the largest ring after a kick is 0.32 mVpp at fast
(power, startup and stability benches, extracted core).

The output 1 dB point rises by 0.34 dB at slow, to 4.92 dBm, and by 0.34 dB at typical, to
5.95 dBm, against 1.24 and 1.17 dB on the previous line. At fast S21 at 1 GHz rises by 0.38 dB
over the uniform line's 15.02 dB (sparam bench at fast, extracted core), so the output 1 dB point
rises by about as much. The project's row of 7.6 dBm at every corner, 3 dB above the uniform
line's worst corner, is missed at every corner. The noise figure at slow is 5.77 dB against 6 dB. At fast the gain rises from 14.51 dB at 0.5 GHz to 16.74 dB at 2 GHz,
with a spread of 2.25 dB and a peak of 1.34 dB, against 2.20 and 1.37 dB on the uniform line, and
the model's eyes at fast read 0.565 and 0.547, above the uniform line's 0.54 and 0.53 in the
datasheet.

M2's largest peak Vds at 1.98 V and fast is 2.02 V at cell 4 at the 1 dB point and 1.90 V at
the top step, and the available input power at which it reaches 1.95 V is -9.28 dBm, against
-11.22 dBm on the previous line and -8.2 dBm on the uniform line in the datasheet (p1db bench with
``--at vdd=1.98`` at fast, extracted core). The output 1 dB point there is 7.96 dBm. At typical
it stays below, at 1.94 V at the 1 dB point of 7.71 dBm (the same bench at typical), and slow and
slow_cold were not rerun at 1.98 V. At 1.62 V the largest is 1.70 V, at fast at the 1 dB point.

The previous line closed the eye at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tapered line was searched for the output 1 dB point alone. It fell from a 78 ohm
half-section at the far end (coil halves of 2.22 and 0.87 nH on 0.63 pF) through two 61 ohm
sections (2.06 and 0.58 nH on 0.79 pF, then 1.67 and 0.21 nH) to the port, where cells 3 and 4 sat
together on 0.04 nH halves with no pad, and ended in 43 ohm. It held every locked row and raised
the output 1 dB point to 5.82 dBm at slow and 7.49 dBm at fast, 1.00 to 1.24 dB above the uniform
line, with cell 1's DC drop at 0.18 V. At fast, though, its gain rose from 15.0 dB at 0.5 GHz to
17.9 dB at 2 GHz, with a spread of 2.92 dB and a peak of 1.61 dB (sparam bench at fast), because
the raised far end returns more of each cell's backward current toward OUT as the line grows
longer in phase. The model's eyes at fast closed to 0.448 (PRBS7) and 0.427 (PRBS15) against 0.5
(model bench at fast, extracted core), so it was replaced.

A line between the previous one and the uniform line kept less margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every size was moved 60% of the way from the previous line to the uniform one (coil halves of 1.10
and 0.99, 1.47 and 0.87, 1.31 and 0.73, 0.66 and 0.23 nH, pads of 0.58, 0.76, 0.44 and 0.33 pF,
and 45 ohm). It gave 15.56 dB at fast and 13.82 dB at slow, with a spread of 2.56 dB and a peak
of 1.52 dB at fast and the match at -10.85 dB at slow (sparam bench at fast and slow, scratch
variant, extracted core). The model's eyes at fast read 0.536 and 0.521 (model bench at fast,
scratch variant, extracted core), which holds both rows with no more margin than the uniform line,
for about 0.2 dB more output power than the line as built, judged from S21 at 1 GHz (its p1db bench
was not run). The line 40% of the way gave 15.82 dB at fast with a spread of 2.69 dB, and its eye
estimate of 0.516 and 0.475 kept it from the model bench. The line as built was chosen over the
60% line for its eye margin at fast, which costs about 0.2 dB of output power.

A search held to the short pattern's eye lost the -3 dB edge at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first search held only the PRBS7 eye estimate at fast, and the estimate's correction came
from the previous line. It kept the previous line's 2.23 nH far half and gave 16.11 dB at fast and
14.36 dB at slow, with a spread of 2.28 dB and a peak of 1.29 dB at fast, but the -3 dB edge fell
to 3.89 GHz at slow (sparam bench at fast and slow, scratch variant, extracted core). Its gain
rolled off above 2 GHz at slow instead of tilting at fast, and its PRBS15 eye estimate at fast was
0.452. The search was therefore held to S21 at 4.2 GHz at slow and to both eyes, with its
correction taken from the 60% line, which gave the line as built.

The Z0 N / k taper broke the match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sections of 200, 100, 67 and 50 ohm from the far end at the uniform line's delay, with pads of 0.06
to 0.79 pF and a 200 ohm termination, gave 16.65 dB of S21 and 6.84 dBm of output 1 dB point, but
the match read -1.85 dB at 0.12 GHz and the least Rollett k 0.72 at 0.1 GHz (sparam and p1db
benches at slow on a scratch variant, extracted core). Even so it fell short of 7.6 dBm, because
the 9.7 nH far section left cell 1's drain at 1.14 V, and at -10 dBm in it swung down to 0.46 V
with its cascode source at 0.45 V. The termination was therefore held to the match, and the far
end was raised by a coil half that carries no DC.

Removing the drain coils' loss gained 0.7 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To find how much of the uniform line's compression is the far drains' DC drop, the uniform line
was run with its drain coils at a Q of 1000. Every drain then sat at 1.62 V and the output 1 dB
point rose from 4.58 to 5.26 dBm at slow (p1db bench on a scratch variant, extracted core). The
rest is the cells' own current, so a taper has to raise the gain at 1 GHz to gain output power,
and a shorter DC path alone is worth less than 1 dB.

A search held to slow alone failed the match at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first searched line held S22 at slow only. With the estimate's S22 within -12 dB it gave 14.43 dB and
5.70 dBm at slow with a -3 dB edge of 4.88 GHz, and with S22 within -11 dB it gave 14.73 dB and
6.00 dBm, with the match at -10.55 dB (sparam and p1db benches at slow on scratch variants,
extracted core). That second line, with its termination shortened to 24 um for margin at slow,
read -9.52 dB at 1.98 GHz at fast (sparam bench at the four corners, scratch variant, extracted
core), because the fast corner's smaller pads raise every section's impedance. The search was held
to S22 at fast as well, which gave the previous line at 5.82 dBm, 0.18 dB below the slow-only
line.

The output 1 dB point stays short of 7.6 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1 GHz the four sections are only about 1.2 rad long, so no taper that keeps the far end near
50 ohm at 0.1 GHz can send much more of the backward current to OUT. Reaching 7.6 dBm at slow
would take about 3 dB more gain at 1 GHz from the same cells, which the Z0 N / k taper above
reached only with a 200 ohm far end that broke the match. The eye rows at fast hold the taper
closer still, to about 0.35 dB above the uniform line. The row stays missed at every corner.

The power and start-up benches lost the drain coils' currents
-------------------------------------------------------------

When the drain line moved into its own subcircuit, ``reeline_drain``, the power bench and both
start-up decks still read each drain coil's current as ``i(l.xdut.xbody.xdrainK.l2)``. The coils
now sit one level deeper, so the power, bias_current and startup rows came out as not measured
for both variants. The decks read ``i(l.xdut.xbody.xdrain.xdrainK.l2)`` now, and both drain
line files keep the instance names Xdrain1 to Xdrain4 with the cell's tap between each coil's
halves, so the same reading gives each cell's current on either line (power and startup benches
at typical on the uniform line, extracted core: 54.7 mW and 12.73 us, as before the move).

The bias tee's current read low under drive
-------------------------------------------

The first reading of the supply power for the power-added efficiency took the drain's current at
the bias tee's source. The tee's 10 uH holds its operating-point current through each 20 ns step
of the p1db bench, so the rise of the drain's mean current under drive came through the tee's 1 nF
instead. At slow and 1.62 V the tee's source stayed near 25.0 mA while the amplifier drew 26.5 mA
at -6 dBm in, which would have put the supply power at the 1 dB point about 1.6 mW low (p1db bench
on a scratch copy, extracted core). The bench now reads the drain's current through a 0 V source
between the tee and OUT (``Vdrain``).
