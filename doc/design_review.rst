Design review
=============

Before any circuit was designed, the plan was read three times, independently,
with only the specification, its limits and the plan at hand. Each reading looked
for one kind of failure (faults in ordinary operation, behaviour at limits, errors
and mode changes, and the budgets) and worked concrete cases by hand and with short
runs of the loop equations. A second review of the plan added the cases S1 and S2,
a review of the first cut, which reran the whole modulator with the comparator's
inputs saved, added M1 to M6, and a review of the finished brief, which ran
`.ci/run` from a clean clone and read the cells, benches, model, layout and
documents, added F1 to F4, and runs at a crossing of the supply and common-mode
ranges added F5. Each line gives the failing case, how bad it is, what was changed, and the
test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Logic on PH2 falling lets CHOP_SYS swap Cint1 while Cs and Cref still sit on the summing node; at x1 = 0.54 V about 70 % of the inverted state is lost.
     - high
     - The logic runs on PH1 rising. DOUT takes Q XOR the old CHOP_SYS, then the chop states change, a full gap after every PH2 switch has opened.
     - The modulator bench prints chop_delay_ns, the delay from PH2 falling to the first chop-switch transition. The logic bench checks DOUT against the old CHOP_SYS.
   * - R2
     - With a2 = 0.5 and c2 = 2, x2 reaches about 0.65 V near full-scale DC, twice the range planned for OTA2.
     - medium
     - a2 = 0.25 and c2 = 4, which keeps the bitstream. OTA2 is sized for 0.35 V a side.
     - ``make swings`` runs the ideal model at -1 dBFS and over DC inputs. The modulator bench prints peak_x1_v and peak_x2_v.
   * - R3
     - Quantization noise of the ideal loop (1.8 to 2.5 uVrms) exceeds the 1 uVrms line that also held integrator 2 and the comparator.
     - low
     - Quantization budgeted at 2.5 uVrms and OTA1 thermal noise at 4 uVrms, 6.8 uVrms in all.
     - The model_noise and model_sndr rows, which come with the real-number model.
   * - R4
     - Phases of 1.85 us with 50 ns gaps give 263 kHz, 2.8 % fast.
     - low
     - PH1 and PH2 are 1.853 us high with 100 ns gaps, 3.906 us in all.
     - Every bench takes its clock from the one shared phase definition in the benches' library.
   * - R5
     - Cint1's inversion switches, driven from CHOP_SYS and its inverse, overlap for a gate delay and share charge between the halves of Cint1. The error enters unshaped and costs up to 7 dB of SNDR at 1 %.
     - high
     - Break-before-make drive of the inversion switches from non-overlapping copies of CHOP_SYS, aiming at an error below 0.1 %.
     - The settling bench prints inversion_error_pct at every corner and both temperature ends. The model applies it when it is built.
   * - R6
     - A 58.6000 Hz tone in 2^16 points is 0.0016 bins off, and its window leakage alone reads 81 dB.
     - high
     - The tone is 15 fs/2^16 = 58.59375 Hz, the signal is taken as 3 bins each side, DC as bins 0 to 2, and the band ends at bin 153.
     - The spectrum code's own test, which comes with the SNDR measurement.
   * - R7
     - Transmission gates passing 0.6 to 1.2 V at ss, 1.62 V and -40 C are near threshold on both halves; 11 kOhm in series with Cint1 costs about 16 degrees of phase margin.
     - medium
     - Such gates use lvt devices or are sized for at most 6 kOhm at that corner, and their resistance is counted in the feedback factor.
     - The ota1 and settling rows at ss_cold, -40 C. The settling bench prints ron_kohm.
   * - R8
     - Each input line is a 977 kOhm switched-capacitor load, so a 10 kOhm source with a large filter capacitor reads 2 % low.
     - medium, partly accepted
     - With a resistive source each phase settles fully and no DC error results. Benches drive each line through 1 kOhm and the datasheet states the load.
     - The function rows at 1 kOhm. The recorded run with a 10 kOhm source at tt decoded 100.00 mV with no wrong decisions (doc/modulator_runs.md).
   * - R9
     - With 60 degrees of phase margin the first integrator needs 1.41 us to settle, and at 55 degrees it misses the 1.8 us row.
     - medium
     - 70 degrees of phase margin in the integrating phase, and beta f_u of at least 1.2 MHz at ss and 105 C.
     - The settling row at both temperature ends, and the ota1 bench's phase margin.
   * - R10
     - A weak-inversion input pair on a fixed bias has gm rising as 1/T, so the unity gain reaches 4.2 MHz at -40 C, and beta rises to 0.7 in PH1.
     - low
     - Unity gain from 2.6 MHz (ss, 105 C) to at most 5 MHz (ff, -40 C), second pole placed for the phase margin there and in PH1.
     - The ota1 bench prints the unity gain and phase margin in both phases at both temperature ends.
   * - R11
     - The CPU budget had no margin once the model benches rerun the block decks.
     - medium
     - The whole modulator starts from its operating point with 32 settling cycles, 875 us; the offset deck runs integrator1 alone.
     - The README's CI table gives each bench's measured time.
   * - S1
     - With every system edge also an inner edge, an inner-chop edge that reaches the switches a few ns after the state inversion swaps the input pair's gate charge while the summing node is displaced; x1 = 0.5 V can end near zero instead of -0.5 V. Simulation with both edges from one register can hide it.
     - high
     - CHOP_OTA's edges are placed 12 cycles after CHOP_SYS's, so no inner edge meets a system edge. Each system half still holds two whole inner periods, so the offset still cancels.
     - The logic bench checks the 12-cycle spacing. The chop-order bench shows the hazard: at tt an inner edge 5 ns before the system edge costs 0.005 % of x1, and one 150 ns after it costs 33 %.
   * - S2
     - Both plates of Cs open together at PH1 falling, so the input transmission gate leaves signal-dependent charge; a 0.1 % FS cubic error puts the third harmonic near -74 dB, unseen by the DC rows and the ideal model.
     - high
     - Bottom-plate sampling: the VCMI and summing-node switches open first, and the top plates follow on locally delayed phases.
     - The packet bench measures integrator1's charge packet at five DC inputs from -200 to 200 mV: its deviation from a line is 0.0007 % FS at tt and 0.005 % FS at ss_cold. Carrying that curve into the model comes with the model.
   * - M1
     - At ff_hot near +0.8 FS, D moved to the wrong value 24 to 37 ns after PH1 fell, as the summer's plate phase ended, against comparator inputs of up to 360 mV; at tt and ss_cold decisions went against 12 to 17 mV.
     - high
     - Four causes were seen in the waveforms: a clock that reached 1.1 V only 5 ns after PH1 fell and a starved tail, so a decision took 10 to 28 ns; plate injection of up to 31 mV when the summer's plates open; integrator2's hold also floating Cint2 after PH1 fell (x2 moved 5 to 6 mV during the decision); and an SR latch that followed the StrongARM for as long as it moved. The clock is now NAND(PH1, delayed PH1), the tail and reset devices are shorter and the pair is lvt, so D settles in 4.5 to 7.9 ns; the SR latch locks once D and DB show the decision, about 2 ns later, until the next reset; integrator2 holds only after PH2.
     - The decision bench (summer and comparator with real loads and timing, 19 decisions over the loop's range, late steps to the opposite overload) and its rows decision_errors (0) and decision_time (at most 15 ns), at every corner and both temperature ends.
   * - M2
     - The 100 mV function row passed while the loop left its equations: at the bench's settings (reltol 2e-3, chgtol 1e-13, bypass) 21 to 53 decisions went against the comparator's input in a sine run, and at ff_hot near +0.8 FS the integrators saturated.
     - high
     - The loose settings were the cause as well as the comparator: with chgtol at 1e-13 the step control cannot see a latch node of a few fF, and latches landed in their other state within one step. The bench now runs at reltol 5e-4 with the default chgtol, and the comparator's lock waits until the decision is complete, so no step spans both; reltol 1e-3 still left two decisions against 2.0 and 2.3 mV at ff_hot on the extracted layout. The bench saves the comparator's inputs and D and prints wrong_decisions, the last move of D and the peak states at the decisions.
     - The row loop_decisions holds the count at 0 at every corner. The settings were chosen against tight runs (reltol 1e-4, no bypass, 100 ns steps) at every corner, at 100 mV and on a near-full-scale sine, recorded in the design notes; the DC ends of full scale (0 wrong decisions at every corner) and an overload run at every corner are recorded runs outside CI (`make modulator-runs`, doc/modulator_runs.md); the overload runs did not finish in this step and are listed in signoff/pending.
   * - M3
     - Benches read device internals (@m...[vdsat]) and nets inside subcells, which an extracted netlist does not have.
     - high
     - Figures come from node voltages on bench nets and on nets that the layout labels in its top cell (tail in ota1; sump, sumn and ota_cmfb in integrator1, with ota1's common-mode node brought out as port CMFB). The tail headroom is taken against a replica's 1 % current knee. Wire loads stay only on the wires between blocks.
     - The ota1, settling, offset, startup, packet and modulator benches run on the extracted netlists; the ota_gain and settling rows print as met on the extracted layout.
   * - M4
     - Start-up applied .ic of up to VDD while VDD was 0, so neither start was physical.
     - medium
     - The start-up bench ramps the supply, references and bias from every node at 0 V, and again with each OTA's common-mode node held at either rail by a kit switch that lets go at the end of the ramp. It exposed ota1's output common mode 47 mV from VCMO at ss, 1.62 V and -40 C, and resizing the CMFB steering device only moved the miss to 105 C (54 to 56 mV low). The switched-capacitor CMFB holds the common-mode error at the gate drive that the steering device needs beyond NBIAS, and the loads drifted against the 2/2 bias unit that set the fixed tail and the steering device. Both are now copies of the load finger, and the error is under 10 mV at every corner.
     - The startup row at every corner and both temperature ends, worst of three starts.
   * - M5
     - The offset deck read up to four times low against a full-accuracy deck and left out the next stage's load.
     - medium
     - The deck carries the summer's u and x1 branches and Cs2 with its switches, and runs on the extracted netlist. With the load-copy CMFB its floor at reltol 1e-3 rose to 9.5 uV at tt, so it now runs at reltol 3e-4: with no mismatch it reads 1.1, 1.2 and 2.6 uV at tt, ss_cold and ff_hot, and over three seeds at each corner it agrees with a deck at reltol 1e-4 and 100 ns steps within 3.2 uV.
     - The offset row, 20 seeds at each of three corners; the seed comparison is recorded in the design notes.
   * - M6
     - References and common-mode levels were ideal in the modulator bench; the 0.3 to 1.5 V input common mode and sources other than 1 kOhm were never run.
     - medium
     - The modulator bench feeds REFP, REFN, VCMI and VCMO through 1 kOhm with 100 pF of decoupling each, as the datasheet requires. integrator2's comment now says what its hold does, and "CHOP_SYS within 8 ns of PH1 rising" is listed for the logic flow's constraints.
     - Recorded runs at 0.3 and 1.5 V input common mode at ss_cold and ff_hot and with a 10 kOhm source at tt (`make modulator-runs`, doc/modulator_runs.md): 0 wrong decisions and 100.00 to 100.06 mV decoded in all five.
   * - F1
     - The transistor sine record at tt made 2 of 8192 decisions against the comparator's input (worst 25.2 mV), with D last moving 30.9 ns after PH1 fell, past the 15 ns that the decision bench holds.
     - high
     - Windows of 700 decisions of the same tone at tt reproduced it twice in 5600 decisions (against 49.2 and 55.4 mV, D moving 32.3 and 32.5 ns after PH1 fell). In each, one trapezoidal step of 2.3 to 2.9 ns, taken as the summer's plates began to open, moved the locked NAND latch while both its gated inputs stayed at VDD and the StrongARM held, which no path in the circuit can do. The same window with only that cycle's steps under 0.5 ns made the same 273 decisions before it and kept D. The modulator deck now holds every step under about 0.5 ns from 12 to 70 ns after PH1 falls, at about 1.4 times the run time.
     - The window runs in the design notes ("Locked latches that moved in one step"), `make sine-window K=k`. With the step limit and integrator2 extracted, window 3 at tt and windows 2 and 3 at ff_hot made 0 decisions against the input beyond 2 mV, with D final within 4.60 ns; the modulator bench's loop_decisions row at every corner. The whole record has not been rerun with the step limit, so sine_record_decisions stays in signoff/pending.
   * - F2
     - The load-copy CMFB raised the supply current from 37.9 to 45.2 uA at tt and slowed ota1's common-mode loop three times (1 pF of steering gate).
     - medium
     - MNC is now 2/2 um (about 40 fF on CMFB). The switched-capacitor CMFB takes its reference from MNR, a copy of MNC that MPR feeds half a load current, so the output common-mode error stays within about 10 mV whatever MNC's size. The tail mirror is 1:3 and the output stage carries 2.5 load currents a side. On the extracted layout the modulator draws 38.2 uA at tt (40.5 and 41.4 uA at ss_cold and ff_hot), ota1's common-mode crossover is 1.19 to 2.38 MHz and settling 0.54 to 0.87 us. The packet bench's idle cycles went from 12 to 5, not to 1: with one, a start transient of the extracted layout alone (the first packet 128 uV high, halving each cycle) still misses 0.01 % FS at tt and ff_hot, and its cause is not traced. The worst differential phase margin fell from 67.2 to 55.9 deg.
     - The ota1, settling and startup rows at every corner and both temperature ends, and the packet, supply_current and modulator rows at every corner, in the CI run named in the README; the comparisons with 326a972 under the same commands are in the design notes.
   * - F3
     - CI took 213 core-minutes, about 107 minutes of a 2-core machine's 120.
     - medium
     - Not met in this step, and the step's other repairs made it longer: the clean-clone run of 6611ecd took 306 core-minutes of user and system time (49 min 13 s on 8 cores), against 213. The step limit of F1 makes each of the twelve modulator decks about 1.4 times as long (the agreement runs 849 s against 628 s at the median), and integrator2's extraction adds to every deck that holds it. The design notes ("Where CI's time goes") give the breakdown and the levers not yet taken: the modulator deck's settling cycles, the packet deck's idle cycles and the block decks' lengths. After F6 the project's CI did not finish 20c3362 within 7200 s; model benches now share block decks and the settling deck runs on KLU with 16 quiet cycles (665cea4: 479 core-minutes, 72 min 33 s).
     - The README's CI table, from the run named there.
   * - F4
     - This page said that the plan was reviewed by reviewers.
     - low
     - The first paragraph now says what was done: three independent readings of the plan, each for one kind of failure.
     - Reading.
   * - F5
     - At ff, 1.62 V, 105 C with 1.5 V common mode, the off lvt input pfets conducted between the lines, and the model read 50.0 dB.
     - high
     - Standard pfets in switched wells, tied wells in the summer's u branch.
     - Rows sndr_high_cm_low_supply and function_high_cm_low_supply.
   * - F6
     - Cint1's inversion was read before the common-mode loops settled. Settled, with the top cell's loads, it lost 0.45 % of x1; model noise read 9.81 uVrms.
     - high
     - Output stage at 4.5 load currents.
     - Settling and integrator2 decks; noise row.
