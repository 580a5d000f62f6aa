# Reeline

Reeline is a 4 GHz, 8 dB distributed amplifier on SKY130. It is the gain stage ahead of the slicer
in an optical-link receiver, and it runs from 1.62 to 1.98 V over -40 to 85 C. Four nfet_01v8
cascode cells sit on 50 ohm gate and drain lines built from lumped coils and MIM pads. Each cell is
fully shunt-peaked: an interstage coil Lp joins the common-source drain to the cascode source, and a
gate coil Lg sits on the cascode gate. A constant-gm bias with a start-up branch sets the cell
current through a replica, and a folded-cascode OTA holds the replica's internal node at VDD/5 by
driving the cascode gates (VCAS).

```
          DC block 1 nF (bench)                                 bias tee (bench): 10 uH to VDD, 1 nF, 50 ohm
 IN --||--+-1.25n-+--2.5n--+--2.5n--+--2.5n--+-1.25n-+--Rtg 35--+-- 470 -- VGB
                  |        |        |        |                  |
                cell1    cell2    cell3    cell4              102 pF
                  |        |        |        |
 Rtd 35 + 102 pF -+-1.25n-+--2.5n--+--2.5n--+--2.5n--+-1.25n-+-- OUT

 cell k:  M1 gate on the gate line, M2 drain on the drain line,
          Lp (50 pH, 25 ohm across) from M1 drain to M2 source,
          Lg (30 pH, 5 ohm in series) from M2 gate to a 5 pF bypass, fed from VCAS through 1 k
```

The coils are lumped models with a Q of 10 at 4 GHz outside the core. Coil loss is modelled, not
extracted. Every other resistor and capacitor is a kit device.

## Results

These figures come from `signoff run signoff/reeline.toml`, the run that CI makes, on the schematic
(no layout has been drawn yet). The worst column gives the least favourable corner of typical, slow,
fast and slow_cold. The limits are the specification's.

| Figure | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| S21 at 1 GHz | at least 8 dB | 13.86 dB | 12.48 dB, slow | sparam |
| S21 at 1 GHz, 20 mismatch samples at slow | at least 8 dB | | 12.19 dB, sample 12 | sparam |
| Upper -3 dB edge | at least 4 GHz | 6.14 GHz | 5.78 GHz, slow | sparam |
| Worse of S11 and S22, 0.1 to 4 GHz | at most -10 dB | -15.9 dB | -13.2 dB, fast | sparam |
| Least Rollett k, 0.1 to 20 GHz | above 1 | 5.71 | 2.57, fast | sparam |
| Peaked cell Gm at 4 GHz over 100 MHz | at least 0.9 at slow | | 0.990, slow | gm |
| Peaked over plain Gm bandwidth (stretch) | at least 1.5 | 1.30, missed | 1.30, typical, not measured at fast | gm |
| Noise figure at 1 GHz | at most 6 dB | 4.82 dB | 5.51 dB, slow | noise |
| Output 1 dB compression at 1.62 V | at least -3 dBm | 5.86 dBm | 4.55 dBm, slow | p1db |
| Supply power | at most 63 mW at typical | 54.0 mW | | power |
| Bias branches | at most 1.5 mA | 0.96 mA | 1.09 mA, fast | power |
| 1 GHz tone gain from power-up | at least 8 dB | 13.86 dB | 12.48 dB, slow | function |
| Ring 5 to 10 ns after a 2 fC kick | at most 1 mVpp | 0.0017 mVpp | 0.0021 mVpp, fast | stability |
| Start-up from a 10 us ramp | settled by 20 us | 10.6 us | 13.9 us, slow_cold | startup |
| Replica loop phase margin | at least 45 deg | 89.8 deg | 88.7 deg, fast | replica |

In the same run the power bench gives 7.2 to 7.3 mA for each cell at the typical corner, with VGB
at 0.876 V and VCAS at 1.275 V. The peaked cell's Gm edge lies beyond the 50 GHz sweep at the fast
corner, so its bandwidth ratio is not measured there, and it reads 1.41 at slow and 1.43 at
slow_cold. The model rows are not built yet. Every row that is not met or not built is listed in
`signoff/pending`.

Three records are made outside CI, each on the schematic and each written into `doc/` by its
generator. Over 100 mismatch samples at slow the total cell current has a sigma of 4.1% of its
mean and the worst S21 is 12.09 dB (`doc/mismatch.rst`). Start-up takes at most 13.9 us from a
10 us ramp at every corner and crossing, with the cell current at most 3.3% above its final value,
and settles within 6 us of a 100 ns ramp (`doc/startup.rst`). Every binding row is met at the six crossings (`doc/crossings.rst`).

## Setting up

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Tcl with tcllib, and make. On Debian:

```
apt-get install -y tcl tcllib make
make check
```

The project also needs `signoff`, the sign-off tool installed on the design machines. It runs the
benches at every corner and over mismatch, and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Make targets

| Target | What it does |
|---|---|
| `make` | runs every bench at the typical corner (`CORNER=slow` for another) and prints a table of the figures |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make check` | runs `make test` and `make signoff`, which is the test command of CI |
| `make mismatch` | runs 100 mismatch samples of sparam at slow and writes `doc/mismatch.rst` |
| `make startup` | runs start-up at every corner and crossing and from 100 ns and 1 ms ramps, and writes `doc/startup.rst` |
| `make crossings` | runs every bench at the six crossings and writes `doc/crossings.rst` (`JOBS=3` runs in parallel) |

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: `coil`, `reeline_cell`, `reeline_bias`, `reeline_core` (the four cells and the bias, the block to be drawn), `reeline_peaking` and the top `reeline` |
| `bench/` | one ngspice deck a bench, `fixture.spice` with the bench's DC block and bias tee, and the configurations of the records outside CI (`mismatch.toml`, `startup.toml`, `crossings.toml`) |
| `meas/` | Tcl that turns the benches' wrdata files into figures |
| `signoff/` | `reeline.toml` with the locked limits it includes, and `pending` |
| `tests/` | tcltest cases for `meas/`, with their inputs in `tests/cases/` |
| `doc/` | the design review table, the design notes, and the generated records with their Tcl generators |

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| sparam | DC, then two AC sweeps from 0.1 to 20 GHz, one a driven port | S21 at 1 GHz, -3 dB edge, worst match with its frequency and port, port impedances at 0.1 GHz, least k and mu, group delay |
| gm | AC on the core alone, one cell driven through 50 ohm, peaked and plain | Gm at 4 GHz over 100 MHz, Gm edges and their ratio, least Re(Yin) to 20 GHz |
| noise | .noise at 1 GHz, source resistor at 290 K, load noiseless | noise figure |
| p1db | 13 transients from -24 to +6 dBm available at 1 GHz | output and input 1 dB points |
| power | transient from a 10 us supply ramp | supply power, bias current, each cell's current from its drain coils, VGB, VCAS |
| function | transient from a 10 us supply ramp, then a -30 dBm tone at 25 us | tone gain |
| stability | transient from power-up, then 2 fC into each cascode source, 20 ns apart | largest peak-to-peak 5 to 10 ns after each kick at OUT and every d, xb and cg |
| startup | 10 us supply ramp | time until the mean cell current stays within 5%, peak cell current over its final value |
| replica | whole amplifier, loop broken between xr and sense outside the core, then a 10 mV step of the target in a closed-loop copy | phase margin, crossover, overshoot, VCAS, least Vds - Vdsat over the bias transistors |
