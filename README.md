# Myschop

Myschop is a second-order discrete-time delta-sigma modulator IP for the precision measurement channel of a SKY130 microcontroller. It converts a ±200 mV differential input in a 600 Hz band at fs = 256 kHz, and it uses hybrid chopping, so that the OTA offset and its 1/f noise need no trim from -40 to 105 C and on a 1.62 to 1.98 V supply. The loop is a single-bit cascade of integrators with feedforward (CIFF), with an inner chopper at fs/48 around the first OTA's first stage and a system chopper at fs/192 that inverts the input and both integrator states and is undone by an XOR demodulator.

```
INP,INN ─► system chopper ─┬─► Cs 2 pF, cross-coupled ─► OTA1 + Cint1 4 pF ── x1 ─┬─► Cs2 ─► OTA2 + Cint2 ── x2 ─┐
                           │            Cref 1 pF (1-bit DAC) ─►▲                    │                             │
                           └──────────────────────────► summer  u : x1 : x2 = 1 : 2 : 4 ◄─────────────────────────┘
                                                          │
                                  StrongARM + SR latch ── Q ─► chop timing and XOR demodulator ─► DOUT
                                                          └── D, DB to the Cref switches
chop timing ─► CHOP_OTA (fs/48, inner chopper), CHOP_SYS (fs/192, input chopper and both state inversions)
```

The loop is x1[n+1] = x1[n] + u[n] - 0.3 V v[n], x2[n+1] = x2[n] + 0.25 x1[n], v[n] = sgn(u[n] + 2 x1[n] + 4 x2[n]), so the noise transfer function is (1 - z^-1)^2 and the signal transfer function is 1. Full scale is 200 mV, two thirds of the 0.3 V reference.

## Results

Every figure below is from `.ci/run` (which calls `make test`) on a clean clone of commit e812067 on 2026-12-21, which exited with SIGNOFF FAIL on one row, loop_decisions (below); that row is now listed in signoff/pending, and the commits after that run changed only the pending list and the documents. The run was made on this machine's 8 cores, with recorded and diagnostic runs outside CI beside it for most of its length. ota1 and integrator1 are simulated from their extracted layout (capacitance only, `make pex`) in every bench that holds them; the other blocks are schematic transistors with junction areas and estimated wire loads on the nets between blocks. The rows that the specification takes from the real-number model wait for it.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| DC gain of the chopped OTA (ota_gain) | at least 60 dB | 96.1 dB | ff_hot, -40 C | ota1 extracted |
| First integrator settling to 0.1 % after a full-scale step | at most 1.8 us | 1.33 us | ss_cold, -40 C | integrator1 extracted |
| Residual input-referred offset, 20 seeds at each corner | at most 100 uV (stretch 30 uV) | 5.05 uV | ff_hot, seed 5 | integrator1 extracted, next-stage load schematic |
| OTA1 differential / common-mode phase margin | at least 45 deg | 67.2 / 82.9 deg | ff_hot, 105 C / ss_cold, -40 C | ota1 extracted |
| OTA2 differential / common-mode phase margin | at least 45 deg | 82.1 / 104.2 deg | ff_hot, -40 C / ff_hot, 105 C | schematic |
| Start-up of both common-mode loops, worst of three starts | at most 100 us | 75.9 us | ff_hot, 105 C, CMFB nodes held high | integrator1 extracted, the rest schematic |
| Decoded error at 100 mV, typical corner (function_typical) | at most 1.5 % FS | 0.032 % FS | tt | integrator1 extracted, the rest schematic |
| Decoded error at 100 mV, every corner (function) | at most 1.5 % FS | 0.032 % FS | tt (0.000 at ss_cold and ff_hot) | integrator1 extracted, the rest schematic |
| Supply current | at most 100 uA | 45.2 uA | tt | integrator1 extracted, the rest schematic |
| Loop decisions against the comparator's input beyond 2 mV at 100 mV (loop_decisions, own row) | 0 | 1, against 2.02 mV, missed and listed in signoff/pending (0 at every corner in the CI run of e6eee3c) | ff_hot | integrator1 extracted, the rest schematic |
| Comparator decisions against the input, last move of D after PH1 falls (decision_errors, decision_time, own rows) | 0, at most 15 ns | 0, 7.86 ns | every corner and both temperature ends; ss_cold, 105 C | schematic |
| Sampling linearity of integrator1 (sampling_linearity, own row) | at most 0.01 % FS | 0.0171 % FS, missed and listed in signoff/pending | ff_hot (0.0051 at ss_cold, 0.0093 at tt) | integrator1 extracted |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | Icarus | RTL |
| SNDR at -1 dBFS, noise, model agreement | 82 dB, 8 uVrms, 1 % FS | not built | signoff/pending | model |
| Setup and hold slack, routing of the logic | 0 ns, 0 ns, 0 | not built | signoff/pending | flow |

At the typical corner the modulator draws 45.2 uA: ota1 about 32 uA, ota2 about 12.5 uA, the comparator and summer well under 1 uA. In the 100 mV runs x1 peaked at 0.405 to 0.410 V and x2 at 0.121 to 0.127 V at the comparator's decisions. `signoff run signoff/ota1.toml` and `signoff run signoff/integrator1.toml` pass Magic and KLayout DRC, netgen LVS and their own rows on the extracted layout (ota1's DC gain 96.1 dB; integrator1's settling 1.33 us), and the planted layout fault (one Cint1 unit wired to the Cs net) is caught by LVS.

Runs outside CI: doc/crossings.md holds each block's shortest bench at the four crossings of the specification's ranges (`make crossings`), and doc/modulator_runs.md the whole modulator at ±190 mV, through a 1.25 FS overload, at 0.3 and 1.5 V input common mode and from a 10 kOhm source (`make modulator-runs`). Runs that did not finish within the bench's time limit are listed there as failed and in signoff/pending; the crossings show decisions against the comparator's input at the two hot, fast crossings (signoff/pending, design notes). doc/design_notes.md records the comparison that chose the modulator bench's simulator settings.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layout's extraction and runs the whole modulator at the typical corner on the 100 mV DC input; it prints the decoded value (`decoded_mv`), the error in percent of full scale, the supply current, the wrong decisions and the peak states |
| `make test` | builds everything from source, runs the measurement code's tests, runs `signoff run` whole on each configuration in signoff/ (myschop, ota1, integrator1), and prints signoff/pending |

The project needs `signoff`, the project's sign-off tool, which judges every row of the specification against the benches. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. At present the last line for myschop is `SIGNOFF OPEN`: every check that fails is listed in signoff/pending with its reason, and the items that are not built yet are listed there too. ota1 and integrator1 end in `SIGNOFF PASS`. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout and netgen, Python 3 with NumPy (pytest for the tests), and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `make KIT=nokit sim`, or any kit other than sky130, stops with a clear error.

Other targets: `make layout` draws ota1 and integrator1 (build/layout/integrator1.gds), `make pex` extracts them for the benches, `make layout-png` redraws doc/integrator1_layout.png, `make crossings` and `make modulator-runs` make the recorded runs outside CI (about 2 and 6 core-hours; `JOBS=N` runs N at a time, and a run stops at the bench's time limit, 75 minutes for the modulator, whatever the load), `make swings` runs the ideal loop model at -1 dBFS and over DC inputs and prints the peak states, `make logic-bench` and `make logic-reset` run the logic's own benches in Icarus, and `make plots` redraws the datasheet plot from the last typical modulator run. `signoff sim signoff/myschop.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per file: ota1, integrator1, ota2, integrator2, summer, comparator, the modulator top cell, and the shared switch, inverter, break-before-make and bias cells |
| layout/ | the klayout.db script that draws ota1 and integrator1, Magic scripts for the kit's device cells and the extraction, the extraction's post-processing and the layout picture |
| benches/ | ngspice decks, one per bench, the shared clock definition in benches/lib, and benches/recorded.py for the runs outside CI |
| crossings/ | the configuration of the crossing corners, which includes the modulator's |
| rtl/ | the chop timing and demodulator, its d_cosim wrapper, and the real-number loop model |
| tb/ | the logic bench, the reset test and the model's swing bench |
| measure/ | the sinc2 decoding, the loop-state and decision measurements and the run comparison, with tests in tests/ |
| signoff/ | the configurations (myschop, ota1, integrator1), the copy of the locked limits, and the pending list |
| tests/ | the measurement code's tests and the planted faults |
| doc/ | datasheet, design review, design notes, the recorded runs and the plot scripts |

## CI

`.ci/run` installs what it needs and calls `make test`.

The times below are from the CI run named under Results (8 cores, signoff running benches in parallel, with up to six runs outside CI beside it). The whole of `.ci/run` took 77 min 38 s and 402 core-minutes of user and system time, over the 120 core-minutes that the step aimed at: the offset row's 60 runs on the extracted integrator take most of it, and the modulator bench at reltol 5e-4 most of the rest. The CI run of e6eee3c, with the offset deck at reltol 1e-3, took 55 min 46 s and 315 core-minutes.

| Bench | Runs | Time per run (median, longest) | Note |
|---|---|---|---|
| ota1 | 6, and 6 each in ota1.toml and in the ota1 fault | 10 s, 12 s | |
| ota2 | 6 | 2 s, 4 s | |
| settling | 6, and 6 in integrator1.toml | 58 s, 66 s | |
| offset | 60 | 349 s, 633 s | about 87 % of the CI's core time, at reltol 3e-4 |
| startup | 6 | 348 s, 530 s | three starts a run |
| packet | 3 | 176 s, 209 s | |
| decision | 6 | 68 s, 93 s | |
| modulator | 3 | 1213 s, 1243 s | reltol 5e-4 |
| logic_bench, logic_reset | 1 each | under 1 s | |

The planted faults (`tests/faults/`) rerun their rows: the ota1 Miller fault at every corner and both temperature ends, the logic fault once, and the layout fault through LVS.
