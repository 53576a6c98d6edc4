# robdrv

robdrv is a wideband driver amplifier IP for IHP SG13G2 with 1.2 V sg13_lv devices. It takes an upconversion mixer's output on IN and drives the gate of an on-chip power amplifier, modelled as 1 pF, on OUT, with 12 dB or more of voltage gain at 500 MHz over a band from 40 MHz to 1 GHz. Two inverter stages give the gain and an NMOS source follower gives the drive. The second inverter is linearised by shunt feedback through R_F2 and by an inverter-based active load. The input stage, the second stage and the active load are all built from one unit inverter. The load unit runs at m = 6 times the unit current, biased from two diodes that are fingers of the same unit at the same current density, so its share of the second stage's transconductance is a count of units times a mirror ratio of one reference, and its third-order current opposes the second stage's.

Every unit is current-defined. Its NMOS gate is self-biased through R_BIG, R_F2 or R_FC, and its PMOS gate is AC-coupled from the NMOS gate through C_c and biased through R_b from VBP, a diode PMOS fed from a constant-g_m reference. The unit's g_u then follows 1/R_S of the reference, and the stage gain x = N2 g_u R_F2 is a unit count times a ratio of rppd resistors.

```
            C_IN 10p+20p             R_F2 300                   C_C2
  IN ──┤├──┬── stage 1 ──┬──────── stage 2 ───┬── OUT2 ──┤├──┬── follower ── OUT
           │  28 units   │ X        30 units  │                │  MSF + sink     │
           └── R_BIG ────┘                    ├── active load  R_G to VDD      1 pF
                                              │   1 unit at 6 I_u, R_FC        (PA gate)
     g_m reference ── VBP ── every unit's PMOS gate (through C_c, R_b)
                   ── VBPL, VBNL ── the load's gates (level-shifted diodes at 6 I_u density)
     bias: R_REF + diode NMOS ── VBN ── sink gate
```

The datasheet, `doc/datasheet.rst`, gives the pins, the operating conditions, every row at every corner and the main curves. The behavioural model is `model/robdrv.va`.

robdrv has no logic, so nothing in it goes through the kit's OpenROAD flow and no configuration of kind block exists.

## Results

The figures below come from `signoff run signoff/robdrv.toml` in the CI run of revision 93ea597 on a clean clone (`bash .ci/run`, 8 cores), whose verdict was SIGNOFF OPEN: every binding row was met at every corner except the ones on the pending list. Later revisions change only the documents, the input coupling and the way `make` runs its benches. Each cell gives the driver with the core's capacitance-only extraction from the drawn layout, and in parentheses the same bench with the core's schematic, from `signoff sim signoff/robdrv.toml BENCH --schematic --samples 0` on revision c184d15, whose schematics are the same. The model and follower rows have no schematic figure. That schematic has no wire-load estimates any more, because the drawn core replaced them. The mismatch run was made with the extracted core only. The input stage, follower, bias and reference are schematics with estimated wire loads in both. Gain is output voltage over input-pin voltage, with a 50 ohm source and 1 pF on OUT.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| gain at 500 MHz (dB) | at least 12 | 15.98 (15.96) | 13.98 (13.96) | 15.21 (15.19) | 16.56 (16.54) | met |
| 500 MHz tone gain (dB) | at least 12 | 15.95 (15.93) | 13.95 (13.93) | 15.17 (15.15) | 16.52 (16.50) | met |
| lower -3 dB edge (MHz) | at most 40 | 1.78 (1.78) | 1.79 (1.79) | 1.45 (1.46) | 2.19 (2.19) | met |
| upper -3 dB edge (MHz) | at least 1000 | 2419 (2433) | 2460 (2499) | 1994 (2013) | 2854 (2859) | met |
| IMD3 at 100 mV per tone (dBc) | at most -36 | -47.5 (-47.5) | -45.5 (-45.4) | -43.6 (-43.6) | -48.2 (-48.1) | met |
| IMD3 over 30 mismatch samples at tt (dBc) | at most -36 | worst -47.3 | | | | met |
| R_F2 loop phase margin (deg) | at least 45 | 90.2 (90.9) | 86.7 (87.3) | 89.9 (90.5) | 90.9 (91.7) | met |
| R_BIG loop phase margin (deg) | at least 45 | 125.6 (125.7) | 129.3 (129.4) | 126.5 (126.5) | 125.1 (125.2) | met |
| R_FC loop phase margin (deg) | at least 45 | 180 (180) | 180 (180) | 180 (180) | 180 (180) | met (loop gain at most 0.12) |
| output 1 dB compression (mV peak) | at least 200 | 373.0 (372.4) | 330.7 (330.3) | 321.4 (321.6) | 392.4 (391.4) | met |
| supply power (mW) | at most 24 | 12.33 (12.33) | | | | met |
| start-up settling (us) | at most 5 | 1.20 (1.20) | 1.16 (1.16) | 1.38 (1.38) | 1.01 (1.01) | met |
| peaking above the 500 MHz gain (dB), project row | at most 1 | 0.25 (0.26) | 0.23 (0.24) | 0.28 (0.28) | 0.26 (0.27) | met |
| IMD3 improvement from the active load (dB) | at least 3 | | -6.87 to -1.62 | | | not met, pending |
| model agreement on IMD3 (dB) | at most 3 | 0.62 | 0.10 | 0.68 | 0.64 | met |
| model small-signal gain at 500 MHz (dB), project row | at least 12 | 15.98 | 13.98 | 15.21 | 16.56 | met |
| follower bias current (mA), project row | at least 2 | 4.09 | 3.05 | 3.02 | 5.53 | met |
| stretch: IMD3 at tt (dBc) | at most -42 | -47.5 (-47.5) | | | | met |
| stretch: upper -3 dB edge at tt (MHz) | at least 1500 | 2419 (2433) | | | | met |

These figures were made with C_IN at 18.3 pF. C_IN is now 30.3 pF, as the specification asks, which raises the gain by about 0.3 dB at every corner and changes no row's verdict (design notes, Input coupling).

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, low resistors, high capacitors), ss_hot (1.08 V, 105 C, high resistors and capacitors) and ff_cold (1.32 V, -40 C, low resistors and capacitors). The active-load improvement is taken at ss process with the ss_cold passives at 1.08 and 1.32 V and at -40 and 105 C: it reads -5.08, -6.87, -1.62 and -2.05 dB at (1.08 V, -40 C), (1.32 V, -40 C), (1.08 V, 105 C) and (1.32 V, 105 C). The load makes IMD3 worse at all four points. The design notes record three attempts at the row and an IMD3 split by block and by term, which show the load's third-order products adding to stage 2's instead of cancelling them.

The drawn core is checked by `signoff run signoff/robdrv_core.toml` in the same CI run: DRC and LVS are clean, the planted drain-contact fault is caught by LVS, and stage 2's gain on the extracted core (the core_a2 row, at least 3.5) is 4.58, 3.90 and 4.86 at tt, ss_cold and ff_cold. signoff holds that row open, and it is listed as pending, because the reference, follower and bias that the core's bench needs are not drawn.

The driver's configuration plants two circuit faults in copies of the project, and the faults check of the same CI run shows each caught by the row that it aims at: R_F2 instanced as rsil at the same size, in the schematic and the layout, fails the model's gain row (model_gain, -5.16 to -3.02 dB against 12), and the follower sink mirrored at a quarter of its ratio fails follower_current (0.80 to 1.45 mA against 2). The quarter sink, planted once, failed no row of the specification (design notes, Planted circuit faults), so the follower's bias current got a row of its own.

The same run prints more figures at each corner (tt, ss_cold, ss_hot, ff_cold): the reference current (8.35, 6.78, 9.10 and 7.72 uA), the gate swing over the pair overdrive of the load (1.27, 1.62, 1.13 and 1.39) and of stage 2 (0.30, 0.46, 0.29 and 0.31), min abs(1 + T) of the R_F2 loop (0.84, 0.82, 0.84 and 0.84), and A2 (4.58, 3.90, 4.26 and 4.86).

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| IN | input | AC-coupled through C_IN, driven from 50 ohm |
| OUT | output | follower output, about VDD - 0.6 V at DC, into the PA gate |

## Blocks

| block | file | contents |
|---|---|---|
| robdrv_input | `cells/robdrv_input.sp` | C_IN (30 pF) split between the NMOS and PMOS gates, 28 units, R_BIG, R_b1 |
| robdrv_core | `cells/robdrv_core.sp` | 30 units, R_F2, one active-load unit with R_FC and its two gate couplings, the C_c and R_b of every unit |
| robdrv_follower | `cells/robdrv_follower.sp` | C_C2, R_G, follower MSF, sink |
| robdrv_bias | `cells/robdrv_bias.sp` | R_REF, diode NMOS, VBN decoupling |
| robdrv_gmref | `cells/robdrv_gmref.sp` | beta multiplier with rppd R_S, static start-up, VBP diode, the load's level-shifted VBPL and VBNL diodes and their decoupling |
| robdrv_unit | `cells/robdrv_unit.sp` | the unit inverter, NMOS 5 um and PMOS 11 um at L = 0.2 um |
| robdrv | `cells/robdrv.sp` | top level, closes the three loops |

The core is drawn by `layout/robdrv_core.py` with the kit's PCells (138 by 115 um, picture in `doc/robdrv_core.png`). It is clean in DRC and LVS, and every driver bench simulates its capacitance-only extraction. The other blocks are schematics with estimated wire loads.

## Using it

You need a machine with ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 or newer, GNU make and the project's sign-off command `signoff`. `signoff` judges every bench against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

On a fresh machine two commands do all the set-up, each creating the Python environment in `.venv` first:

```
make            # every bench at the typical corner, then one table of the results
make check      # measurement tests, the core's layout, then signoff run on every configuration in signoff/
```

`make` prints its table whatever is still pending and fails only when a bench cannot run. `make check` is the test command that CI runs (`.ci/run`), and it prints the pending list at the end.

`make` runs the benches side by side, as many at once as `nproc` gives (`make TYPICAL_JOBS=4` sets another number), the longest first. Each bench writes its output to `build/typical/BENCH.log` in its own run folder under `build/signoff/`, and one line is printed as each bench starts and as it finishes, with its time and exit status. The loadbenefit bench runs its three level searches and its AC run two at a time, or `ROBDRV_BENCH_WORKERS` at a time when that is set, because `signoff` already runs its four points side by side. Every ngspice run has one thread. On this project's 8-core machine, shared with other jobs that kept 3 to 6 ngspice runs going, `time make` took 11 min 54 s with the benches side by side and 18 min 21 s with them in turn. The model bench, whose single-tone sweep is one ngspice run, was the longest at 710 s.

Records that are not part of CI are make targets, and each writes its table under `doc/`:

| target | record |
|---|---|
| `make crossings` | shortest benches at the four crossings, on the extracted core (`doc/crossings.rst`) |
| `make reference-sweep` | the g_m reference and its start-up trip point over the corners and crossings (`doc/reference.rst`) |
| `make out2-impedance` | the core's output and the follower's input impedance at OUT2 (`doc/out2_impedance.rst`) |
| `make loadbenefit-attempt1`, `-attempt2`, `-attempt3`, `-attempt4` | the four load_benefit attempts (`doc/loadbenefit/`) |
| `make loadbenefit-margins` | the fourth attempt's designs at ss_hot and the ff, 105 C, 1.08 V crossing, and the choice of m (`doc/loadbenefit/attempt4_margins.rst`) |
| `make loadbenefit-split`, `-split4` | IMD3 split by block and by term at the four slow points, of the replica load and of the load at its own density (`doc/loadbenefit/split.rst`, `split4.rst`) |
| `make unit-sweep` | length sweep of the self-biased unit of the first cut (`doc/unit_sweep.rst`) |
| `make floor` | the level search on a resistive divider, its numerical floor |
| `make layout-png` | the picture of the drawn core |
| `make model` | the model compiled with OpenVAF into `build/model/robdrv.osdi` |
| `make sweetspot` | IMD3 against output level at tt, model with and without the load and transistor points (`doc/sweetspot.rst`, `doc/sweetspot.png`) |
| `make datasheet` | the datasheet's plots: the sweet spot, the core's picture and the gain at the four corners (`doc/datasheet_gain.png`) |

A whole CI run (`bash .ci/run` on a clean clone of revision 93ea597 with an empty HOME: set-up, the measurement tests, the model, the core's layout and `signoff run` on both configurations with their planted faults) took 12 min 2 s on 8 cores and 47 min 51 s with `taskset -c 0,1` on two of them, with the other six cores idle. CI aims at 30 minutes on its 8 cores. Most of the time is the 34 two-tone level searches of the driver's configuration and the model bench's four single-tone sweeps (about 4 CPU-minutes a corner); the core's configuration, with DRC, LVS, extraction, its three corners and the planted fault, takes about 15 s.

## Benches

| bench | kind | figures |
|---|---|---|
| ac | deck | gain at 500 MHz, band edges, peaking, A2, the follower's bias current, the active load's currents, VBPL and VBNL, into the load that a row's `cload` sets (1 pF otherwise) |
| tone | deck | gain of a 500 MHz tone at 15 mV on the pin, supply power |
| twotone | command | IMD3 at 100 mV per tone, tone levels, gate swings over the pair overdrive |
| loadbenefit | command | IMD3 with and without the load at equal level, the follower's own IMD3, gain and peaking without the load, improvement |
| stability | deck with post | worst phase margin over the downward unity crossings of the R_F2, R_BIG and R_FC loops, min abs(1 + T), loop gain at 500 MHz |
| biasloops | command | phase margins of the loops that level-shift the VBPL and VBNL diodes, each opened in a copy of the reference |
| compression | deck with post | output 1 dB compression at 500 MHz from the phasors of each level's waveforms |
| startup | deck with post | settling after a 1 us supply ramp, idle current, the reference current at the end |
| model | command | a1 and f_out from the AC gain, a3, a5 and f_nl from a 500 MHz single-tone sweep, the model's and the transistors' IMD3 at 100 mV per tone, imd3_error_db |
| modelgain | command | a1 and f_out from the AC gain, and the model's small-signal gain at 500 MHz from an AC run of the model |
| inputz | deck | impedance into IN at 500 MHz as parallel R and C, S11 against 50 ohm |
| psrr | deck | gain from VDD to OUT at 500 MHz with the source AC-grounded, as a rejection (positive when OUT moves less than VDD) and referred to the input |
| noise | command | output noise density and noise figure at 500 MHz from `.noise` on the sparse solver, the source's noise against 4kTR times the gain squared, the kit resistors' share |
| harmonics | command | HD2 and HD3 of a 500 MHz tone at 200 mV peak on OUT, the level set within 1% in one ngspice session |
| core | deck (`signoff/robdrv_core.toml`) | stage 2 gain on the extracted core, biased by the reference |

Every bench that starts from the DC point prints the reference current and fails below 4.3 uA, 80% of its lowest design value (5.37 uA at ss, -40 C, 1.08 V with high resistors, `doc/reference.rst`). This catches a DC point in the reference's zero-current state. The two-tone benches set each output tone to 100 mV within 1% inside one ngspice session. They start from the level that the AC gain predicts, correct it once, and change the sources with `alter` so that a mismatch sample keeps its devices. The measurement code is the Python package in `robdrv/`, tested by `pytest` with inputs in `tests/cases/`.

## Open items

`signoff/pending` lists what is not met or not built, each with its figure or reason. The design notes are in `doc/design_notes.rst` and the design review in `doc/design_review.rst`.
