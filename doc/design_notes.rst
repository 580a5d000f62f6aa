Design notes
============

Each note records a failure met while the first transistor-level cut was built, with its cause and
its fix. Every figure here comes from the schematic, in the run that each note names.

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
(``gm`` bench in ``signoff run signoff/reeline.toml``).
Note that coils this small stand for the whole loop from xa to xb and from cg to its bypass,
routing included, so the drawn core must keep those loops short or the values must be tuned again.

The Lg damping resistor is small at 5 ohm, and shorting it moved almost nothing in plain ngspice
runs of the ``sparam`` and ``gm`` decks. A planted fault
that shorts it would not be caught, so the stability fault is to take another form.

pfet_01v8 ran out of gate drive in the bias at slow_cold
--------------------------------------------------------

At ss, 1.62 V and -40 C a pfet_01v8 mirror needs more than 1 V of gate drive, which leaves no room
for the constant-gm core below it. Every pfet in the bias is a pfet_01v8_lvt.

The constant-gm current drifted with supply
-------------------------------------------

Without cascodes on the core's nfet pair, the wide device's drain follows VDD, and drain-induced
barrier lowering at L = 0.15 um made gm times Rb drift from 0.89 to 1.02 across the corners, in
plain ngspice runs of the bias alone at the four corners. lvt cascodes (10 um by 0.15 um) hold both
drains near 0.25 V and keep gm times Rb at 0.84 to 0.86 in the same runs.

VCAS sits higher than first estimated
-------------------------------------

The replica loop settles VCAS at 1.24 to 1.29 V over the corners (``replica`` bench in plain
ngspice at the four corners), against an estimate of about 1.05 V, because M2 needs about 0.9 V of Vgs at 28 uA/um. The folded-cascode OTA still regulates,
with about 0.36 V left for its pfet load at 1.62 V, so the load is a low-voltage cascode of wide
devices (64 um by 1 um).

The replica reads high at the fast corner
-----------------------------------------

A full cell at the replica's VGB and VCAS carries 17.0 to 17.2 times the replica current at the
typical, slow and slow_cold corners (a plain ngspice deck with one cell beside the bias), against a scale of 16.7, and 18.2 times at the fast corner.
The cells' M2 drains sit at VDD while the replica's sits at VGB, which lifts the cells' internal
node by 20 to 70 mV, and drain-induced barrier lowering in M1 then adds current. The error is left
as it is, because it raises the cell current at the fast corner only, where compression and gain
have margin.

Transient benches read the tone 4 dB low
----------------------------------------

The first ``function`` run (``signoff sim`` at the typical corner) reported 9.9 dB against 13.9 dB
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
