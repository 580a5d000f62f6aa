# Reeline

Reeline is a 4 GHz, 8 dB distributed amplifier on SKY130. It is the gain stage ahead of the slicer
in an optical-link receiver, and it runs from 1.62 to 1.98 V over -40 to 85 C. Four nfet_01v8
cascode cells sit on 50 ohm gate and drain lines built from lumped coils and MIM pads. Each cell is
fully shunt-peaked: an interstage coil Lp joins the common-source drain to the cascode source, and a
gate coil Lg sits on the cascode gate. A constant-gm bias with a start-up branch sets the cell
current through a replica, and a folded-cascode OTA holds the replica's internal node at VDD/5 by
driving the cascode gates (VCAS).

```
          DC block 1 nF (bench)                          bias tee (bench): 10 uH to VDD, 1 nF, 50 ohm
 IN --||--+--T1--+--T2--+--T3--+--T4--+--+-- Rb 40 -- 158 pF
                 |      |      |      |  |
               cell1  cell2  cell3  cell4  +-- Rs 26 -- follower <-- VGB, and OUT through 25 pF, low-passed
                 |      |      |      |
 Rtd 46 + 102 pF-+--T1--+--T2--+--T3--+--T4--+-- OUT

 Tk:      a centre-tapped coil, its tap on cell k's node and its halves coupled, with a MIM pad
          gate line: 0.92 + 1.30 nH (k = 0) at the end cells, 1.30 + 1.30 nH (k = 0.08) inside
          drain line: 0.35 + 1.07 nH at the end cells, 1.07 + 1.07 nH inside, all at k = 0.16
 cell k:  M1 gate on the gate line, M2 drain on the drain line,
          Lp (70 pH, 108 ohm across) from M1 drain to M2 source,
          Lg (20 pH, 1.8 ohm in series) from M2 gate to a 3.4 pF bypass, fed from VCAS through 1 k
```

The lines' coupled halves take the gain peak at their cut-off out of the band, and the end cells'
short outer halves and smaller pads hold the match up to the cut-off.

At small signal the gain stays flat from 1 MHz up, so long patterns see the same gain as short
ones. At 100 mVpp the follower below reaches its current limit and the low end is not held (see
Results). The gate line ends in Rb and its bypass in the band, and below a few tens of MHz in Rs and a unity-gain
follower (`reeline_return`) that holds the return at VGB. The follower is biased from VGB and
draws about 0.25 mA. Below about 20 MHz the drain termination's 102 pF coupling opens and the
drain's gain rises toward twice its value in the band. The follower's input therefore takes a
fifth of OUT through a DC block, low-passed near the drain coupling's own corner, and lowers
the gate line's gain by the same factor. Every resistor and capacitor of that network is poly
or MIM, like the drain termination, so its corner follows the drain's over the corners.

The drain line, with its far-end termination and the feed to the follower, is a subcircuit of its
own in one file a variant. The uniform line (`netlist/reeline_drain_uniform.spice`) is drawn
above. The tapered line (`netlist/reeline_drain_taper.spice`) raises its far end and shortens the
run to OUT for more output power. It holds every row the uniform line holds but gains only 0.24
to 0.34 dB of output 1 dB point (both lines' sign-off runs, extracted core), because a steeper
taper closes the eye at the fast corner (see Results). `signoff run signoff/reeline.toml -D variant=taper` signs it off, and the uniform line is
the default.

The coils are lumped models with a Q of 10 at 4 GHz outside the core. Coil loss is modelled, not
extracted. Every other resistor and capacitor is a kit device, and every poly resistor outside the
core carries its contact heads (`netlist/poly_resistor.spice`): the kit's contact resistance of
the corner over the contacts that the kit's generator draws at each end. The core (the four cells
and the bias) is drawn in Magic and simulated from its extracted capacitance between the lumped
lines. Inside it, Rb and Rcp keep their drawn form for LVS, and the design notes compute what their
heads would do to the cell current. The return follower is not drawn yet and is simulated from
its schematic with estimated wire loads.

## Results

The extracted columns come from `signoff run signoff/reeline.toml` with the uniform drain line,
the default, which CI runs on the extracted core with each device's fingers merged (see the design
notes). The worst column gives the least favourable corner of typical, slow, fast and slow_cold. The schematic column comes from
`signoff sim signoff/reeline.toml` with every bench at the same four corners, `--schematic` and no
mismatch samples, on the core's schematic without wiring (`make datasheet`). The taper column
comes from `signoff run signoff/reeline.toml -D variant=taper` on the extracted core. The last six
rows are the project's own, held in `signoff/reeline.toml` and, for the tapered line's output
power, `signoff/variant/taper.toml`, and every other limit is the specification's.

| Figure | Limit | Schematic, worst | Extracted, typical | Extracted, worst | Taper, extracted, worst | Bench |
|---|---|---|---|---|---|---|
| S21 at 1 GHz | at least 8 dB | 13.50 dB, slow | 14.40 dB | 13.26 dB, slow | 13.60 dB, slow | sparam |
| S21 at 1 GHz, 20 mismatch samples at slow | at least 8 dB |  |  | 12.98 dB, sample 8 | 13.33 dB, sample 8 | sparam |
| Upper -3 dB edge | at least 4 GHz | 6.01 GHz, slow | 6.23 GHz | 5.75 GHz, slow | 5.39 GHz, slow | sparam |
| Worse of S11 and S22, 0.1 to 4 GHz | at most -10 dB | -10.77 dB, slow | -14.01 dB | -10.80 dB, slow | -11.03 dB, slow | sparam |
| Least Rollett k, 0.1 to 20 GHz | above 1 | 3.12, fast | 3.58 | 3.15, fast | 3.10, fast | sparam |
| Peaked cell Gm at 4 GHz over 100 MHz | at least 0.9 at slow | 0.991, slow |  | 0.983, slow | 0.983, slow | gm |
| Peaked over plain Gm bandwidth (stretch) | at least 1.5 |  | 1.72 | 1.13, fast, missed | 1.13, fast, missed | gm |
| Noise figure at 1 GHz | at most 6 dB | 5.68 dB, slow | 5.10 dB | 5.68 dB, slow | 5.77 dB, slow | noise |
| Output 1 dB compression at 1.62 V | at least -3 dBm | 4.74 dBm, slow | 5.61 dBm | 4.58 dBm, slow | 4.92 dBm, slow | p1db |
| Supply power | at most 63 mW at typical | 54.7 mW, typical | 54.7 mW |  | 54.8 mW, typical | power |
| Bias branches | at most 1.5 mA | 1.09 mA, fast | 0.96 mA | 1.09 mA, fast | 1.09 mA, fast | power |
| 1 GHz tone gain from power-up | at least 8 dB | 13.49 dB, slow | 14.39 dB | 13.25 dB, slow | 13.60 dB, slow | function |
| Ring 5 to 10 ns after a 2 fC kick | at most 1 mVpp | 0.329 mVpp, fast | 0.208 mVpp | 0.330 mVpp, fast | 0.317 mVpp, fast | stability |
| Start-up from a 10 us ramp | settled by 20 us | 14.79 us, slow_cold | 12.73 us | 14.93 us, slow_cold | 14.93 us, slow_cold | startup |
| Replica loop phase margin | at least 45 deg | 89.8 deg, fast | 89.7 deg | 89.5 deg, fast | 89.5 deg, fast | replica |
| Model S21 at 1 GHz against the transistors | at most 0.5 dB | 0.145 dB, fast | 0.093 dB | 0.141 dB, fast | 0.154 dB, fast | model |
| Group delay deviation, 0.1 to 4 GHz, from the model (stretch) | at most 10 ps | 113 ps, slow, missed | 69 ps, missed | 120 ps, slow, missed | 130 ps, slow, missed | model |
| S21 spread, 0.1 to 4 GHz | at most 2 dB | 2.89 dB, slow, missed | 1.12 dB | 3.22 dB, slow, missed | 3.58 dB, slow, missed | sparam |
| S21 peak over its 1 GHz value, 0.1 to 20 GHz | at most 1 dB | 1.65 dB, fast, missed | 0.67 dB | 1.78 dB, slow, missed | 1.71 dB, slow, missed | sparam |
| Eye height over outer swing, PRBS7 at 8 Gb/s, 100 mVpp, from the model | at least 0.5 | 0.50, fast | 0.67 | 0.54, fast | 0.565, fast | model |
| Eye height over outer swing, PRBS15 at 8 Gb/s, 100 mVpp, from the model | at least 0.5 | 0.49, fast, missed | 0.64 | 0.53, fast | 0.547, fast | model |
| Lift of S21 from 1 to 100 MHz over its 100 MHz value | at most 1 dB | 0.58 dB, slow | 0.06 dB | 0.59 dB, slow | 0.34 dB, slow | lowend |
| Output 1 dB compression at 1.62 V, tapered line | at least 7.6 dBm |  |  |  | 4.92 dBm, slow, missed | p1db |

In the same run the power bench gives 7.27 to 7.33 mA for each cell at the typical corner, with VGB
at 0.876 V and VCAS at 1.275 V, the bias branches 0.96 mA and the return follower 0.25 mA. The
low end stays within 0.59 dB above and 0.69 dB below its 100 MHz value from 1 to 100 MHz at every
corner (`lift_db`, `sag_db`). The group delay of the transistors holds within 20 to 57 ps of its
mean over 0.5 to 4 GHz (`gd_dev_ps`), the model's PRBS7 eye has 7 to 15 ps of deterministic
jitter, and the model stays within 0.14 to 0.45 dB of the transistors' S21 from 0.1 to 5 GHz
(`s21_error_band_db`). The slowest decay after a kick is 287 ps at 6.36 GHz (Q 5.7) at fast. The
core's own configuration, `signoff run signoff/reeline_core.toml`, finds no DRC error in the kit's
KLayout deck or in Magic's full rules, matches the schematic in LVS, and gives 0.989 for the
peaked cell's Gm at 4 GHz over 100 MHz at slow on Magic's own extracted netlist. Every row that is
not met, and every part not built, is listed in `signoff/pending`: the spread and the peak miss
at slow and fast because the terminations, with their contact heads, are drawn for the match at
slow, the gain rises again below about 300 kHz, the cell current peaks at start-up, and the
follower is not drawn yet (see the design notes).

Four records are made outside CI on the extracted core, each written into `doc/` by its
generator. Over 100 mismatch samples at slow the total cell current has a sigma of 4.2% of its
mean and the worst S21 is 12.83 dB (`doc/mismatch.rst`). Start-up takes at most 14.93 us from a
10 us ramp at every corner and crossing, but the cell current peaks at up to 2.24 times its final
value on the way (`doc/startup.rst`). Every specification row but the noise figure is met at the
seven crossings: the noise figure reads 6.32 and 6.29 dB at ff, 85 C with passives low at 1.62 and
1.98 V. The bias branches draw 1.299 to 1.432 mA over 20 mismatch samples at the hottest crossing
(`doc/crossings.rst`). `make records` (`doc/records.rst`) sweeps the model's S21 and group delay
from 10 MHz to 20 GHz, runs the 8 Gb/s PRBS through the model at every corner, and runs the same
pattern through the whole amplifier on the extracted core at typical, slow and fast, whose eyes
open to 0.62, 0.59 and 0.48 of the outer swing against the model's 0.67, 0.62 and 0.54. It also
holds a 10 mV step for 2 us through the model and through the extracted amplifier at typical and
slow (`bench/hold.sp`, with coupling parts of 100 uF and 100 mH). There the transistors' output
grows to 2.3 times its first value within 100 ns while the model's holds, because the return
follower's class A output can sink only about 150 uA and cannot hold the return against the step.
The low end is therefore flat at small signal only, and that stands open in `signoff/pending`
with the start-up peak and the noise figure at the hot crossings.
The datasheet is `doc/datasheet.rst`.

## Layout

`layout/reeline_core.tcl` draws the core from the kit's device generators with its own wires, and
`make layout` writes `build/layout/reeline_core.gds`. The four cells sit in a row with the replica
pair between cells 2 and 3, so that a linear gradient cancels between the replica and the mean
cell. Each M1 and M2 is 50 fingers of 5 um, every finger contacted on both ends. The bias lies east
of the row: the 25 pF VCAS bypass with Rb and the divider beneath it, then the matched groups. The
core is 1020.9 um by 32.7 um.

![Drawn core](doc/reeline_core.png)

![Cell row](doc/reeline_cells.png)

| Port | Layer | Edge | Position (um) |
|---|---|---|---|
| g1 to g4 | met3 | bottom, facing the gate line | x 14.2, 62.1, 138.4, 186.3 |
| d1 to d4 | met3 | top, facing the drain line | x 14.2, 62.1, 138.4, 186.3 |
| xa1 to xa4, xb1 to xb4 | met3 | top, side by side for Lp | xa x 43.1, 91.0, 109.5, 157.4; xb x 33.7, 81.6, 118.9, 166.8 |
| cg1 to cg4 | met3 | top, beside xb for Lg | x 27.8, 75.7, 124.8, 172.7 |
| vss | met3 | bottom, a tap at each end of the cell row's ground bus | x 0 to 11.8 and 188.7 to 200.5 |
| vgb, xr, sense, vdd, vcas | met4 | east | y 0.45, 1.85, 2.65, 5.0, 17.5 |

Positions are the centres of the pins, and the spans for vss. The chip's ground must join both vss
taps, because the 1.4 ohm bus between them carries the cells' current. The top netlist ties xr to
sense, which closes the replica loop outside the core so that a testbench can break it there.

## Setting up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, Icarus Verilog
(`iverilog -g2012`, for the model), Tcl with tcllib, and make. The model's testbench passes in
Icarus 13 and in Debian's Icarus 12. On Debian, Tcl, tcllib, make and Icarus come from:

```
apt-get install -y tcl tcllib make iverilog
make
make check
```

`make` runs every bench once at the typical corner and prints a table of the figures, each row
naming the netlist that it was simulated on. `make check` runs the tests and the sign-off, which
is what CI runs.

The datasheet's plots also need gnuplot, which `make plots` installs from Debian's gnuplot-nox
when it is missing. The datasheet itself is `doc/datasheet.rst`.

The project also needs `signoff`, the sign-off tool installed on the design machines. It runs the
benches at every corner and over mismatch, and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Model

`model/reeline_model.sv` is a real-number model of the amplifier for the chip's simulations in
Icarus Verilog (`iverilog -g2012`). Its input `in_v` is the incident wave at IN, the voltage that a
50 ohm source would put across a matched load, and its output `out_v` is the voltage across the
50 ohm load at OUT, so that `out_v / in_v` is S21 at small signal. Both are increments about the
bias. The off-chip DC block and bias tee are not part of the model.

The model holds the gate and drain lines exactly as `netlist/reeline.spice` draws them, between
their real ends (the ports, the terminations with their bypasses, and the bias's own resistance at
VGB), and each cell as the pi model of its Y-parameters, with a rational Gm of up to third order
whose drain current is limited to ISAT tanh(i / ISAT). A centre-tapped coil is stamped as the exact
admittance matrix of its two coupled halves, so it needs no inner node and stays finite at k = 0.
The values come from a SystemVerilog package `reeline_params`, one file a drain line variant and
corner. The cells' values are also parameters of the module with the package's value as their
default. The lines are a table in the package, one row an element (kind, nodes and values), which a
testbench can replace by its own with `PACKAGE_LINES(0)` and the `add_` tasks. The packages in
`model/params/`, named `reeline_VARIANT_params_CORNER.sv`, are generated by `make records` and
copied there for the chip's simulations. The tapered line's four were copied from the model bench
of its sign-off run, which fits the same package:

```
iverilog -g2012 model/params/reeline_uniform_params_slow.sv model/reeline_model.sv your_testbench.sv
```

The time loop runs at a fixed step of 1 ps. Each package carries its network's step as
straight-line statements, which `model/params.tcl` writes through `model/step.tcl`, and the model
takes them when its own network matches the one they were written for. A step then costs about
0.1 ms of Icarus time on the machine of the sign-off run (the 2^7-1 PRBS of 47,625 steps takes
4.8 s there). Any other network, such as one that a testbench adds with the `add_` tasks,
is stepped by loops over the same lists at about 0.25 ms a step, and an instance built from the
package's lines prints a note when that happens. If you edit a package by hand, run
`tclsh model/step.tcl PACKAGE` to rewrite its step. Every element is
mapped by the trapezoidal rule, so the time-domain response equals the frequency-domain one at the
prewarped frequency tan(pi f T) / (pi T). The limit's correction enters one step late, and it
vanishes at small signal. A sample that is not a number raises an `$error`, is counted in
`bad_samples`, and holds the output at NaN until a number returns.

| Task or function | Result |
|---|---|
| `s_parameters(f, s21_re, s21_im, s11_re, s11_im, s22_re, s22_im)` | S-parameters at f from a complex nodal solve |
| `s21(f, re, im)` | S21 alone |
| `group_delay(f, spacing, delay)` | group delay from the turn of S21's phase across `spacing` |
| `prewarped(f)` | the frequency at which the time step reproduces the response at f |
| `restart` | clears every state of the time loop |
| `restart_at(level)` | sets every state as if the input had been held at `level` for ever |

`make test` compiles the testbench `model/reeline_model_tb.sv` into `build/model/` with the package
named by `MODEL_PARAMS`. That is the typical package of the drain line in `VARIANT`,
`model/params/reeline_uniform_params_typical.sv` unless you give another variant or package.
The testbench prints `s21_model_db`, `gd_ripple_ps` and `op1db_model_dbm`. Two plusargs write S21
from 10 MHz to 20 GHz and the compression steps:

```
vvp -n build/model/reeline_model_tb.vvp +sweep=build/model/sweep.txt +gain_steps=build/model/steps.txt
```

The model bench, `model` in `signoff/reeline.toml`, makes a package at each corner of the sign-off
run from the same netlist as the other benches. `model/cells.tcl` takes every instance of
`reeline_body` that is not part of a cell as a line element and refuses one that it does not know
(a primitive, or a subcircuit other than `coil`, `centre_tapped_coil`, `reeline_return` and the
kit's poly resistors and MIM capacitors). An instance of `reeline_return` is a follower from its
`in` to its `out`, with `vgb`, `vdd` and `vss` as bias. `bench/follower.sp` measures each follower at
the corner with VGB from the cell bench, twice, each copy's input held by the kit passives that
reach it in the top netlist: the open-circuit gain from `in` to `out`, and the output impedance,
from 0.1 MHz to 10 GHz. `model/params.tcl` fits the gain as (G0 + G1 s) / (1 + A1 s) within 1% and
1 degree, and the output impedance as R + sL within 2%, both up to 15 MHz, and refuses a follower
that does not hold. Above that the gate bypass holds the return, while the follower's open output
peaks near 1 GHz, so the fit stops there. The model stamps the follower as its output impedance
beside a current of its gain over that impedance times its input voltage, and steps it by the
trapezoidal rule like every other element. `bench/passives.sp` measures each element at the corner at 1 GHz, a
centre-tapped coil twice with its tap grounded, once driven from each end, which gives L1, L2, M,
R1 and R2. `bench/cells.sp` biases the four cells as in the amplifier (each drain below VDD by the
drain line's DC drop) and measures each cell's Y-parameters at its gate-line and drain-line nodes.
`model/params.tcl` fits them (Gm with as few poles as hold within 1% and 1 degree from 0.1 to
8 GHz) and writes the package. `model/bench.tcl` then runs the p1db and sparam decks on the
transistors, fits the soft limit to the transistors' compression, runs the model's testbench on the
final package, and runs a 2^7-1 PRBS (three patterns) and a 2^15-1 PRBS (one pattern and 40 bits)
at 8 Gb/s and 100 mVpp through the model, each held at its pattern's mean before its first edge.
Each eye is read against the sent bits: the pattern is regenerated from its polynomial and seed,
the delay is found by correlation, and the height is the least sent one less the highest sent zero
at the best sampling phase, with the amplifier's inversion taken into account, so a closed eye
reads negative. The bench prints these figures:

| Figure | Meaning |
|---|---|
| `s21_model_db`, `s21_transistor_db` | S21 at 1 GHz of the model and of the transistors |
| `s21_error_db` | their difference at 1 GHz |
| `s21_error_band_db` | the largest difference of \|S21\| in dB over 0.1 to 5 GHz |
| `gd_ripple_ps` | the model's group delay deviation over 0.1 to 4 GHz |
| `op1db_model_dbm`, `op1db_transistor_dbm` | output 1 dB compression at 1 GHz |
| `eye_fraction`, `eye_jitter_ps` | the model's 2^7-1 eye height over its outer swing, and its crossing spread, after the first of three patterns |
| `eye_long_fraction`, `eye_long_jitter_ps` | the same for the 2^15-1 pattern, over one whole pattern |

The long pattern is 4.1 million steps and sets the bench's time. In the sign-off run, with every
bench sharing the machine's cores, the 2^15-1 PRBS took 480 s of Icarus at typical, the
transistors' p1db deck 137 s and the 2^7-1 PRBS 11 s, so the model bench takes about 12 minutes a
corner there and sets the length of CI.

The model's eye at typical and fast below comes from the PRBS of the model bench on the extracted
core (`make plots`).

![Model eye](doc/reeline_eye.png)

## Make targets

| Target | What it does |
|---|---|
| `make` | runs every bench at the typical corner (`CORNER=slow` for another) on the extracted core and prints a table of the figures with the netlist of each |
| `make test` | runs the tests of the measurement code, then the model's testbench with the parameter package in `MODEL_PARAMS` |
| `make layout` | draws the core and writes `build/layout/reeline_core.gds` |
| `make extract` | extracts the core with `signoff extract` and merges each device's fingers for the whole amplifier's benches |
| `make signoff` | runs `signoff run` on every configuration in `signoff/`, the amplifier's with `-D variant=uniform` and `-D variant=taper` side by side on four cores each, and fails if any run ends in FAIL or ERROR |
| `make check` | runs `make test`, `make layout` and `make signoff`, which is the test command of CI |
| `make plots` | draws the layout pictures from the GDS, and runs sparam, lowend, noise, p1db, gm and the model bench on the extracted core for the datasheet's plots (gnuplot), the model's eye at typical and fast among them |
| `make datasheet` | runs every bench on the schematic and p1db at 1.98 V on the extracted core, and writes the datasheet's tables from them and from the last `make signoff` |
| `make mismatch` | runs 100 mismatch samples of sparam at slow and writes `doc/mismatch.rst` |
| `make startup` | runs start-up at every corner and crossing and from 100 ns and 1 ms ramps, and writes `doc/startup.rst` |
| `make crossings` | runs every bench and the model bench at the seven crossings, and the power bench over 20 mismatch samples at the hottest, and writes `doc/crossings.rst` (`make -j 4 crossings` runs four crossings side by side, and `JOBS=3` the benches within each) |
| `make records` | runs the model bench at every corner, sweeps the model, runs a PRBS through it and through the extracted amplifier (`bench/records.toml`) at typical, slow and fast, holds a step through both at typical and slow, writes `doc/records.rst` and copies each corner's parameter package into `model/params/` as `reeline_VARIANT_params_CORNER.sv` |
| `make variants` | runs p1db at 1.98 V on each drain line variant and writes the datasheet's side-by-side table of both variants from their last `make signoff` runs (`doc/variants_figures.rst`) |
| `make p1db-variants` | runs p1db at slow, 1.62 V, on each drain line variant and draws their compression in `doc/reeline_p1db_variants.png` |

Every target that runs a bench takes the drain line variant in `VARIANT` (`uniform` unless you give
`VARIANT=taper`) and passes it to signoff as `-D variant=VARIANT`. The uniform line's runs keep the
folders named above (`build/plots`, `build/records`, `build/crossings`, `build/schematic`,
`build/stress`, `build/mismatch`, `build/startup`), and its pictures and records keep their names in
`doc/`. Another variant's folders, pictures and records carry its name after an underscore
(`build/plots_taper`, `doc/reeline_taper_sparam.png`, `doc/records_taper.rst`), so the two variants'
runs stand side by side. `make datasheet` reads the sign-off run of its variant, in
`build/signoff/reeline-VARIANT`.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: `coil` (with `centre_tapped_coil`, the lines' coupled coils), `gate_resistance` (the drawn gates' resistance, which the kit's models leave out), `poly_resistor` (a kit poly resistor with its contact heads), `reeline_cell`, `reeline_bias`, `reeline_core` (the four cells and the bias, the drawn block), `reeline_peaking`, `reeline_return` (the gate termination's return follower) the drain line `reeline_drain` in one file a variant (`reeline_drain_uniform.spice`, `reeline_drain_taper.spice`), and the top `reeline` |
| `layout/` | the Magic scripts of the cell row, the bias and the core, the finger merge of the extracted core, and the picture script |
| `bench/` | one ngspice deck a bench, `fixture.spice` with the bench's DC block and bias tee, the model bench's cell and passives decks, the follower deck of the model bench (`follower.sp`), the transistors' PRBS deck with its generated source (`prbs.sp`, `prbs_source.spice` from `prbs_source.tcl`), the transistors' held step (`hold.sp`), and the configurations of the records outside CI (`mismatch.toml`, `startup.toml`, `crossings.toml`, `records.toml`) |
| `meas/` | Tcl that turns the benches' wrdata files into figures, and the table of `make` |
| `model/` | the real-number model `reeline_model.sv`, its testbench, the PRBS, delay and held-step testbenches of the records, the Tcl of the model bench and its parameter fits, the step writer (`step.tcl`, `reeline_step_writer.sv`), and one generated parameter package a variant and corner in `params/` |
| `signoff/` | `reeline.toml` (kind models, the whole amplifier, one drain line variant a run, with each variant's own rows and faults in `variant/`) and `reeline_core.toml` (kind analog, the drawn core), each with the locked limits it includes, and `pending` |
| `tests/` | tcltest cases for `meas/` and `model/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots and their scripts, the design review table, the design notes, and the generated records with their Tcl generators |

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | DC, then two AC sweeps from 0.1 to 20 GHz, one a driven port | S21 at 1 GHz, -3 dB edge, worst match with its frequency and port, port impedances at 0.1 GHz, least k and mu, group delay, spread of S21 over 0.1 to 4 GHz (`flat_db`), its peak over its 1 GHz value (`peak_db`), the delay's deviation over 0.5 to 4 GHz (`gd_dev_ps`) |
| gm | AC on the core alone, one cell driven through 50 ohm, peaked and plain | Gm at 4 GHz over 100 MHz, Gm edges and their ratio, least Re(Yin) to 20 GHz |
| noise | .noise from 0.1 to 6 GHz, source resistor and load noiseless | noise figure at 1 GHz, with the 50 ohm source's noise at 290 K added |
| p1db | 13 transients from -24 to +6 dBm available at 1 GHz | output and input 1 dB points, output power at the top step (`psat_dbm`), supply power (`supply_1db_mw`) and power-added efficiency (`pae_pct`) at the 1 dB point, each M2's peak Vds and Vdg past the 1 dB point and at the top step, the input power at which they reach 1.95 V |
| power | transient from a 10 us supply ramp | supply power, the bias branches' current (`bias_ma`), the return follower's current from its tail and sink (`return_ma`), each cell's current from its drain coils, VGB, VCAS |
| function | transient from a 10 us supply ramp, then a -30 dBm tone at 25 us | tone gain |
| stability | transient from power-up, then 2 fC into each cascode source and into the return follower's gain node and output, 20 ns apart | largest peak-to-peak 5 to 10 ns after each kick at OUT, every d, xb and cg, and the follower's output and input, and each xb and cg node's decay time constant and Q from 0.2 to 2 ns after the kick into its own cell |
| startup | 10 us supply ramp | time until the mean cell current stays within 5%, peak cell current over its final value |
| replica | whole amplifier, loop broken between xr and sense outside the core, then a 10 mV step of the target in a closed-loop copy | phase margin, crossover, overshoot, VCAS, least Vds - Vdsat over the bias transistors |
| lowend | AC from 10 kHz to 20 GHz between a 10 uF block and a 10 mH, 10 uF bias tee | largest \|S21\| from 1 to 100 MHz over its 100 MHz value (`lift_db`) and its frequency, S21 at 1 and 100 MHz |

The p1db bench's power-added efficiency is 100 (Pout - Pin) / Pdc at the output 1 dB point. Pin
is the power available from the 50 ohm source, not the power that enters IN, so the efficiency
reads low by the input's small mismatch. Pdc is the power of VDD and of the drain's feed, each
averaged over the same whole periods as the tone and interpolated to the 1 dB point as the output
power is. The drain's current is read between the bias tee and OUT, because the tee's 10 uH holds
its operating-point current through each 20 ns step, and the rise of the drain's mean current under
drive comes through the tee's 1 nF instead. Read through the tee's own source, the supply power at
the 1 dB point would come out 1.6 mW low at slow. The datasheet lists the figures at each corner.
