Reeline datasheet
=================

Reeline is a 4 GHz, 8 dB distributed amplifier on SKY130. It is the gain stage ahead of the slicer
in an optical-link receiver. Four nfet_01v8 cascode cells sit on 50 ohm gate and drain lines built
from lumped coils and MIM pads. Each cell is fully shunt-peaked: an interstage coil Lp joins the
common-source drain to the cascode source, and a gate coil Lg sits on the cascode gate. A
constant-gm bias with a start-up branch sets the cell current through a replica, and a
folded-cascode OTA holds the replica's internal node at VDD/5 by driving the cascode gates (VCAS).
The bias needs no setting from you.

Block diagram
-------------

.. code-block:: none

             you: DC block                                         you: bias tee to VDD, 50 ohm load
   IN --||--+--T1--+--T2--+--T3--+--T4--+--+-- Rb 40 -- 158 pF
                   |      |      |      |  |
                 cell1  cell2  cell3  cell4  +-- Rs 26 -- follower <-- VGB, and a fifth of OUT
                   |      |      |      |                             through 25 pF
   Rtd 46 + 102 pF-+--T1--+--T2--+--T3--+--T4--+-- OUT

   Tk:      one centre-tapped coil a cell, its tap on the cell's gate or drain node, its halves
            coupled (gate line 0.92 + 1.30 nH at the end taps and 1.30 + 1.30 nH with k = 0.08
            inside; drain line 0.35 + 1.07 nH at the end taps and 1.07 + 1.07 nH inside, all at
            k = 0.16), with a MIM pad at each tap
   cell k:  M1 (250 um / 0.15 um) gate on the gate line, M2 drain on the drain line,
            Lp (70 pH, 108 ohm across) from M1 drain to M2 source,
            Lg (20 pH, 1.8 ohm in series) from M2 gate to a 3.4 pF bypass, fed from VCAS through 1 k

   bias:    constant-gm core and start-up -> vbp mirrors -> replica (M1r, M2r) -> VGB
            OTA: replica internal node against VDD/5 -> VCAS
   return:  unity-gain follower, biased from VGB, holding the gate termination's return at VGB
            from DC to a few tens of MHz

The drawn core holds the four cells and the bias. The coils, the line pads, the terminations, the
bypass capacitors and the return's follower are placed outside it in the top netlist. The follower
is simulated from its schematic and is not drawn yet. Every poly resistor outside the core carries
its contact heads, the kit's contact resistance over the contacts that the kit's generator draws
at each end. The drawn gates' resistance (about
3.9 ohm for each M1 and M2) is carried by a kit resistor before each gate, because the kit's models
have none.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - IN
     - input
     - RF input, 50 ohm. It sits at VGB, so you must AC-couple it.
   * - OUT
     - output
     - RF output, 50 ohm. The cells' DC current enters here from VDD through your bias tee.
   * - VDD
     - supply
     - 1.62 to 1.98 V, for the bias, the replica and the return follower
   * - VSS
     - ground
     - the cells' ground bus and the bias

The subcircuit ``reeline`` in ``netlist/reeline.spice`` has these four pins. ``reeline_body`` in the
same file also brings out each cell's cascode source (xb1 to xb4) and the replica loop (xr and
sense), which a testbench can break. The core's pin positions are given in the Layout section of
the README.

Operating conditions
--------------------

Reeline runs from 1.62 to 1.98 V over -40 to 85 C. It is signed off at four corners, whose
conditions are read from the sign-off run's decks:

.. include:: datasheet_figures.rst
   :start-after: .. begin corners
   :end-before: .. end corners

The benches stand for your parts around the amplifier. The input DC block is 1 nF, and the output
bias tee is 10 uH to VDD with 1 nF to a 50 ohm load, which stands for the slicer. Both add under 2
ohm at 0.1 GHz. A 100 pF block would add about 16 ohm and cost the match at 0.1 GHz most of its
margin at the slow and fast corners, so use 1 nF or more, and see Coupling parts for long
patterns. The return follower charges your input block to VGB through the gate line at power-up,
so a much larger block will slow the start.

The bias point at each corner, from the power bench in the sign-off run on the extracted core, is:

.. include:: datasheet_figures.rst
   :start-after: .. begin bias
   :end-before: .. end bias

The cell current comes through OUT and is counted in the supply power. The bias branches and
the return follower both draw from VDD. The power bench prints them apart, the follower's
0.17 to 0.27 mA from its tail and sink (``return_ma``), and the bias row holds the bias branches
alone.

Performance
-----------

Every figure in this section comes from one of two runs unless its paragraph names another. The
sign-off run is the one that CI makes, on the extracted core with each device's fingers merged. The
schematic run simulates every bench at the same corners on the core's schematic, with no mismatch
samples. Run ``make signoff`` and then ``make datasheet`` to remake both and the tables below.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

Each row of the specification's limits is listed below with its limit. The worst corner is the
least favourable of the corners at which the row is held, with its conditions. A row held at named
corners only gives no typical figure. Every limit is the specification's.

.. include:: datasheet_figures.rst
   :start-after: .. begin limits
   :end-before: .. end limits

Frequency response
~~~~~~~~~~~~~~~~~~

.. figure:: reeline_sparam.png

   S21, S11 and S22 at the four corners, on the extracted core, from
   ``signoff sim signoff/reeline.toml sparam --corner CORNER --samples 0``, one run for each corner
   (``make plots``). S11 is drawn solid and S22 dashed.

The coupled halves of the line coils take the gain peak at the lines' cut-off out of the band, so
in the same runs S21 falls from the band edge without rising first. What is left is a tilt across
the band that follows the corner. At the fast corner the low poly and the cold coils leave the
terminations low, and S21 rises 1.4 dB above its 1 GHz value near 2.2 GHz. At the slow corner the
high poly and the hot coils lift the low end, and S21 falls about 3.2 dB from 0.1 to 4 GHz. The
middle panel gives the group delay, which rises at the lines' cut-off near 6.5 GHz. The match is
worst at 0.11 GHz at the slow corner (S22, -10.80 dB), where the contact heads and the hot coils'
resistance add to the terminations.

Low-frequency response
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: reeline_lowend.png

   S21 from 10 kHz to 20 GHz at the four corners, on the extracted core, between a 10 uF DC block
   and a 10 mH and 10 uF bias tee that set no low end of their own, from
   ``signoff sim signoff/reeline.toml lowend --corner CORNER --samples 0``, one run for each corner
   (``make plots``).

From 1 MHz to the band the gain stays within 0.6 dB above and 0.7 dB below its 100 MHz value at
every corner, so a run of equal bits up to a microsecond long sees the gain of the band. Below a
few tens of MHz the drain termination's 100 pF coupling opens and the drain's gain rises toward
twice its band value, and the follower that drives the gate termination's return lowers the gate
line's gain by the same factor, because it takes about a fifth of OUT through a 25 pF DC block.
Below about 300 kHz that block opens in turn, and S21 rises again, by 2.3 to 3.7 dB at 100 kHz
and 6.5 to 7.3 dB at 10 kHz, so patterns with content below a few hundred kHz still see a shelf.
The flat response holds at small signal only. The return follower's output sinks at most about
150 uA, so a step of more than a few mV at the input drives it to its limit, and the transistors'
10 mV step held for 2 us grows to 2.3 times its first value within 100 ns (`Model records
<records.rst>`_).
The low-end bench prints the largest S21 from 1 to 100 MHz over its value at 100 MHz
(``lift_db``), which the project holds at 1 dB at every corner, the largest dip below it
(``sag_db``) and S21 at 1 MHz.

Coupling parts
~~~~~~~~~~~~~~

You must add a DC block at IN, because the gate line sits at VGB, and a bias tee at OUT, because
the cells' current enters there. Together with your source and load, these two set the low end of
the whole link, since the chip alone is flat. Keep their corners well below the lowest line of
your data: a pattern of 2^N - 1 bits at rate B has its lowest line at B / (2^N - 1), 63 MHz for
PRBS7 and 244 kHz for PRBS15 at 8 Gb/s, and scrambled data reaches lower still. A block C against
the 100 ohm of source and line sets a corner of 1 / (2 pi x 100 ohm x C), and a choke L against
the 50 ohm load one of 50 ohm / (2 pi L). The benches' 1 nF and 10 uH give 1.6 MHz and 0.8 MHz,
which suit a PRBS7 pattern only. For PRBS15 at 8 Gb/s keep both corners a decade below its lowest
line, for example with 100 nF and 100 uH (16 kHz and 80 kHz). These sizes follow from that rule
and were not simulated with a long pattern. A larger block also takes longer to charge at power-up, because the follower charges it
to VGB through the gate line.

Noise
~~~~~

.. figure:: reeline_noise.png

   Noise figure against frequency at the four corners, on the extracted core, from
   ``signoff sim signoff/reeline.toml noise --corner CORNER --samples 0``, one run for each corner
   (``make plots``). The figure is that of a 50 ohm source at 290 K: the bench's source resistor
   is noiseless, and the measurement adds the source's own 4 k 290 K x 50 ohm. The 50 ohm load is
   noiseless.

The specification holds the noise figure at 1 GHz, where it reads 4.17 to 5.68 dB over the
corners in the sign-off run, 5.68 dB at slow. The return follower's output devices and the lower
terminations that the contact heads forced cost about 1 dB against the earlier lines. At two
crossings of the specification's ranges, ff at 85 C with passives low at 1.62 and 1.98 V, it
reads 6.32 and 6.29 dB (``make crossings``), over the specification's 6 dB. That stands open
with its analysis in the design notes.

Compression
~~~~~~~~~~~

.. figure:: reeline_p1db.png

   Output power against available input power at 1 GHz, at 1.62 V at each of the four corners, on
   the extracted core, from ``signoff sim signoff/reeline.toml p1db --corner CORNER --samples 0``,
   one run for each corner (``make plots``). The compression row runs every corner at 1.62 V, so
   typical and fast are drawn at 1.62 V too. Each circle marks the output 1 dB compression point
   that the p1db bench reads from its 13 steps.

The p1db bench also prints the output power at its top step, +6 dBm available (``psat_dbm``), and
the power-added efficiency at the 1 dB point (``pae_pct``). The efficiency takes the input power
as the power available from the 50 ohm source, so it reads low by the input's small mismatch. Its
supply power is that of VDD and of the drain's feed at the 1 dB point, with the drain's current read
where the bias tee meets OUT. Both figures are given for each drain line at every corner in
Variants below.

Safe input power
~~~~~~~~~~~~~~~~

The drain line swings above the supply by the output amplitude, so under overdrive M2's drain can
pass the range of the 1.8 V device, 1.95 V for Vds and Vgs (SkyWater SKY130 PDK documentation,
Device Details, 1.8V NMOS FET). The p1db bench prints each M2's peak Vds and Vdg at the first step
past the 1 dB point and at its top step, +6 dBm available, and the available input power at which
the largest of them reaches 1.95 V. The last cell's M2 is always the one that reaches it first. The
rows at 1.62 V come from the sign-off run and those at 1.98 V from
``signoff sim signoff/reeline.toml p1db --corner CORNER --at vdd=1.98 --samples 0`` (``make
datasheet``), both on the extracted core.

.. include:: datasheet_figures.rst
   :start-after: .. begin stress
   :end-before: .. end stress

Keep the available input power below the least safe figure of the table, -8.2 dBm, which is set by
the fast corner at 1.98 V. There M2's Vds reaches 1.98 V at the step past the 1 dB point and falls
again to 1.91 V at +6 dBm as the cells compress. At 1.62 V no corner reaches the range within the
steps, and at 1.98 V only the fast corner does.

Real-number model
-----------------

``model/reeline_model.sv`` stands in for Reeline in your chip's simulations. It is a SystemVerilog
module with a real input and a real output, ``reeline_model (input real in_v, output real out_v)``,
that runs in Icarus Verilog (``iverilog -g2012``) at a fixed step of 1 ps. ``in_v`` is the incident
wave at IN, the voltage that your 50 ohm source would put across a matched load, and ``out_v`` is
the voltage across the 50 ohm load at OUT, so that ``out_v / in_v`` is S21 at small signal. Both
are increments about the bias, and your DC block and bias tee are not part of it. Compile it with
the package of the corner you want:

.. code-block:: none

   iverilog -g2012 model/params/reeline_uniform_params_slow.sv model/reeline_model.sv your_testbench.sv

The model holds the gate and drain lines element by element as the top netlist draws them, between
their real ends (the ports, Rb with its 158 pF bypass, Rs and the return follower with the divider
that feeds it from OUT and VGB, Rtd with its 102 pF), with each coil's series resistance at the
corner's temperature. The follower is a gain from its input to its output behind R + sL, both
fitted up to 15 MHz from a bench of the follower alone at the corner (``bench/follower.sp``);
above that the gate bypass holds the return. A centre-tapped coil is stamped as the
exact admittance of its two coupled halves. Each cell is the pi model of its Y-parameters: an
input shunt, an output shunt, the bridge through Cgd and a Gm(f) that drives the drain line. Each
cell's drain current passes a soft limit, ISAT tanh(i / ISAT). A sample that is not a number is
reported with ``$error`` and holds the output at NaN until numbers return, so an unknown on your
side never passes as a signal.

Every value comes from benches at the same corner and on the same netlist as the sign-off run, and
none is typed in. The model bench (``model`` in ``signoff/reeline.toml``) measures each line element
of ``netlist/reeline.spice`` at the corner, biases the four cells as in the amplifier (each drain
sits below VDD by the DC drop of the drain coils, 17 to 308 mV in the sign-off run), measures each
cell's Y-parameters
from 0.1 to 20 GHz, and fits them. One pole holds each cell's Gm within 1% and 1 degree from 0.1 to
8 GHz at every corner. The soft limit is fitted to the p1db bench's compression at the same corner,
and the model's own 1 dB point is printed beside the transistors'. Each package also carries the
time step of its network as straight-line statements, written by ``model/step.tcl``, which run
about ten times faster in Icarus than the model's general loop. A package edited by hand needs
``tclsh model/step.tcl PACKAGE`` again, and without a matching step the model falls back to the
loop with the same results. ``make records`` copies each corner's package into ``model/params/``,
one file a drain line variant and corner (``reeline_taper_params_slow.sv`` for the tapered line).

.. include:: datasheet_figures.rst
   :start-after: .. begin model
   :end-before: .. end model

The model's S21 at 1 GHz is within 0.141 dB of the transistors' at every corner, against the 0.5 dB
that the specification allows. Its output 1 dB point reads within 0.22 dB of the transistors',
because the soft limit is fitted to their compression at each corner. That fit is made at 1 GHz,
and the model holds no drain headroom, so a long run of equal bits, which sees the drain
line's 50 ohm as the terminations' coupling opens, can swing further in the model than on silicon.
The model has no noise. Two of its cell fits are loose over 0.1 to 8 GHz. The bridge s Cgd (3.2 to
5.1 fF in the packages of model/params) leaves out the real part of the cell's reverse admittance
and misses it by 31 to 63% at its worst point, and the output shunt G + sC misses by 8 to 19%
(``cellK_bridge_error_pct`` and
``cellK_yout_error_pct``, printed by the model bench in the sign-off run). The difference at 1 GHz
in the table above includes both.

.. figure:: reeline_model.png

   The model's S21 (lines) over the transistors' (circles) at the four corners, and their
   difference, on the extracted core, from
   ``signoff sim signoff/reeline.toml model --corner CORNER --samples 0``, one run for each corner
   (``make plots``). Both come from the same run: the transistors' S21 from the sparam deck and the
   model's from its frequency solve.

The sign-off run's model bench prints the largest difference from 0.1 to 5 GHz, 0.14 to 0.45 dB
over the corners (``s21_error_band_db``), the largest at fast, where the return follower's handover
to the gate bypass near 0.1 GHz is least damped.

What the slicer sees
--------------------

Reeline drives the slicer, so what matters is the eye of a pattern at its output, more than any
one figure of S21. The table gives, at each corner of the sign-off run, the low end's largest
rise and largest dip from 1 to 100 MHz against its 100 MHz value (the low-end bench), the spread
of S21 from 0.1 to 4 GHz, its largest value from 0.1 to 20 GHz over its value at 1 GHz, the group delay's largest
deviation from its mean over 0.5 to 4 GHz (all from the transistors' sparam bench), and from the
model bench the model's largest S21 difference from the transistors over 0.1 to 5 GHz and the
eyes of a 2^7-1 and a 2^15-1 PRBS at 8 Gb/s and 100 mVpp. Each eye is read against the sent bits
after the input is held at the pattern's mean, the short pattern after its first repeat and the
long one over one whole pattern, and a closed eye would read negative.

.. include:: datasheet_figures.rst
   :start-after: .. begin slicer
   :end-before: .. end slicer

.. figure:: reeline_eye.png

   The model's output over the second pattern of the PRBS at typical and fast, folded into two
   bits, from the model bench's run in
   ``signoff sim signoff/reeline.toml model --corner CORNER --samples 0`` (``make plots``).

The short pattern's eye opens to 0.54 to 0.67 of the outer swing with 7 to 15 ps of deterministic
jitter, and the long pattern's to 0.53 to 0.64, with 45 to 58 ps, because a long pattern also
carries the low end's remaining 0.6 dB of lift and 0.7 dB of sag and the shelf below 300 kHz. The
project holds both eyes at 0.5 of the outer swing at every corner. The transistors agree: the short
pattern through the whole amplifier on the extracted core, in `Model records <records.rst>`_
(``make records``), opens to 0.62, 0.59 and 0.48 at typical, slow and fast, against the model's
0.67, 0.62 and 0.54. The gap comes from the return follower, whose output can sink only about
150 uA, so at 100 mVpp it cannot hold the gate line's return against the pattern's low-frequency
content, and the drain side's doubling partly returns. The model is linear and does not show it,
so read the model's eyes as small-signal figures. This stands open. The spread and the peak of S21
miss the project's 2 dB and 1 dB at slow and fast, because the terminations, with their contact
heads, are drawn for the match at slow, and both stand in the open items with their analysis.

The model's group delay over 0.1 to 4 GHz deviates by 45 to 120 ps from its mean against the
stretch row's 10 ps. The return follower's feedback cancels the drain coupling's phase as well as
its gain, so the delay no longer turns toward zero below 0.5 GHz, and what is left is the
terminations' tilt and the lines' rise toward their cut-off (Model records).

Peaking
-------

The specification expected the pole at each cascode's internal node near 8 GHz at the slow corner,
where it would droop the cell's Gm across the top of the band. Lp and Lg are there to hold the
peaked cell's Gm flat. The gm bench drives one cell of the core through 50 ohm and holds its drain at
VDD. It compares the peaked cell with a plain cascode at the same bias, whose cascode gate sits on a
bypassed VCAS and whose internal node has no coil.

.. figure:: reeline_gm.png

   Peaked and plain Gm at the slow corner, on the extracted core, from
   ``signoff sim signoff/reeline.toml gm --corner slow --samples 0`` (``make plots``). The lower
   panel gives the plain cascode's phase as measured and with the fitted delay removed, and the
   circle marks the pole.

.. include:: datasheet_figures.rst
   :start-after: .. begin pole
   :end-before: .. end pole

The pole therefore lies about twice as high as the specification expected, and the plain cascode
keeps most of its Gm at 4 GHz on its own. The peaking buys a little flatness at 4 GHz and a wider
Gm edge, at the cost of two small coils for each cell. The table gives both runs at every corner.
The edges are where the magnitude of Gm falls to 1/sqrt(2) of its 100 MHz value.

.. include:: datasheet_figures.rst
   :start-after: .. begin peaking
   :end-before: .. end peaking

An edge beyond the bench's 50 GHz sweep is not measured, and neither is the ratio then.
The stretch row asks for 1.5 times the plain cascode's Gm bandwidth. With Lp, Lg and their damping
re-tuned on the extracted core, and Rp and Rg redrawn with their contact heads, it is met at
typical, slow and slow_cold (1.67 to 1.80) and missed at fast (1.13), where the plain cascode's own edge lies at 41 GHz and any further peaking lifts the
peaked Gm more than 1 dB above its 100 MHz value. The design notes give the four attempts.

Coils
-----

Coil loss is modelled, not extracted. The extraction gives capacitance only, and there is no EM
solver, so every coil is a lumped subcircuit with a resistor set for a Q of 10 at 4 GHz, held flat
in frequency, with the metal-5 temperature coefficient (tc1 = 3.5e-3). The flat resistance is
pessimistic below 4 GHz. Each line coil is the subcircuit ``centre_tapped_coil``: two halves with
their tap on a cell's node and a coupling k between them, written as the exact T equivalent (arms
of l1 + M and l2 + M, and -M from the tap). Each half's resistance counts its share of M, so the
whole coil keeps a Q of 10 at 4 GHz end to end.

.. list-table::
   :header-rows: 1

   * - Coil
     - Halves and coupling
     - Series resistance at 27 C
     - What it stands for
   * - Gate line, cells 2 and 3
     - 1.30 + 1.30 nH, k = 0.08
     - 3.5 ohm a half
     - the line between two cells' pads, with the routes from the pads to the core's g pins
   * - Gate line, cells 1 and 4
     - 0.92 nH outside, 1.30 nH inside, k = 0
     - 2.3 and 3.3 ohm
     - the line from IN, or to the termination, and on to the next pad
   * - Drain line, cells 2 and 3
     - 1.07 + 1.07 nH, k = 0.16
     - 3.1 ohm a half
     - the line between two cells' pads, with the routes from the pads to the core's d pins
   * - Drain line, cells 1 and 4
     - 0.35 nH outside, 1.07 nH inside, k = 0.16
     - 1.1 and 2.9 ohm
     - the line from OUT, or to the termination, and on to the next pad
   * - Lp, each cell
     - 70 pH, 108 ohm across
     - 0.18 ohm
     - the whole loop from M1's drain to M2's source: the routes inside the core to the xa and xb pins
       (estimated at 22 and 11 pH) and the strap between the pins
   * - Lg, each cell
     - 20 pH, 1.8 ohm in series
     - 0.05 ohm
     - the loop from M2's gate through the cg pin to the 3.4 pF bypass, of which the route inside the
       core is estimated at 0.9 pH

When you place the coils, keep the loops within their values: the strap between the xa and xb pins
under about 37 pH (about 60 um of 9 um metal), and the run from each cg pin to its bypass under
about 19 pH. Above about 30 pH on Lg, the peaked Gm rises more than 1 dB at the fast corner. The design notes give the estimate behind each route
(Peaking loops as drawn).

Area
----

The drawn core is 1020.9 um by 32.7 um. The passives outside it, MIM capacitors and poly resistor
bodies as the top netlist and the peaking network size them, take the areas below (``make
datasheet``, read from ``netlist/reeline.spice``, the variant's drain line in
``netlist/reeline_drain_uniform.spice`` and ``netlist/reeline_peaking.spice``). The coils
and the routes between the blocks come on top. The gate bypass is 88 units of 30 um by 30 um,
against 246 before the return was driven, because the follower holds the return below a few tens
of MHz and the bypass only has to take over above that. No MOS capacitance is needed.

.. include:: datasheet_figures.rst
   :start-after: .. begin area
   :end-before: .. end area

Start-up, mismatch and crossings
--------------------------------

Three more records are made outside CI on the extracted core, each written by its generator.

`Start-up <startup.rst>`_ (``make startup``). The bias settles within 5% by 14.93 us from the start
of a 10 us supply ramp at slow_cold, the slowest of the corners and crossings, against 20 us, and
within 7.1 us from a 100 ns ramp. A 1 ms ramp is slow enough for the bias to follow the supply.
On the way the cell current peaks at up to 2.2 times its final value after a 10 us ramp (ff,
1.98 V, -40 C with passives high), and higher after a 100 ns ramp at that condition. The peak
appeared with the return follower and stands open, so size your supply for about twice the cells'
current with a ramp of 10 us or slower, and for more with a faster one.

`Bias mismatch <mismatch.rst>`_ (``make mismatch``). Over 100 mismatch samples at the slow corner the
total cell current has a sigma of 4.2% of its mean, and the worst S21 at 1 GHz is 12.83 dB. The
current sets your output compression, so allow for that spread.

`Crossings <crossings.rst>`_ (``make crossings``). Every bench and the model bench were run once at
the seven crossings of the specification's ranges that the corners leave out. Every row of the
specification but the noise figure is met at every crossing. The noise figure reads 6.32 dB at
ff, 1.62 V, 85 C and 6.29 dB at ff, 1.98 V, 85 C, both with passives low, over the
specification's 6 dB, and stands open. The thinnest match is -11.10 dB at ff, 1.98 V, 85 C with
passives high. Over 20 mismatch samples at ff, 1.98 V, 85 C with passives low, the hottest and
highest-current crossing, the bias branches draw 1.299 to 1.432 mA against 1.5 mA. The model's
PRBS7 eye is 0.54 to 0.66 and its PRBS15 eye 0.495 to 0.62 of the outer swing there.

Variants
--------

Reeline comes with two drain lines, each a subcircuit ``reeline_drain`` in a file of its own, on
the same drawn core, gate line and return. The uniform line (``netlist/reeline_drain_uniform.spice``)
is the one that the rest of this datasheet describes. The tapered line
(``netlist/reeline_drain_taper.spice``) raises its far end with a long coil half that carries no
DC and shortens the run from the last cells to OUT, so that more of each cell's current reaches OUT
at 1 GHz. Include the file of the variant you want beside ``netlist/reeline.spice``, and sign off
either with ``signoff run signoff/reeline.toml -D variant=uniform`` or ``-D variant=taper``
(``make signoff`` runs both).

The cells compress at a fixed input power, so the output 1 dB point follows S21 at 1 GHz. A
steeper taper buys more gain at 1 GHz but needs a far-end termination above what the match allows
at 0.1 GHz, and tilts the fast corner's gain upward from 0.5 to 2 GHz, which closes the eye there.
The tapered line as built is held to the eye at fast and gains 0.24 to 0.34 dB of output 1 dB point
over the uniform line (table below, from both sign-off runs), well short of the 3 dB that the project asks of it (``op1db_taper``, open). A line
with 1.0 to 1.2 dB more than the uniform's closed the model's eye at fast to 0.45 (model bench at
fast, extracted core), and the design notes give it with every other line tried.

.. include:: variants_figures.rst
   :start-after: .. begin variants
   :end-before: .. end variants

.. figure:: reeline_p1db_variants.png

   Output power against available input power at 1 GHz for both drain lines at slow and 1.62 V, on
   the extracted core, from ``signoff sim signoff/reeline.toml p1db -D variant=VARIANT --corner slow
   --samples 0`` (``make p1db-variants``). Each circle marks the output 1 dB point.

The tapered line swings the last cells' drains further for the same input, so at the fast corner
and 1.98 V M2's drain reaches 1.95 V at -9.3 dBm available, against -8.2 dBm on the uniform line
(the table's 1.98 V runs, extracted core).
Hold your input below the figure of the line you use.

The far-end termination keeps its 102 pF AC coupling on both lines. It has to stay near 46 ohm for
the match at 0.1 GHz, so without the coupling it would carry the drain's DC, about 1.5 V over
46 ohm, or some 30 mA.

Open items
----------

Every row that is not met or not built stands in ``signoff/pending`` with its reason:

.. include:: datasheet_figures.rst
   :start-after: .. begin pending
   :end-before: .. end pending
