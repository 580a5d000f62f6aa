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

             you: DC block                                   you: bias tee to VDD, 50 ohm load
   IN --||--+-1.25n-+--2.5n--+--2.5n--+--2.5n--+-1.25n-+--Rtg 35--+-- 470 -- VGB
                    |        |        |        |                  |
                  cell1    cell2    cell3    cell4              102 pF
                    |        |        |        |
   Rtd 35 + 102 pF -+-1.25n-+--2.5n--+--2.5n--+--2.5n--+-1.25n-+-- OUT

   cell k:  M1 (250 um / 0.15 um) gate on the gate line, M2 drain on the drain line,
            Lp (70 pH, 80 ohm across) from M1 drain to M2 source,
            Lg (20 pH, 1 ohm in series) from M2 gate to a 3.4 pF bypass, fed from VCAS through 1 k

   bias:    constant-gm core and start-up -> vbp mirrors -> replica (M1r, M2r) -> VGB
            OTA: replica internal node against VDD/5 -> VCAS

The drawn core holds the four cells and the bias. The coils, the line pads, the terminations and the
bypass capacitors are placed outside it in the top netlist. The drawn gates' resistance (about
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
     - 1.62 to 1.98 V, for the bias and the replica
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
margin at the slow and fast corners, so use 1 nF or more. Because VGB feeds the gate line through
about 470 ohm, your input block charges from it at power-up, and a much larger block will slow
the start.

The bias point at each corner, from the power bench in the sign-off run on the extracted core, is:

.. include:: datasheet_figures.rst
   :start-after: .. begin bias
   :end-before: .. end bias

The cell current comes through OUT and is counted in the supply power.

Performance
-----------

Every figure in this section comes from one of two runs. The sign-off run is the one that CI makes,
on the extracted core with each device's fingers merged. The schematic run simulates every bench at
the same corners on the core's schematic, with no mismatch samples. Run ``make signoff`` and then
``make datasheet`` to remake both and the tables below.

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

Below the lines' cut-off near 6 GHz S21 rises toward the band edge before it falls, most at the
fast corner, where it peaks at 20.0 dB near 6.0 GHz, 5.3 dB above its 1 GHz value, in the same
runs. The match is worst at 0.1 GHz at the slow corner, where the hot coils' resistance adds to
the terminations.

Noise
~~~~~

.. figure:: reeline_noise.png

   Noise figure against frequency at the four corners, on the extracted core, from
   ``signoff sim signoff/reeline.toml noise --corner CORNER --samples 0``, one run for each corner
   (``make plots``). The source resistor is at 290 K and the 50 ohm load is noiseless.

The specification holds the noise figure at 1 GHz. Note that it rises above 6 dB below about
0.65 GHz at the slow corner (0.3 GHz at typical) and above about 4.9 GHz at the slow corner, in the
same runs.

Compression
~~~~~~~~~~~

.. figure:: reeline_p1db.png

   Output power against available input power at 1 GHz, at 1.62 V at each of the four corners, on
   the extracted core, from ``signoff sim signoff/reeline.toml p1db --corner CORNER --samples 0``,
   one run for each corner (``make plots``). The compression row runs every corner at 1.62 V, so
   typical and fast are drawn at 1.62 V too. Each circle marks the output 1 dB compression point
   that the p1db bench reads from its 13 steps.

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

   iverilog -g2012 model/params/reeline_params_slow.sv model/reeline_model.sv your_testbench.sv

The model solves the gate and drain lines as ladders of lumped sections between their real ends
(the ports, Rtg with its 102 pF bypass and the VGB feed, Rtd with its 102 pF), with each coil's
series resistance at the corner's temperature. Each cell is the pi model of its Y-parameters: an
input shunt, an output shunt, the bridge through Cgd and a Gm(f) that drives the drain line. Each
cell's drain current passes a soft limit, ISAT tanh(i / ISAT). A sample that is not a number is
reported with ``$error`` and holds the output at NaN until numbers return, so an unknown on your
side never passes as a signal.

Every value comes from benches at the same corner and on the same netlist as the sign-off run, and
none is typed in. The model bench (``model`` in ``signoff/reeline.toml``) measures each line element
of ``netlist/reeline.spice`` at the corner, biases the four cells as in the amplifier (each drain
sits below VDD by the DC drop of the drain coils, 49 to 375 mV in the sign-off run), measures each cell's Y-parameters
from 0.1 to 20 GHz, and fits them. One pole holds each cell's Gm within 1% and 1 degree from 0.1 to
8 GHz at every corner. The soft limit is fitted to the p1db bench's compression at the same corner,
and the model's own 1 dB point is printed beside the transistors'. ``make records`` copies each
corner's package into ``model/params/``.

.. include:: datasheet_figures.rst
   :start-after: .. begin model
   :end-before: .. end model

The model's S21 at 1 GHz is within 0.03 dB of the transistors' at every corner, against the 0.5 dB
that the specification allows. Its output 1 dB point reads 0.25 to 0.85 dB below the transistors',
because a symmetric tanh compresses more softly than the cells do. The soft limit is fitted at
1 GHz, and the model holds no drain headroom, so a long run of equal bits, which sees the drain
line's 50 ohm as the terminations' coupling opens, can swing further in the model than on silicon.
The model has no noise. Two of its cell fits are loose over 0.1 to 8 GHz. The bridge s Cgd (2.8 to
4.8 fF, model/params) leaves out the real part of the cell's reverse admittance and misses it by 54 to 76% at its
worst point, and the output shunt G + sC misses by 4 to 9% (``cellK_bridge_error_pct`` and
``cellK_yout_error_pct``, printed by the model bench in the sign-off run). The difference at 1 GHz
in the table above includes both.

.. figure:: reeline_model.png

   The model's S21 (lines) over the transistors' (circles) at the four corners, and their
   difference, on the extracted core, from
   ``signoff sim signoff/reeline.toml model --corner CORNER --samples 0``, one run for each corner
   (``make plots``). Both come from the same run: the transistors' S21 from the sparam deck and the
   model's from its frequency solve.

In the same runs, the model stays within 0.18 dB of the transistors below 4 GHz, and within
0.36 dB up to 5 GHz.
Near the lines' cut-off it is up to 2.0 dB off (fast, 6.1 GHz), so do not rely on its edge to
better than about 0.1 GHz.

Group delay and eyes
--------------------

The group delay of the model is 193 to 233 ps on average over 0.1 to 4 GHz, but it does not
hold within 10 ps over that band. The specification's 100 pF termination coupling pulls it down to
-334 ps at 0.1 GHz at typical, and the lines' approach to their cut-off lifts it toward 274 ps at
4 GHz. It holds within 10 ps of its own mean only from 3.4 to 3.7 GHz up to 4 GHz, depending on the
corner. The group delay row is a stretch row and is missed at every corner (see Open items). The
same coupling lifts the gain below 0.2 GHz, to 22.4 to 25.8 dB at 10 MHz.

At 8 Gb/s with a 2^7-1 PRBS of 100 mVpp, the model's output eye opens to 24 to 33% of its outer
swing, with 25 to 47 ps of deterministic jitter. You should plan on equalising after Reeline at this
rate. `Model records <records.rst>`_ (``make records``) gives the dense sweeps, the eyes and a
version of the delay with the terminations changed at every corner.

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
The stretch row asks for 1.5 times the plain cascode's Gm bandwidth and is missed at every corner.
The coils were sized on the schematic without gate resistance, and the drawn gates' resistance
damps the peak that carried the peaked edge. The coils were not re-tuned for the drawn core.

Coils
-----

Coil loss is modelled, not extracted. The extraction gives capacitance only, and there is no EM
solver, so every coil is the lumped subcircuit ``coil``: an inductor in series with a resistor set
for a Q of 10 at 4 GHz, held flat in frequency, with the metal-5 temperature coefficient (tc1 =
3.5e-3). The flat resistance is pessimistic below 4 GHz.

.. list-table::
   :header-rows: 1

   * - Coil
     - Value
     - Series resistance at 27 C
     - What it stands for
   * - Gate and drain line sections
     - 2.5 nH
     - 6.3 ohm
     - the line between two cells' pads, with the routes from the pads to the core's g and d pins
   * - Line end half sections
     - 1.25 nH
     - 3.1 ohm
     - the line from IN or OUT to the first pad, and from the last pad to its termination
   * - Lp, each cell
     - 70 pH, 80 ohm across
     - 0.18 ohm
     - the whole loop from M1's drain to M2's source: the routes inside the core to the xa and xb pins
       (estimated at 22 and 11 pH) and the strap between the pins
   * - Lg, each cell
     - 20 pH, 1 ohm in series
     - 0.05 ohm
     - the loop from M2's gate through the cg pin to the 3.4 pF bypass, of which the route inside the
       core is estimated at 0.9 pH

When you place the coils, keep the loops within their values: the strap between the xa and xb pins
under about 37 pH (about 60 um of 9 um metal), and the run from each cg pin to its bypass under
about 19 pH. Above about 30 pH on Lg, the peaked Gm rises more than 1 dB at the fast corner. The design notes give the estimate behind each route
(Peaking loops as drawn).

Start-up, mismatch and crossings
--------------------------------

Three more records are made outside CI on the extracted core, each written by its generator.

`Start-up <startup.rst>`_ (``make startup``). The bias settles within 5% by 13.96 us from the start
of a 10 us supply ramp at slow_cold, the slowest of the corners and crossings, against 20 us. The
cell current overshoots its final value by at most 5.6%, at the fast crossing with hot, high
passives. From a 100 ns ramp it settles within 6 us, and a 1 ms ramp is slow enough for the bias to
follow the supply.

`Bias mismatch <mismatch.rst>`_ (``make mismatch``). Over 100 mismatch samples at the slow corner the
total cell current has a sigma of 4.2% of its mean, and the worst S21 at 1 GHz is 11.98 dB. The
current sets your output compression, so allow for that spread.

`Crossings <crossings.rst>`_ (``make crossings``). Every bench was run once at the six crossings of
the specification's ranges that the corners leave out. Every binding row is met at every crossing.
The thinnest is the noise figure, 5.85 dB at ff, 1.62 V, 85 C with passives low, where the supply
power is 66.3 mW against a limit that the specification holds at typical only. The bias branches
draw at most 1.31 mA there.

Open items
----------

Every row that is not met or not built stands in ``signoff/pending`` with its reason:

.. include:: datasheet_figures.rst
   :start-after: .. begin pending
   :end-before: .. end pending
