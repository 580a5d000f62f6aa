Design review
=============

The plan of Reeline was worked through by hand against the specification before any circuit was drawn. Each case
below was shown to fail in the plan as first written, and the plan was changed before design work began. No limit of
the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - S11 and S22 at 0.1 GHz at the slow corner. A 40 ohm gate termination reads 48.5 ohm with resistors high at
       85 C, the hot coils add about 30 ohm, the 100 pF termination bypass is -j14 ohm and a 100 pF DC block on the
       bench adds -j16 ohm, which puts the match between -9.3 and -9.9 dB. The fast corner lands on -10.0 dB.
     - serious
     - The bench DC block and the bias-tee capacitor are 1 nF (under 2 ohm at 0.1 GHz). Both terminations are drawn
       at 35 to 40 ohm and budgeted 21% high at slow. VGB reaches the gate termination through about 1 kilohm, so
       the 1 nF block settles in microseconds.
     - ``sparam`` at every corner, which prints ``match_db``, the frequency of the worst match and both port
       impedances at 0.1 GHz.
   * - DR-2
     - An undamped interstage coil turns the input conductance of M1 negative through Cgd1 near the line cut-off.
       At the fast corner Re(Yin) is -3.9 mS a cell at 4 GHz and -7.4 mS at 5.5 GHz, the gate line has gain,
       Rollett k falls to 0.87 at 5 GHz and S11 reaches +9.8 dB at 5.6 GHz.
     - serious
     - A res_generic_po of 25 to 50 ohm is placed across every Lp. Re(Yin) of the peaked cell must stay above minus
       the coil-loss conductance of a gate-line section from 0.1 to 20 GHz at every corner.
     - ``gm`` prints the least Re(Yin) from 0.1 to 20 GHz at every corner, and the ``stability`` row holds k_min
       above 1 at the fast corner.
   * - DR-3
     - Without the damping resistor in series with Lg, the cascode source shows -37 ohm at 10 GHz at the fast corner
       and the xa-Lp-xb loop oscillates near 12 GHz. Above the line cut-off each section takes off about 21 dB, so
       a 1 Vpp oscillation reaches OUT at 0.2 mVpp. An idle check at OUT and Rollett k from an AC solve both miss it.
     - serious
     - The damping rule also covers the cascode source and the drain, whose real parts must stay positive to 20 GHz.
       The ring row kicks each cascode source with 2 fC after power-up and watches OUT and every d_k, xb_k and
       cg_k from 5 to 10 ns after the kick.
     - ``stability`` at every corner (``ring_mvpp``). With the 5 ohm damping resistor of the first cut, shorting it
       moves almost nothing, so the planted fault writes Lg in nanohenries (30 nH) instead. The stability row
       (least Rollett k) catches it at every corner.
   * - DR-4
     - A model that sums Gm along matched lines misses the 33 ohm terminations of the fast corner. At 1 GHz the
       backward waves add with 0.77 of their full sum and the model's S21 reads 1.35 dB above the ladder's, against
       0.5 dB allowed.
     - serious
     - The model solves each line as a ladder between its real ends (the 50 ohm ports, Rtg with its bypass and Rtd
       with its 100 pF), with the kit's resistor and MIM values of the same corner taken from a bench.
     - ``model`` at every corner (``s21_error_db``, at most 0.02 dB on the extracted core in ``signoff run
       signoff/reeline.toml``). The model's testbench solves a ladder with 33 ohm ends against a separate chain of
       ABCD matrices, and shows that a factor of 2 in Z0 or swapped drain-line ends lands at least five
       tolerances away.
   * - DR-5
     - Compression at slow_cold with 5.5 mA a cell at typical. The constant-gm current scales as
       1/(mobility x Rb^2), so slow_cold gives 3.2 mA, a class A limit of +0.1 dBm and an output 1 dB point near
       -2.7 dBm against -3 dBm.
     - moderate
     - Each cell carries 7 mA at typical, which gives about 4.1 mA at slow_cold and an output 1 dB point near
       -0.7 dBm. Supply power at typical rises to 51.5 mW against 63 mW.
     - ``p1db`` at every corner at 1.62 V, and ``power``, which prints each cell's current at every corner.
   * - DR-6
     - The replica loop broken at the OTA output. The return node there carries about 50 fF instead of the 25 pF on
       VCAS, so the crossover moves from about 1.6 MHz to about 800 MHz, past the mirror pole of the OTA, and a sound
       loop can read under 45 degrees.
     - moderate
     - The loop is broken at the OTA's sense input, with a dummy gate loading the return. The bench also prints the
       overshoot of a 10 mV step of the target.
     - ``replica`` at every corner, with the step printed at every corner.
   * - DR-7
     - The OTA's output range at slow_cold. VCAS must reach VDD/5 plus the Vgs of M2, about 1.02 V, and a
       five-transistor stage with pfet inputs at 0.32 V tops out near 1.0 V.
     - moderate
     - The replica amplifier is a folded cascode with pfet inputs.
     - ``replica`` and ``power`` at slow_cold, with VCAS printed.

The same hand analysis found no fault in these cases: S21 at 1 GHz at the slow corner (a ladder solve gave about
11.5 dB), the -3 dB edge (about 5.9 GHz from the lines), the noise figure at slow (4.5 to 5.1 dB), the DC drop on the
drain line with the headroom of M2, power and bias current, the headroom of the constant-gm core, and the start-up
time constants.

Review of the first transistor cut
----------------------------------

The first transistor cut met every binding row at the four corners and over 20 mismatch samples.
It was then re-run over 100 mismatch samples, at the crossings, with other supply ramps and with its
bias devices probed, and each case below failed in that cut. The design as it now stands carries
each fix, and the figures in the fixes come from the extracted core unless a row says otherwise. No
limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-8
     - Bias mismatch at slow. Over 100 samples the total cell current ran from 15.5 to 34.0 mA, a sigma
       of 14.6% of 25.0 mA, and S21 at 1 GHz fell to 10.31 dB
       (``signoff sim signoff/reeline.toml sparam --corner slow --samples 100``). The constant-gm pair
       of 1.8 um by 0.15 um dominated, ahead of the three-finger replica, the vbp mirror and Rb.
     - serious
     - XMn1 is one 5 um finger at the cells' density against 32 fingers of XMn2, which raises I x Rb to
       about 0.19 V. Rb is 4 um by 110 um, the vbp mirrors are 56 um wide, the replica has four fingers
       and the pair's cascodes are wide lvt devices 0.5 um long. The sigma is now 4.2% of the mean and
       the worst S21 is 12.83 dB (``make mismatch`` on the extracted core, with today's lines). The
       matched groups are listed in the design notes.
     - ``make mismatch`` (``doc/mismatch.rst``), with a sigma-over-mean row of at most 0.05 in
       ``bench/mismatch.toml``. The 20-sample S21 row in CI.
   * - DR-9
     - Start-up at slow_cold settled at 19.04 us against 20 us. The OTA sourced about 13 uA into about
       45 pF (its 25 pF and the four 5.1 pF cascode-gate bypasses behind 1 kohm), so VCAS climbed at
       about 0.25 V/us. Until it was up, XMpr drove VGB to 1.21 V and the gate line to 1.00 V against
       0.896 V, and the cells peaked at 1.8 times their final current before settling through the
       1 kohm feed and the 1 nF input block.
     - serious
     - The OTA's tail is 40 uA, so VCAS slews at up to 0.9 V/us. Until the core runs, XMs4 lifts VCAS
       and XMs5 holds xr at ground, so VCAS rises with the core and VGB never runs ahead of it. The VGB
       feed is about 470 ohm, because with 1 kohm the gate line and the 1 nF block alone held the
       slow_cold start at 16.8 us on the schematic. Start-up then took 13.96 us at slow_cold, and
       the cell current peaked at most 1.056 times its final value. With today's lines and the
       return follower it takes at most 14.93 us at every corner and crossing, but the current
       peaks at up to 2.24 times its final value after a 10 us ramp at ff, 1.98 V, -40 C with
       passives high (``make startup``), and a 100 ns ramp at that condition peaks higher. The peak
       stands open in ``signoff/pending``.
     - ``startup`` at every corner, which prints ``settle_us`` and ``peak_ratio``. ``make startup``
       at every crossing and with ramps of 100 ns and 1 ms (``doc/startup.rst``).
   * - DR-10
     - The ring row misses cell modes. At the fast corner a 2 fC kick gives about 14 mVpp at xb1 and is
       gone within 1 ns, and the 5 to 10 ns reading is the drain line settling, so a cell mode with a Q
       below about 70 at 12 GHz would pass.
     - serious
     - The locked row stays. The stability bench also prints, for every xb_k and cg_k, the decay after
       the kick into its own cell: a time constant from the log decrement of the swings between
       successive extremes from 0.2 to 2 ns, the frequency of those extremes and Q, and the slowest
       of them. On the extracted core the slowest decay is 1.04 ns at 5.66 GHz (Q 18.5) at slow_cold
       and 0.92 ns at 6.15 GHz (Q 17.8) at fast, both at xb1. It is the lines' mode near their
       cut-off, which the swings of every cell node follow.
     - ``stability`` at every corner (``decay_tau_ps``, ``decay_ghz``, ``decay_q`` and each node's
       ``tau_*_ps`` and ``q_*``), and the tests of the decay script.
   * - DR-11
     - OTA headroom. At ff, 1.62 V and 85 C with resistors low, the cascode load XMpa had 0.082 V across
       it against a saturation voltage of 0.133 V, because vcp came from XMb6 at about ten times the
       loads' current density. XMn2 kept 29 mV at slow.
     - moderate
     - XMb6 copies the cascode XMpa at the loads' current density above a 12.5 kohm drop, which sets the
       loads' Vds. The loads are pfet_01v8, whose larger Vsg leaves room for the load and its cascode
       on the mirror side. The pair's cascodes run in weak inversion, XMc2 at a quarter of XMc1's
       density, which keeps XMn2 saturated. The least Vds - Vdsat over the bias transistors is 39 to
       61 mV at the four corners and 30 to 85 mV at the crossings, read from the schematic copy of the
       bias beside the extracted core.
     - ``replica`` at every corner, which prints ``headroom_mv`` and the device. A ``bias_headroom``
       row of at least 0 mV at every crossing in ``make crossings`` (``doc/crossings.rst``).
   * - DR-12
     - The replica bench included the bias alone, so its phase margin would never see the drawn core.
       Its cascode-feed model was 39 squares where the peaking network has 19.6, and its VGB load left
       out the 1 nF input block.
     - moderate
     - The OTA's sense input is a core port. The bench runs the whole amplifier (``reeline_body`` with
       the bench ports) and breaks the loop between xr and sense outside the core, with a dummy gate
       on the return. A series source between xr and sense in a closed-loop copy steps the target by
       10 mV. The bias transistors are probed in a schematic copy of the bias, which has the same
       operating point as the core, because capacitance-only extraction leaves the DC unchanged. The
       phase margin is 88.2 to 89.9 degrees at the four corners.
     - ``replica`` at every corner on the extracted core (``pm_deg``, ``overshoot_pct``).
   * - DR-13
     - The kit's models have no gate resistance, while gate poly is 48.2 ohm/sq. A 50-finger device of
       5 um fingers contacted on one end has about 10.7 ohm, which adds noise and gate-line loss that
       no run saw, and the noise figure (5.39 dB at slow) was already the thinnest row.
     - moderate
     - Every finger of M1 and M2 is contacted on both ends through a poly bar with two contacts a
       finger end, because the kit's generator alternates the contacts from finger to finger at
       L = 0.15 um. The drawn gate comes to 3.8 ohm (2.68 ohm of fingers, 0.81 ohm of contacts and
       0.33 ohm of bars), placed in the top as a res_generic_po of 9 um by 0.72 um before each g_k and
       cg_k. On the extracted core the noise figure is 5.55 dB at slow and S21 12.49 dB.
     - ``noise`` and ``sparam`` at every corner.
   * - DR-14
     - The peaking coils (Lp 50 pH, Lg 30 pH) are smaller than the routes that they stand for.
     - moderate
     - xa_k and xb_k are side by side on the core's top edge with cg_k beside them. The drawn routes
       are estimated at 22 pH for xa and 11 pH for xb (an upper bound, because their opposite currents
       run side by side) and 0.9 pH for cg, so Lp keeps about 17 pH for the strap between the pins
       and Lg nearly all of its 30 pH for the run to its bypass. The design notes give each route.
     - ``gm`` on the extracted core in the core's own configuration (``gm_peaking`` 0.988 at slow).

Review of the drawn core and the model
--------------------------------------

The design with its core drawn, extracted and signed off, and with its real-number model, was
re-run at its corners, at seven further crossings, over 300 mismatch samples and through supply
dips, and its model was compared with the transistors from 0.1 to 7 GHz. Each case below was
reproduced in simulation before it was recorded. The figures in the fixes come from the extracted
core unless a row says otherwise. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-15
     - The noise bench's 50 ohm source was not at 290 K. ngspice gives a resistor written with
       temp=16.85 a noise temperature of 317 K at -40, 27 and 85 C alike, so every noise figure read
       high by the ratio 317/290, and the datasheet's sentence that the source sat at 290 K was false.
     - moderate
     - The source resistor is noiseless, and the measurement adds the 290 K source's own noise,
       F = 1 + (input-referred noise)^2 / (4 k 290 K x 50 ohm). The noise figure at slow falls from
       5.55 to 5.44 dB (``signoff sim signoff/reeline.toml noise --corner slow``).
     - ``noise`` at every corner, and the tests of the noise measurement, in which matched pads of
       6 and 10 dB into a noiseless load read their loss.
   * - DR-16
     - No current-density account of the drawn core existed. Counting the cuts in the GDS then showed
       that the bias's mirror group reached its supply bus through one via3 and one via2 a track, and
       its VGB bus the same way, so at the fast corner 1.11 mA and 0.70 mA ran through cuts rated for
       0.48 mA.
     - moderate
     - The mirror group has three supply risers and two VGB risers. The design notes hold the table of
       every strip, via array, column and bus at the fast corner's currents against the kit's tech LEF.
     - The table in the design notes. ``signoff run signoff/reeline_core.toml`` for DRC and LVS of the
       redrawn bias.
   * - DR-17
     - M2's drain voltage under overdrive was never looked at. At 1.98 V the drain line swings above
       the supply by the output amplitude, so near compression M2's Vds can pass the 1.95 V of the 1.8 V
       device. At fast and 1.98 V, cell 4's M2 reaches 1.95 V at -2.0 dBm in and 2.15 V at +6 dBm in
       (``signoff sim signoff/reeline.toml p1db --corner fast --at vdd=1.98``, before the lines were
       re-tuned).
     - moderate
     - The compression bench prints each M2's peak Vds and Vdg at the step past the 1 dB point and at
       the top step, and the input power at which the largest of them reaches 1.95 V. The datasheet
       gives that power at each corner at 1.62 and 1.98 V against the range of the SkyWater SKY130
       PDK documentation, Device Details, 1.8V NMOS FET. With the lines drawn for the eye, only the
       fast corner at 1.98 V reaches it, at -8.2 dBm available (``make datasheet``).
     - ``p1db`` at every corner at 1.62 V, and at 1.98 V in ``make datasheet``.
   * - DR-18
     - The signal handed to the slicer. S21 over 0.1 to 4 GHz spanned 1.9 dB at typical and 4.8 dB at
       fast and peaked 5.3 dB above its 1 GHz value near 6.0 GHz at fast. The group delay spanned
       113 to 265 ps over 0.5 to 4 GHz at fast, and the model's 8 Gb/s PRBS7 eye opened to 24 to 36%
       of the outer swing.
     - serious
     - Each line is four centre-tapped coils with coupled halves (k = 0.08 on the gate line, 0.16 on
       the drain line), short outer halves and smaller pads at the end taps. The terminations and the
       gate bypass are drawn for the eye (48 ohm, 54 ohm, 448 pF). The sign-off run gives an eye of
       0.54 to 0.62 of the outer swing, a delay within 18 to 36 ps of its mean over 0.5 to 4 GHz, and
       a peak of 0.61 to 1.89 dB. The spread of 1.10 to 3.69 dB misses the project's 2 dB at slow and
       slow_cold and stays pending with its analysis (design notes).
     - ``sparam`` at every corner (``flat_db``, ``peak_db``, ``gd_dev_ps``, with the project's rows
       flatness and peaking), ``model`` at every corner (``eye_fraction``, ``eye_jitter_ps``,
       ``s21_error_band_db``, with the project's row eye), and the transistors' PRBS eyes of
       ``make records``.
   * - DR-19
     - The peaking coils were sized on the schematic and not re-tuned on the drawn core. The peaked
       cell's Gm bandwidth was 1.01 (fast) to 1.29 (typical) times the plain cascode's against the
       stretch row's 1.5.
     - moderate
     - Lp is 70 pH across 80 ohm, Lg 20 pH behind 1 ohm and the cascode-gate bypass 3.4 pF. The
       ratio is 1.70 to 1.81 at typical, slow and slow_cold and 1.14 at fast, where the peaked Gm
       already rises 0.76 dB above its 100 MHz value. Four attempts are recorded in the design notes.
       The re-tune also lifted the drain's least real part, which was negative near 7 GHz at slow in
       the first cut, to 1.29 ohm.
     - ``gm`` at every corner (``bw_ratio``, the stretch row gm_bandwidth), ``sparam`` (``k_min``) and
       ``stability`` at every corner.

Review of the eye at the slicer
-------------------------------

The design with its lines drawn for the eye (centre-tapped coupled coils, 48 and 54 ohm
terminations, a 448 pF gate bypass, the peaking re-tuned on the extracted core) was re-run at its
corners and at seven further crossings, with PRBS7 transients on the transistors and FFT eyes of
the transistors' AC response for longer patterns. Each case below was reproduced in simulation
before it was recorded. The figures in the fixes come from the extracted core. No limit of the
specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-20
     - The eye held for PRBS7 only. With coupling parts large enough not to set the low end, S21
       from 10 kHz to 1 MHz stood at 27.0, 25.8, 28.0 and 26.5 dB (typical, slow, fast,
       slow_cold) against 15.0 to 15.8 dB at 1 GHz. Below about 9 MHz the gate bypass opened and
       the gate line's voltage doubled, and below about 15 MHz the drain termination's 100 pF
       coupling opened and the backward currents reached the load. PRBS15 eyes were 0.20 to 0.25
       of the outer swing, and PRBS20 eyes 0.02 to 0.05.
     - serious
     - The gate line ends in Rb and its bypass in the band and, below a few tens of MHz, in Rs and
       a unity-gain follower that holds the return at VGB. The follower's input takes about a
       fifth of OUT through a DC block, low-passed by poly and MIM like the drain coupling, so
       the gate line's gain halves where the drain's doubles. The design notes give the network
       and its attempts, and the datasheet the response from 10 kHz and the eye by pattern. This
       holds at small signal: the follower's class A output sinks only about 150 uA, which the
       transistors' held step exceeds, and a shelf remains below 300 kHz. Both stand open in
       ``signoff/pending``.
     - ``lowend`` at every corner (``lift_db`` and ``s21_1m_db``, the project's row low_end),
       ``model`` at every corner (``eye_long_fraction``, the project's row eye_long), and the held
       step of ``make records`` on the transistors and the model at typical and slow.
   * - DR-21
     - The gate bypass was 246 units of 30 um by 30 um MIM, 0.22 mm2, 6.6 times the drawn core,
       chosen for the PRBS7 eye.
     - moderate
     - With the follower holding the return, the bypass only has to take the return over above a
       few tens of MHz. It is 88 units (158 pF). With 66 units the response dipped 0.75 dB near
       300 MHz. No MOS capacitance is needed. The datasheet gives the passives' area.
     - ``lowend`` and ``sparam`` at every corner, and the area in the datasheet.
   * - DR-22
     - The resistors had no contact heads. The kit's res_generic_po is rsh x l / w alone, and
       each licon to poly is a separate resistance (rcp1: 145 ohm typical, 214 ohm at res high,
       61 ohm at res low, per contact). With the heads the terminations gained 10 to 15 ohm, Rp
       26 to 39 ohm and Rg 5 to 7 ohm, the match at slow read -9.07 dB against -10 dB, and the
       peaked cell's Gm bandwidth fell to 1.32 at slow.
     - serious
     - Every poly resistor outside the core is written through ``poly_resistor``, the kit's
       resistor between two heads of rcp1 over the contacts that the kit's generator draws
       across each end. The terminations, Rp, Rg and Rf are redrawn with their heads. Inside the
       core, Rb and Rcp keep their drawn form for LVS, and the design notes compute what their
       heads would do to the cell current (up to 3% less).
     - ``sparam``, ``gm`` and ``stability`` at every corner, the 20 mismatch samples at slow.
   * - DR-23
     - The eye measure could not read a closed eye. It sorted each sample by its received level
       against the threshold, not by the bit that was sent, so its height was never negative and
       was blind to a flipped bit.
     - moderate
     - The record is aligned to the sent sequence by correlation, and the height is the least
       sent one less the highest sent zero, negative when the eye is closed. Each caller names the
       path's polarity.
     - The eye tests, with a known closed eye, a swapped pair and both polarities, and ``model``
       at every corner.
   * - DR-24
     - The hottest, highest-current crossing (ff, 1.98 V, 85 C, res and cap low) was not run. The
       cells drew 43.4 mA and the bias branches 1.386 mA against 1.5 mA, and the current-density
       table's worst cuts rose to about 0.44 mA against 0.48 mA.
     - moderate
     - The crossing is in the crossings record, with the power bench over 20 mismatch samples
       there. The bias branches draw 1.299 to 1.432 mA over the samples. The current-density table
       is redone at that crossing's currents, with one more riser wherever a cut passed 0.4 mA.
     - ``make crossings`` (``doc/crossings.rst``), and the table in the design notes.
   * - DR-25
     - The core's ground bus had no resistance in any run. Tapped at one end, it put the cells'
       sources 4.5 to 33.1 mV above the tap at the hottest crossing, so the cells' currents would
       differ by more than 20% while the power bench showed them equal.
     - moderate
     - The bus is tapped at both ends, and the sources then differ by 3.8 mV (4.0 mV in the
       worst sample). The design notes give the hand calculation from the drawn geometry.
     - The calculation in the design notes, and ``signoff run signoff/reeline_core.toml`` for DRC
       and LVS of the redrawn core.

Figures in this review, the design notes, the datasheet and the records that no longer matched
their runs were re-read from today's: the worst mismatch S21 (12.83 dB, ``make mismatch``), the
start-up time (14.93 us at most, ``make startup``) and the records' gate bypass (158 pF,
``make records``), all on the extracted core.
