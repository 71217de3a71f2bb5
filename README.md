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

The channel around the modulator has a four-channel input multiplexer of lvt T-switches ahead of INP and INN, and logic that holds the chop timing and demodulator, a sinc3 decimator by 192 (24-bit words at 1333 Hz) and the multiplexer's select decoder. The logic runs inside ngspice through d_cosim in the modulator bench and goes through the OpenROAD flow on sky130_fd_sc_hd. A real-number model of the loop, whose parameters come from the block benches at each corner, carries the long records for the SNDR and noise rows.

## Results

Every figure below is from `.ci/run` (which calls `make test`) on a clean clone of commit 665cea4 on 2026-12-24 on this project's 8-core development machine, which ended with SIGNOFF PASS for myschop, ota1, integrator1, integrator2 and comparator, with signoff/pending holding the project's five own open items (the transistor sine record, not yet made again with the modulator deck's step limit; the drawn summer and comparator, not yet in the loop; CI's core time; the packet bench's idle cycles; the multiplexer's leakage at ff, 1.62 V, 105 C, which no CI run simulates). Every row of the specification and every own row was met in that run. ota1 with integrator1 and ota2 with integrator2 are simulated from their extracted layout (capacitance only, `make pex`) in every bench that holds them, and the model benches take their parameters from the same extracted blocks at each corner. The summer, the comparator and the multiplexer are schematic transistors with junction areas and estimated wire loads on the nets between blocks. doc/datasheet.md has every row with its worst figure, corner and source.

| Parameter | Specification | Worst figure | Where | Source |
|---|---|---|---|---|
| SNDR at -1 dBFS, 58.59375 Hz, 600 Hz band | at least 82 dB (stretch 84) | 84.84 dB | ff_hot temp=105 | model, extracted integrator1 and integrator2 parameters |
| Input-referred noise in band, input shorted, 105 C | at most 8 uVrms | 6.906 uVrms | ff_hot temp=105 | model, OTA share estimated from .noise |
| Model against transistors, sinc2-decoded DC at -150, 0 and 150 mV | at most 1 % FS | 0.0644 % FS | tt vin_mv=-150 | model and transistors, extracted integrator1 and integrator2 |
| Decoded error, sinc2 over 192 cycles at 100 mV DC | at most 1.5 % FS | 0.0322 % FS | tt | transistors, extracted integrator1 and integrator2 |
| Supply current from VDD (tt) | at most 100 uA | 46.367 uA | tt | transistors, extracted integrator1 and integrator2 |
| Decisions against the comparator input beyond 2 mV, 192 cycles at 100 mV (own row) | 0 | 0 | tt | transistors, extracted integrator1 and integrator2 |
| Residual input-referred offset, 20 seeds a corner, no trim | at most 100 uV (stretch 30) | 2.9156 uV | ff_hot sample 2 | transistors, extracted integrator1 |
| First integrator settling to 0.1 % | at most 1.8 us | 0.73532 us | ss_cold temp=105 | extracted |
| OTA1 DC gain, both chop states | at least 60 dB | 96.114 dB | ff_hot temp=-40 | extracted |
| OTA1 differential phase margin | at least 45 deg | 68.943 deg | ff_hot temp=105 | extracted |
| OTA1 common-mode phase margin | at least 45 deg | 70.52 deg | ff_hot temp=105 | extracted |
| OTA2 differential phase margin | at least 45 deg | 81.239 deg | ff_hot temp=-40 | extracted |
| OTA2 common-mode phase margin | at least 45 deg | 104.14 deg | ff_hot temp=105 | extracted |
| Start-up of both common-mode loops, worst of three starts | at most 100 us | 48.582 us | tt temp=105 | transistors, extracted integrator1 and integrator2 |
| Charge-packet nonlinearity of integrator1 (own row) | at most 0.01 % FS | 0.0043474 % FS | ss_cold | extracted |
| Comparator decisions against the input over the loop's range (own row) | 0 | 0 | tt temp=-40 | schematic |
| Last move of D after PH1 falls (own row) | at most 15 ns | 8.23 ns | ss_cold temp=-40 | schematic |
| Multiplexer on-resistance, 0.3 to 1.5 V (own row) | at most 5 kOhm | 3.1272 kOhm | ss_cold temp=-40 | schematic |
| Multiplexer input time constant with 1 kOhm sources (own row) | at most 40 ns | 19.27 ns | ss_cold temp=-40 | schematic |
| Multiplexer off-channel leakage error through 10 kOhm, 105 C (own row) | at most 2 uV | 1.1189 uV | ss_cold temp=105 | schematic |
| Multiplexer crosstalk from a 200 mV neighbour step (own row) | at most 2 uV | 1.2224e-06 uV | ss_cold temp=105 | schematic |
| Multiplexer break-before-make margin (own row) | at least 1 ns | 12.156 ns | ff_hot temp=-40 | schematic |
| SNDR at -1 dBFS with the packet bench at 1.5 V input common mode, ff, 1.62 V, 105 C (own row) | at least 82 dB | 85.03 dB | ff_hot vdd=1.62 vicm=1.5 | model, extracted integrator1 and integrator2 parameters |
| Decoded error at -190 and +190 mV DC, 1.5 V input common mode, ff, 1.62 V, 105 C (own row) | at most 1.5 % FS | 0.2642 % FS | ff_hot vdd=1.62 vicm=1.5 vin_mv=-190 | transistors, extracted integrator1 and integrator2 |
| Logic bench failures | 0 | 0 | | RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus |
| Setup slack, slow and fast corners, 5 % derate | at least 0 ns | 5.497 ns | PH1 to CHOP_SYS | routed netlist, OpenROAD |
| Hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.256 ns | a register-to-register path | routed netlist, OpenROAD |
| DRC and antenna violations after routing | 0 | 0 | | routed netlist, OpenROAD |

At the typical corner the modulator draws 46.4 uA (46.4 to 49.3 uA over the three corners at 100 mV): ota1 about 31 uA, ota2 about 12.5 uA, the comparator and summer well under 1 uA. The model's SNDR at -1 dBFS is 84.8 to 87.9 dB over the three corners and both temperature ends, and 85.0 dB at ff, 1.62 V, 105 C with the packet bench at 1.5 V input common mode, limited by the noise draws (noise 6.3 to 6.9 uVrms at 105 C); its decoded DC agrees with the transistors' within two steps of the sinc2 decoding (64 uV a step) at -150, 0 and 150 mV at every corner. `signoff run` on signoff/ota1.toml, integrator1.toml, integrator2.toml and comparator.toml passes Magic and KLayout DRC, netgen LVS and their own rows on the extracted layout, and the four planted faults are caught: the ota1 Miller fault by its stability row, Cs2 sized and drawn with Cint2's unit by the model's SNDR row, one Cint1 unit wired to the Cs net by LVS, and an off-by-one CHOP_SYS count by the logic bench.

Runs outside CI: doc/crossings.md holds each block's shortest bench at the four crossings of the specification's ranges (`make crossings`), and doc/modulator_runs.md the whole modulator at ±190 mV, through a 1.25 FS overload, at 0.3 and 1.5 V input common mode and from a 10 kOhm source (`make modulator-runs`). Both were made before the input-side switches became standard pfets in switched wells and before ota1's output stage went from 2.5 to 4.5 load currents, and have not been made again since (about 2 and 6 core-hours); CI's own rows at ff, 1.62 V, 105 C and 1.5 V input common mode cover that crossing. The transistor-level sine record of 8192 decisions at tt and -1 dBFS (made before both of those changes, its deck run by ngspice directly; `make sine-record` runs the same deck but was not run to its end) reads 92.73 dB against the model's 93.70 dB on the same record with its noise draws off (89.30 to 97.09 dB over eight draws of the comparator band; doc/datasheet.md, Model); it made 2 of 8192 decisions against the comparator's input (worst 25.2 mV, a latch moving late). Windows of 700 decisions of the same tone traced them to one long trapezoidal step that moved the locked NAND latch (design notes, "Locked latches that moved in one step"); the modulator deck now limits its steps while the comparator holds its decision, and the record is open in signoff/pending until it is made again with that limit. doc/design_notes.md records the comparisons that chose the simulator settings of the modulator and offset benches.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the layout's extraction and runs the whole modulator at the typical corner on the 100 mV DC input; it prints the decoded value (`decoded_mv`), the error in percent of full scale, the supply current, the wrong decisions and the peak states |
| `make test` | builds everything from source, runs the measurement code's tests, runs `signoff run` whole on each configuration in signoff/ (myschop, ota1, integrator1, integrator2, comparator), and prints signoff/pending |

The project needs `signoff`, the project's sign-off tool, which judges every row of the specification against the benches. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. At present myschop, ota1, integrator1, integrator2 and comparator all end in `SIGNOFF PASS`. signoff/pending lists five open items of the project's own, which no check of signoff runs: the transistor sine record, not yet made again with the modulator deck's step limit, the drawn summer and comparator, not yet in the loop, CI's core time, the packet bench's idle cycles, and the multiplexer's leakage at ff, 1.62 V, 105 C. It also needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout and netgen, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and Yosys, Python 3 with NumPy (pytest for the tests, matplotlib for the plots), and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `make KIT=nokit sim`, or any kit other than sky130, stops with a clear error.

Other targets: `make layout` draws ota1 and integrator1 (build/layout/integrator1.gds), ota2 and integrator2 (build/layout/integrator2.gds) and the summer and comparator (build/layout/comparator.gds), `make pex` extracts them for the benches, `make layout-png` redraws their pictures in doc/, `make crossings` and `make modulator-runs` make the recorded runs outside CI (about 2 and 6 core-hours; `JOBS=N` runs N at a time, and a run stops at the bench's time limit, 90 minutes for the modulator, whatever the load), `make sine-record` runs the transistor sine record of 8192 decisions at tt (about 4.5 hours on one core before the step limit, about 6 with it) and the model on the same record, and draws doc/sine_record.png, `make sine-window K=k CORNER=c` runs window k (0 to 11) of 700 decisions of the same tone, `make swings` runs the ideal loop model at -1 dBFS and over DC inputs and prints the peak states, `make logic-bench` and `make logic-reset` run the logic's own benches in Icarus, `make flow` takes the logic through the OpenROAD flow and prints its slack and violations, `make plots` redraws the modulator plot from the last typical modulator run, and `make model-plots` redraws the model's spectrum, its SNDR against level and the decoded DC from the last whole signoff run. `signoff sim signoff/myschop.toml BENCH --corner tt` runs one bench at one corner.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per file: ota1, integrator1, ota2, integrator2, summer, comparator, the modulator top cell, the input multiplexer, and the shared switch, inverter, break-before-make and bias cells |
| layout/ | the klayout.db scripts that draw ota1 and integrator1, ota2 and integrator2, and the summer and comparator, Magic scripts for the kit's device cells and the extraction, the extraction's post-processing and the layout picture |
| benches/ | ngspice decks, one per bench, the shared clock definition in benches/lib, benches/model.py for the three model benches and the model record, and benches/recorded.py for the runs outside CI |
| crossings/ | the configuration of the crossing corners, which includes the modulator's |
| records/ | the configuration of the long recorded runs outside CI (the transistor sine record, its 700-decision windows and the model on the same record), which includes the modulator's |
| flow/ | the OpenROAD flow's configuration, timing constraints and the script that runs it |
| rtl/ | the chop timing and demodulator, its d_cosim wrapper, the sinc3 decimator, the multiplexer's select decoder, the logic's top for the flow, and the real-number model |
| tb/ | the logic, decimator and select benches, the reset test, the model's swing bench and the model benches' long-record bench |
| measure/ | the sinc2 decoding, the spectrum (SNDR and in-band noise), the long record's SNDR, the loop-state and decision measurements, the run comparison and the flow report reader, with tests in tests/ |
| signoff/ | the configurations (myschop, ota1, integrator1, integrator2, comparator), the copy of the locked limits, and the pending list |
| tests/ | the measurement code's tests and the planted faults |
| doc/ | datasheet, design review, design notes, the recorded runs and the plot scripts |

## CI

`.ci/run` installs what it needs and calls `make test`, which runs `signoff run` on signoff/myschop.toml with ota1.toml, integrator1.toml, integrator2.toml and comparator.toml beside it (each of their logs is printed whole as soon as its run ends).

The clean-clone `.ci/run` of 665cea4 on the development machine (8 cores, nothing else running) took 72 min 33 s and 479 core-minutes of user and system time, against 604 (92 min 7 s) for the run of 486177a, whose benches the project's CI did not finish within its 7200 s on 20c3362, 386 for the run of 447384c, 306 for the run of 6611ecd, 213 for the run of 326a972 that the design review measured and the 120 that CI aims at (doc/design_review.rst, F3). The model benches now share their block decks: each deck's log is kept under a hash of what it reads, so the 19 model runs simulated the block decks at 8 corner settings, and runs that started together split them (each model bench's log names the decks it simulated and those it read). The settling deck runs on KLU with 16 quiet cycles instead of 24, 0.36 times as long at ff_hot, 105 C, and the packet deck on KLU. The modulator decks, 14 of them with the agreement runs', are now the largest part: the step limit that closed the late decisions makes each about 1.4 times as long. The table gives each bench of myschop's rows from the same run, as the span of its run folder's files (links left out); times are wall times beside up to seven other runs, so their sum is above the core time, and a model run's time includes the time it waited for a deck that another was simulating. After myschop's rows the Cs2 fault reran the SNDR row's six model runs on its own extraction (768 s, four at a time). doc/design_notes.md ("Where CI's time goes") has the breakdown of a modulator deck and the levers not yet taken. Looser simulator settings were not used for time: the modulator's were chosen against its decisions and the offset deck's against full-accuracy runs; the settling deck's solver is a numerical choice whose effect on its figures the design notes give.

| Bench | Runs | Time per run (median, longest) | Run-minutes | Note |
|---|---|---|---|---|
| model_agreement | 9 | 964 s, 1166 s | 146.4 | the transistor modulator deck with its step limit, the model, and block decks at tt, 27 C (those of ss_cold, -40 C and ff_hot, 105 C read from model_sndr's runs) |
| offset | 60 | 73 s, 101 s | 74.9 | Gear, reltol 1e-3 |
| model_sndr | 7 | 727 s, 865 s | 74.2 | block decks and a 2^16-point model record |
| modulator | 5 | 830 s, 865 s | 68.0 | reltol 5e-4, no device bypass, steps under 0.5 ns while the comparator holds |
| model_noise | 3 | 451 s, 866 s | 24.1 | the same corners as three of model_sndr's, whose block decks they split |
| settling | 6 | 186 s, 536 s | 23.2 | 22 cycles with the next stages as load, steps under 10 ns, KLU |
| startup | 6 | 85 s, 120 s | 9.0 | three starts a run |
| input_mux | 6 | 38 s, 44 s | 3.9 | switching copies, transient only |
| packet | 3 | 61 s, 62 s | 3.0 | seventeen packets and nine climbing ones, five idle cycles, KLU |
| logic_flow | 1 | 173 s, 173 s | 2.9 | the OpenROAD flow at both corners |
| input_mux_static | 6 | 15 s, 62 s | 2.2 | DC sweeps on the static copy |
| decision | 6 | 19 s, 23 s | 1.9 |  |
| ota1 | 6 | 6 s, 15 s | 0.7 |  |
| ota2 | 6 | 1 s, 1 s | 0.1 |  |
| logic_bench | 1 | 1 s, 1 s | 0.0 |  |
| logic_reset | 1 | 0 s, 0 s | 0.0 |  |

The planted faults (`tests/faults/`) rerun their rows: the ota1 Miller fault in ota1.toml at every corner and both temperature ends, the Cs2 fault, after rebuilding the extraction, through the model's SNDR row at every corner and both temperature ends, the logic fault once, and the layout fault in integrator1.toml through LVS.
