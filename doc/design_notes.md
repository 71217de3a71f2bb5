# Design notes

Each note records a failure met while the design was built, with its cause and the fix now in the cells, benches, layout or logic. The notes of the first cut were met on schematic transistors. Since the first integrator was drawn, every bench that holds integrator1 or ota1 simulates its extracted netlist, and a note says where a figure comes from.

## Loop and logic

**Inner-chop edges on system edges.** With CHOP_OTA and CHOP_SYS moving on the same PH1 edge, an inner edge that reaches the switches after the state inversion swaps the input pair's gate charge while the summing nodes are displaced. The chop-order bench at tt loses 33 % of x1 with the inner edge 150 ns after the system edge (a scratch run with 50 ns lost 42 %), and 0.005 % with it 5 ns before. The logic now places the inner edges 12 cycles after the system edges, which keeps two whole inner periods in each system half, and the logic bench checks the spacing.

**x2 swing near full scale.** The ideal model (`make swings`) peaks at 0.54 V for x1 and 0.27 V for x2 at -1 dBFS, and at 0.53 V and 0.35 V over DC inputs from -199 to 199 mV. The x2 figure is slightly above the 0.33 V of the architecture's Loop section, and ota2 is linear to 1.45 V differential, so no change was needed.

**Modulator run time.** The first whole-modulator run took about 10 s a cycle, 37 minutes for the 224 cycles. ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, and the 20 ns step limit forced a point every 20 ns. With `xtrtol=7`, a 100 ns step limit, KLU and device bypass a run took 9.5 minutes on an idle machine, and the first cut then loosened reltol to 2e-3 and chgtol to 1e-13 for 5.3 minutes a run. Those loose settings turned out to change the loop's decisions, which the decoded value alone did not show (see "Decisions that depend on the simulator" below).

**PH1 counted twice at ss_cold.** In the first run at all corners CHOP_SYS moved one cycle early at ss_cold. The bench's bridge into the logic had an unknown band between 0.4 and 0.6 VDD, and when a time step landed in it the input went 0, X, 1; Icarus takes both steps as rising edges. A small deck with a slow ramp counted eight edges for four. The bridge now has one threshold at VDD/2, and the chop switches move 103 ns after PH2 falls at every corner.

**Larger state excursions at ff_hot.** At 100 mV the ideal loop keeps x1 within about 0.5 V, but on transistors at ff_hot x1 reached 0.81 V and x2 0.56 V at the comparator's decision, against 0.41 V and 0.12 V at ss_cold. Both OTAs are linear there, and the decoded value is unaffected. The comparator's hysteresis and offset at 105 C are the likely cause; they will be measured for the model.

## OTA1 and the first integrator

**Headroom of a long pfet_01v8 pair.** A W/L = 100/2 pfet_01v8 needs Vsg = 1.12 V at ss and -40 C, so VCMI + Vsg already exceeds 1.62 V; the headroom budget in the Budgets section of the Myschop architecture assumed 0.8 V. The pair is W/L = 600/0.25 (Vsg 0.80 to 0.84 V), and cascodes with their gates on VSS restore the gain. The gate capacitance is about 0.45 pF a side, not the 1.5 pF of that budget, so beta in PH2 is about 0.53.

**Positive common-mode feedback.** A passive CMFB acting on the first-stage nfet loads closed a positive loop, because both stages invert. The CMFB now steers part of the tail current, which adds the missing inversion.

**Latch-up of the AC bench at -40 C.** The DC path of the loop-gain bench tied the summing nodes to the output common mode, which cut off the pair. It now holds the summing-node common mode at VCMI and closes only the differential loop.

**Latch from an .ic start.** The summing nodes float and follow the output common mode through Cint1. Once they cut off the pair, the tail-steering CMFB has no authority and the outputs stay at VDD. A CMFB-controlled pair of output devices (M7, 1 uA at nominal) now pulls the outputs down directly.

**Inversion error of 4.5 %.** At PH1 rising the next stage's Cs2, the summer and the CMFB capacitors kick the summing nodes apart by up to 100 mV, and a swap of Cint1 inside that kick carried the summing-node charge across. The inversion and the inner chopper now wait 230 to 360 ns (an RC of 360 kOhm and 1 pF) for the kick to settle.

**Output-side charge in the swap.** With both sides of Cint1 switched together the output-side channel charge, which depends on x1, reached the capacitor (-0.7 % error). The swap is staggered: the summing side opens first, the output side moves while those plates float, and the summing side closes last.

**Leakage at 105 C.** Wide summing-side switches (W = 8 um) leaked while the summing nodes swung after the swap (-0.18 %). They are now 2/4 um.

**Net name collision.** An internal net named chop_ota was the port CHOP_OTA, since SPICE names are case-insensitive, and a local inverter fought the bench's buffer. The internal nets were renamed.

**Flicker corner of 80 kHz.** The small nfet loads (W/L = 2.5/2) set almost all of the 1/f noise. They are now 14.5/16, and `.noise` puts the corner at 1.8 to 5.2 kHz, below fs/48. Their current tracks NBIAS less closely, so the tail became 2 uA fixed plus 3 uA steered (the fixed part now copies a load; see the note on the output common mode below).

**Tail headroom.** The pfet unit W/L = 4/2 left 48 mV of tail margin at ss, 1.62 V, -40 C. With 8/1 the margin is 93 mV.

**Delays too short at the fast corner.** The top-plate delay was 1.3 ns and the summing/output stagger 0.14 ns at ff and 105 C. Larger delay capacitors give 4 to 13 ns and 1.1 to 4.7 ns.

**Switch resistance above 6 kOhm.** lvt gates of 1/2 um reached 16 kOhm near 0.85 V at ss, 1.62 V, -40 C. The output-side Cint1 switches are 3/6 um (5.0 kOhm), and the OTA's input chopper is now lvt.

**Cref gates nearly off.** Standard-Vt Cref top-plate gates barely conducted at 0.9 V at ss and -40 C, and the packet read 0.4 % low. They are lvt.

**Offset bench run time.** With reltol = 1e-4 and the next-stage loads a run took 5 minutes, so the first cut simulated the integrator alone at the default reltol with steps of up to 1 us between edges. That left out the next stage's load. The deck now carries the summer's u and x1 branches and Cs2 with its switches, at reltol = 1e-3 with KLU. With no mismatch it reads near zero at any tolerance, because the circuit is symmetric (4e-8, 0.005 and 0.001 uV at tt, ss_cold and ff_hot on the schematic), so its resolution was taken from three seeds at each corner against the same deck at reltol = 1e-4 with 100 ns steps. On the schematic before the CMFB change below the two agreed within 1.2 uV in all nine seeds, with the CI deck reading high in eight. The error comes from x1 ramping about 365 uV a cycle and reversing at each inner-chop edge; at reltol = 1e-3 every cycle carries a 3 to 4.5 uV numerical bias that the system chop mostly cancels.

**Offset deck floor with the load-copy CMFB.** On the extracted layout with the load-copy CMFB, the deck at reltol = 1e-3 read 9.5, 1.0 and 6.3 uV with no mismatch at tt, ss_cold and ff_hot, where the same deck at reltol = 1e-4 with 100 ns steps reads 1.7 uV at tt, and over three samples at ff_hot it read 4.8 to 12.4 uV against 2.9 to 3.8 uV. The slower common-mode loop leaves a common-mode tail at each clock edge that the loose steps resolve poorly, and the drawn layout turns part of it into x1. Steps of at most 250 ns did not help (8.8 and 6.3 uV); trtol = 7 did (1.4 and 2.8 uV, at 1.6 times the run time), and reltol = 3e-4 with trtol = 20 did at 1.3 times the run time (1.1, 1.2 and 2.6 uV), so the deck now runs at reltol = 3e-4. Over the three samples at each corner it reads, against the full-accuracy deck: tt 0.79, 1.21, 0.92 uV against 1.41 and 1.61 uV (the third full-accuracy run at tt did not finish in this step); ss_cold 4.12, 1.31, 1.69 uV against 0.94, 0.82, 0.86 uV; ff_hot 1.87, 3.47, 2.78 uV against 2.93, 3.77, 3.10 uV. The worst disagreement is 3.2 uV (ss_cold, sample 1), against a limit of 100 uV and a stretch of 30 uV. These runs are scratch runs of `signoff sim signoff/myschop.toml offset --samples 3` and the same decks edited to reltol = 1e-4, trtol = 7 and 100 ns steps.

**Offset deck run time.** The offset deck now integrates with Gear's second-order formula at reltol = 1e-3, trtol = 20 and chgtol = 1e-13. It takes 0.58 times the steps and 0.59 times the Newton iterations of the trapezoidal deck at reltol = 3e-4, and reads 0.80, 1.08 and 1.95 uV with no mismatch at tt, ss_cold and ff_hot (`signoff sim signoff/myschop.toml offset --samples 0`, extracted layout). Over three samples at each corner it stays within 2.3 uV of the full-accuracy deck (tt 0.16, 1.25, 0.18 against 1.41, 1.61, 1.00 uV; ss_cold 0.79, 0.14, 3.13 against 0.94, 0.82, 0.86; ff_hot 1.01, 1.97, 2.81 against 2.93, 3.77, 3.10). Looser settings read low with no mismatch but missed with mismatch at ss_cold: reltol = 2e-3 by up to 8.1 uV and 1.5e-3 by 6.2 uV, and chgtol = 1e-12 read 5.5 uV with no mismatch there. Device bypass moved the ff_hot floor to 5.2 uV. The step limit, the first step and the solver change nothing, because nearly all steps fall within 70 ns of the four clock edges, where device evaluation takes 71 % of the time. A twofold cut needs fewer edge events a cycle, not looser tolerances.

**Output common mode at the edge of the start-up band.** The start-up bench now ramps the supply, references and bias from every node at 0 V, and repeats the ramp with each OTA's common-mode node held at either rail through the ramp. At ss, 1.62 V and -40 C the switched-capacitor CMFB of ota1 needed its control node 47 mV above NBIAS, so x1's common mode sat 46 to 48 mV from VCMO and its ripple crossed the 50 mV band up to 105 us after the ramp, missing the 100 us row. Resizing the steering device MNC only moved the error about: at 2/2 um the first CI run on the extracted layout found no settling at tt and at ff_hot, 105 C, and the crossing at ff, 1.62 V, 105 C left x1's common mode 54 mV low; at 1.75/2 um it settled 56 mV low at ff_hot, 105 C. The cause is in the CMFB's structure. The switched-capacitor network holds CMFB - NBIAS at the output's common-mode error, so that error is the gate drive that MNC needs beyond NBIAS to carry the steered current, which is the loads' current less the fixed tail. The loads (14.5/16 um) carry 2.6 to 3.4 uA at NBIAS over the corners and temperatures, while the fixed tail and MNC were copies of the 2/2 unit at 2 uA, and the difference moved with temperature by more than the band. In the ota1 bench's operating point CMFB - NBIAS ran from -16 mV (ff_hot, 105 C) to +31 mV (ss_cold, -40 C), and in the transient the switches' charge on the 60 fF CMFB node added about -40 mV at ff_hot, 105 C. The first fix made MNB a copy of a load and MNC one 7.25/16 um load finger, so that the loads and both parts of the tail were copies of one device (the next note gives what that cost). In the circuit as it now is, the fixed tail still follows the loads and the reference follows MNC instead. MNB is one load finger, half a load current, into a 4/1 pfet diode. MT1 copies it (half a load), and MTC, three fingers against MPC's one, steers a load and a half, so MNC must carry half a load current. MPR, a copy of the pfet diode, feeds that current into MNR, a copy of MNC (both 2/2 um), and the switched-capacitor network takes its reference from MNR's gate (cmref) in place of NBIAS. The common-mode error is then the difference between two copies of one small device at the same current, whatever their size: the ota1 bench's operating point leaves the output common mode -5.0 to +7.5 mV from VCMO at every corner and both temperature ends, against -2.9 to +10.3 mV with the load copies (`signoff sim signoff/myschop.toml ota1 --corner tt,ss_cold,ff_hot --at temp=-40,105`, extracted ota1). cmref sits 12 to 33 mV below NBIAS, lowest at 105 C, so M7 keeps most of its 1 uA. The 2/2-unit MNC had also cost sampling linearity at ss_cold (0.0050 to 0.0094 % FS on the schematic), and the packet row now reads 0.0040 % FS there (extracted).

**Packet bench start.** With the slower common-mode loop the packet bench read 0.29 % FS at ss_cold on the extracted layout. Its operating point leaves the switched-capacitor CMFB open, the outputs started at 1.3 V, stayed near 1.45 V for a cycle and a half and undershot to 0.62 V at the first packet, so the packets were taken with the common mode 60 to 280 mV off. The CMFB's stored level closes about a third of its error a cycle (Cr against Cf), so the bench was given 12 idle cycles (five since the replica-referenced CMFB, see "Packet bench start on the extracted layout"). The packets also depended on where x1 started, so each fitted packet now starts from x1 near 0 and the next brings it back; the part that follows x1 is printed on its own as packet_state_ppm (18 to 56 ppm of x1 a cycle on the extracted layout).

**Packets read inside the next input step.** On the extracted layout the packet row read 0.017 % FS at ff_hot, 0.009 at tt and 0.005 at ss_cold, against 0.001 to 0.003 on the schematic, and missed 0.01 % FS at ff_hot. The deviation looked even-order (p(+200 mV) + p(-200 mV) was 76 uV at ff_hot) and did not move at reltol 1e-5 or 1e-6, so it was taken for a P/N asymmetry of the drawn input side. The model found the cause. With the packet curve fitted from those packets it carried a cubic of 0.008 V^-2, which alone held its SNDR at 83.7 dB, and the packets that return x1 to zero gave a cubic of -0.002 V^-2 for the same inputs. The bench stepped the input 30 ns into the gap before PH1 and read x1 at 50 ns, 20 ns after the step, while the step's coupling onto the outputs was still decaying; the last packet of the sequence, with no step after it, moved by 53 uV when a step was added behind it. Each packet therefore carried about 2.6e-4 of the next step less 2.6e-4 of its own, which is not a function of u. The input now steps at 70 ns, after x1 is read, and the row reads 0.0003 % FS at tt, 0.0053 at ss_cold and 0.0004 at ff_hot (`signoff sim signoff/myschop.toml packet`, extracted integrator1). The cubic fitted to the seventeen packets at ff_hot is now 9e-5 V^-2.

**Tail headroom from node voltages.** Vdsat cannot be read on a layout, so the ota1 bench compares the tail's Vsd with the Vsd at which a replica of the fixed tail loses 1 % of its current. At ss_cold and -40 C that gives 31 mV of margin (172 mV against 140 mV), where Vdsat had suggested 93 mV.

**Slow common-mode loop from the load-copy steering device.** The load-copy MNC put 1 pF of gate on CMFB, against 0.4 pF of Cf from the outputs, so only about a quarter of an output common-mode change reached MNC. The common-mode crossover fell from 1.0 to 2.1 MHz to 0.32 to 0.68 MHz, the settling bench at ss_cold, -40 C went from 0.81 to 1.33 us, and the packet bench needed its idle cycles. The larger bias copy also raised the output stage with it, 3.5 load currents a side, which took the modulator from 37.9 to 45.2 uA at tt. MNC is now 2/2 um (40 fF) with the replica reference of the note above, and the output stage is 2.5 load currents a side. On the extracted layout, against the load-copy circuit (`signoff sim signoff/myschop.toml ota1 settling --corner tt,ss_cold,ff_hot --at temp=-40,105`):

| Figure | Load copy | Replica reference |
|---|---|---|
| Common-mode crossover | 0.32 to 0.68 MHz | 1.19 to 2.38 MHz |
| Common-mode margin, worst | 82.9 deg | 64.3 deg |
| Differential margin, worst (ff_hot, 105 C) | 67.2 deg | 55.9 deg |
| DC gain, worst | 96.1 dB | 95.9 dB |
| ota1 current at tt, 27 C | 30.6 uA | 23.7 uA |
| Settling, worst | 1.33 us (ss_cold, -40 C) | 0.87 us (tt, 105 C) |
| Inversion error | -0.111 to -0.055 % | -0.092 to +0.115 % |

The modulator bench reads 38.2 uA at tt, against 45.2 uA, with no wrong decision (`signoff sim signoff/myschop.toml modulator --corner tt`), and the start-up bench settles in 44.7 to 56.4 us, against 48.6 to 75.9 us (`signoff sim signoff/myschop.toml startup --corner tt,ss_cold,ff_hot --at temp=-40,105`, extracted integrator1).

**Narrow pfet mirrors off their ratio.** A first replica took a quarter of a load current from the 8/1 pfet diode through a 2/1 device, and a 1:4 steering mirror used a 3/1 diode against 12/1. At tt on the schematic the 2/1 device carried 0.39 of the diode's current instead of 0.25, and the 12/1 device 2.8 times the 3/1 diode's instead of 4, because narrow pfet_01v8 fingers carry more current per micron. Every device of a ratio now uses the same finger: MPB, MT1 and MPR are single 4/1 fingers, and MPC and MTC are 6/1 fingers, one against three.

**Common-mode crossover under 1 MHz with a 1:2 mirror.** With MNC carrying half the tail (a load current) through the 1:2 mirror, two fingers of 1/2 um gave a crossover of 0.90 MHz at ss_cold, 105 C on the schematic, because the small device sits in moderate inversion at cmref near NBIAS. Shorter fingers in weak inversion reached 1.19 MHz but put cmref 66 to 96 mV below NBIAS, where M7 nearly turns off and the benches' start from NBIAS lies far from the working point. A fixed tail of half a load and a 1:3 mirror steer a load and a half for the same MNC current, which gives 1.36 MHz there on the schematic and 1.19 MHz on the extracted layout.

**State inversion read before the loop had settled.** The settling deck once inverted Cint1 at the third PH1 of its run, with ota1's output common mode still about 80 mV low and a replica of the next stage on the outputs, and read 0.115 % at ff_hot, 105 C. The model met the noise row with that figure. The deck now lets both common-mode loops settle with integrator2, the summer and the comparator on the outputs (16 cycles, ota2's CMFB node started at PBIAS; "Where CI's time goes" below), and inverts four times, in both directions and from both signs of x1. With 2.5 load currents a side in ota1's output stage the extracted integrator1 then lost 0.45 % of x1 from the straight state and 0.27 % from the crossed one, and the model's in-band noise at ff_hot, 105 C read 9.81 uVrms against 8 (`signoff sim signoff/myschop.toml model_noise --corner ff_hot --at temp=105`). The loss grows with the time that the summing nodes stay displaced while the outputs slew after the swap (about 0.5 us, the nodes up to 0.75 V apart), and with temperature: on the schematic in place at ff it is 0.19 % at 105 C and 0.01 % at -40 C (ngspice on copies of the deck's netlist with the schematic integrator1, not in the project). It was long put down to leakage of the summing-side gates, but with standard-threshold gates in place of the lvt ones on the summing nodes (Cint1's summing side, the bottom-plate gates and ota1's input chopper) it moved by less than 0.003 %, and the off gates there carry under 0.01 fC over the whole event (their drain currents saved in the same copies). Where the charge goes is not traced. The remedy is the slew current. On the extracted layout in place at ff_hot, 105 C the loss is 0.45, 0.23 and 0.094 % in the worse direction with 2.5, 3.5 and 4.5 load currents a side (`signoff sim signoff/myschop.toml settling --corner ff_hot --at temp=105` on each), and the output stage now carries 4.5 (nine pfet units). ota1 then draws 28 to 35 uA over the corners, above the 30 uA of its budget in the plan, and its phase margins rise. In the CI run of 665cea4 the extracted integrator1 loses at most 0.092 % over the corners and temperature ends (ff_hot, 105 C), and the model reads 6.91, 6.49 and 6.34 uVrms at ff_hot, tt and ss_cold, 105 C.

**Packet bench start on the extracted layout.** With the faster loop the bench was run again with one idle cycle, as before the load-copy CMFB. At ss_cold it reads 0.0075 % FS, against 0.28 % FS for the load-copy circuit, but at tt and ff_hot it reads 0.028 and 0.032 % FS, against 0.016 and 0.016 % FS for the load-copy circuit, and misses the 0.01 % FS row. The first fitted packet is 128 uV high and the second 61 uV, halving each cycle. The new circuit does not show this on the schematic (0.0003 and 0.0004 % FS with one idle cycle), and MNC and MNR of 2/3 um, which move cmref towards NBIAS, left 0.015 and 0.026 % FS on the extracted layout, so it is a start transient of the drawn integrator from the bench's operating point and not the common-mode loop. Its cause has not been traced. The bench now waits five idle cycles: 0.0012, 0.0040 and 0.0022 % FS at tt, ss_cold and ff_hot (`signoff sim signoff/myschop.toml packet`, extracted integrator1), against 0.0006 and 0.0009 % FS at tt and ff_hot with twelve. The load-copy circuit reads 0.0004, 0.0081 and 0.0006 % FS with five.

**Input lines within 20 mV of VDD.** At ff, 1.62 V, 105 C with the input common mode at 1.5 V, the off pfet_01v8_lvt devices of the system chopper, the Cs top-plate gates and the summer's u branch had their gates only 20 to 220 mV above the lines, and each off gate passed some 120 nA per micron of width from the higher line to the lower. About a microampere flowed between the lines, each pin moved towards the other through its 1 kOhm source, and the error grew with the input. On the extracted layout the packet bench read 0.47 % FS of nonlinearity and -2.13 % of gain there, the model 50.0 dB SNDR, and the modulator decoded +190 mV 1.99 % FS low (`signoff sim signoff/myschop.toml packet model_sndr modulator --corner ff_hot --at vdd=1.62 --at vicm=1.5`). The runs before had put the common-mode ends on the whole modulator only at 1.98 V, and the low supply at ff and 105 C only at 0.9 V common mode. The fix has to keep the gates on at ss, 1.62 V, -40 C, where an lvt nfet conducts only up to about 0.85 V and a standard pfet with its well on VDD only from about 1.05 V. Scratch runs on the schematic compared three gates. Standard pfets (L = 0.18 um, four times wider) with their wells on VDD read 0.001 % FS at the hot corner, but left 39 to 87 kOhm between 0.9 and 1.05 V at ss_cold, and the packet read 0.046 % FS there. Pfets with their wells tied to the input side remove the body effect, which brings that gap under 8.3 kOhm, but with the gate off the other side forward-biases its junction into the well by up to 0.2 V, and the packet read 0.0072 % FS at the hot corner with the model at 82.6 dB. The chopper and top-plate gates are now tgate_well, whose well sits on the input side while the gate is on and on VDD while it is off, through two minimum well switches and a pull-up. The packet reads 0.0015 % FS of nonlinearity and +0.077 % of gain at ff, 1.62 V, 105 C and 1.5 V (0.47 % and -2.13 % before; `signoff sim signoff/myschop.toml packet --corner ff_hot --at vdd=1.62 --at vicm=1.5 --at temp=105` on 79e78c0, extracted integrator1), and in the CI run of 447384c the model reads 84.87 dB there and the modulator decodes ±190 mV within 0.1675 % FS. The input time constant behind the multiplexer reads 19.3 ns at ss_cold, -40 C (27.3 ns before), on the schematic input side of the input_mux bench.

## OTA2 and the second integrator

**Input pair headroom.** A pfet_01v8 pair needs 1.08 to 1.32 V of Vsg at ss and -40 C, so ota2 uses a pfet_01v8_lvt pair (16/0.5) with its body on the tail, which leaves about 0.45 V on the tail at ss_cold.

**Output common mode 30 mV low.** A single 14 um driver mirroring 2 um loads fell into a different model bin and carried 27 % more current than its ratio. Loads and drivers are now units of 1/1 um, and the error is 4 mV.

**False operating point in the AC bench.** An unclipped behavioural hold source let ngspice find a solution with a bias node above VDD at ss_cold, -40 C. The hold source is clipped to the rails.

**Summer kick in the x2 inversion.** The summer's x2 branch lands on the outputs as PH1 rises and pulls the summing nodes 80 mV off VCMI; a swap then carried their parasitic charge into x2 (2.5 % error). Cint2 now floats from PH2 falling until about 10 ns into PH1, so the swap happens before the kick. The error is 0.007 to 0.10 % at the three corners.

**Output-side injection.** With both choppers on one drive, the x2-dependent injection of the output side reached the summing nodes (20 mV at ff_hot). The output side now follows the summing side by three inverters on both edges.

**Wandering input common mode at ff_hot.** The Cint2 plates floated at t = 0 and leakage set their start, which pushed the summing nodes to 2 V where standard-Vt switches barely conduct. The benches set the plates with .ic, and every summing-node switch is lvt so that the refresh also works after power-up.

**Cint2's inversion read once.** The integrator2 bench once inverted Cint2 one cycle after its ramp, from +0.33 V only, with 20 fF standing in for the comparator, and read 0.25 % at ff_hot, 105 C. It now waits 20 cycles for the common-mode loop, loads x2 with the summer and the comparator cell, and inverts four times, in both directions and from both signs of x2. On the extraction at ff_hot, 105 C Cint2 then loses 0.03 % from the straight state and gains 0.50 % from the crossed one, with an offset near 1 mV at each edge, which the single inversion had read as a loss. The model takes the direction with the larger figure. In Icarus runs of the model with the parameters of the model_noise run at ff_hot, 105 C (seeds 1 to 3), an EPS2 of -0.5 % moved the noise by less than the seeds' spread. The model benches list integrator2 among their cells, so that they simulate its extraction as the plain benches do; before, they took its schematic around the extracted ota2.

**Simulator accuracy.** At the default reltol the summing nodes carried sub-millivolt steps, and the settling time at ff read 1.8 us instead of 0.6 us. The integrator2 bench sets reltol = 1e-4.

**integrator2's summing nodes after a held start.** With ota2's common-mode node held at a rail through the ramp, Cint2 carries integrator2's summing nodes to 0.1 or 1.7 V while the outputs leave the rail, and only Cs2 brings them back, about a fifth of the error a cycle, in close to 100 us. ota2's own common mode is inside the band well before that, and no row reads the summing nodes.

**Options lost on reset.** ngspice's `reset` drops options set with `option` in a control block, so the start-up bench sets KLU and bypass again after each `reset`.

**Start-up read on switch spikes.** The common mode leaves the 50 mV band for a few tens of picoseconds at each PH2 fall. The start-up bench samples the common modes at the end of every phase.

## Summer and comparator

**Decisions against the input sign.** The StrongARM drove the NAND latch directly, whose input load depends on the state it holds, which acted as several millivolts of hysteresis. Two minimum inverters now buffer each latch output.

**Kickback of 15 mV.** The first sizing pulled both drains to ground in 0.3 ns and the pair's gate charge moved the 720 fF summing node. The tail is a minimum clocked switch over a 0.42/4 limiter, the latch nfets are narrow, and cross-coupled MOS capacitors of a quarter of the pair's area cancel most of the differential charge.

**Floating plates during the decision.** The plates opened with PH1, and the comparator kicked a node held by about 20 fF. The summer stretches PH1 for its plate switches by 18 to 60 ns, so the decision lands on the whole 700 fF.

**Reset kickback.** The comparator reset 0.2 ns before the plates reconnected and kicked the floating outputs by 9 mV. The reset is now held off several nanoseconds after PH1 rises.

**Clock feedthrough.** A 0.42/4 clocked tail put 14 fF of channel charge on the tail node at each edge. The clocked switch is minimum length, with the long device below it tied on.

**Plate switch impedance.** Minimum lvt plate switches (31 kOhm at ss, -40 C) let sub-nanosecond kickback reach the output. The input switches are 2/4 um.

**Latch offset.** 0.42/0.15 latch nfets added to the offset; at 0.5 um length six samples gave a sigma of 6.0 mV against the 10 mV budget.

**Comparator resolution in ngspice.** At the default reltol the node voltages near 0.9 V resolve to about 1 mV and the 1 mV decisions came out random. The comparator and summer benches set reltol = 1e-5 with gear integration, and the decision bench reltol = 1e-4.

**Late decisions behind a slow clock and a starved tail.** In the first cut the comparator's clock reached only 1.1 V 5 ns after PH1 fell at tt, its turn-off kick lifted the drains to 2.3 V, and the 0.42/4 limiter stretched a 2.5 mV decision to 10 to 28 ns. An opposite overload arriving 5 ns after PH1 fell was followed rather than ignored. The clock is now NAND(PH1, pendingb), the reset pfets are 0.5 um long, the limiter is 0.42/1.5 and the pair is lvt, so D settles in 4.5 to 7.9 ns at every corner and both temperature ends (decision bench).

**Plate injection reverses small inputs.** When the summer's plates open (17.7 ns after PH1 falls at ff, -40 C) their switches inject in proportion to u + x1 + x2, not to the weighted sum, and moved the floating outputs by up to 31 mV. The NAND latch now locks once D and DB show the decision and stays locked until the next reset.

**Cint2 floating after PH1.** hold = NOR(PH2, ph1_slow) also floated Cint2 in the gap after PH1 fell, which moved x2 by 5 to 6 mV while the comparator decided. A latch set by PH2 and cleared by ph1_slow now limits the hold to the gap after PH2, and x2 moves by less than 0.05 mV after PH1 falls.

**Both detectors firing.** In a slow decision both StrongARM outputs fell to about 1 V together, and with VDD/2 detectors the lock closed on the old D. The detectors now switch at 0.36 to 0.39 of VDD.

**Summer common mode after a jump.** The summer's plates lose only about 3 % of a common-mode offset each cycle, so a 1.2 V jump of u leaves the comparator's inputs near 0.7 V for tens of cycles, where a standard-Vt pair took 15 ns at ss, -40 C. The lvt pair takes 7.9 ns.

**Kickback of a fast comparator.** The faster comparator first raised the kick at the summer's output from 0.67 to 1.27 mV at tt. A 16 um reset nfet, 0.42/1.8 neutralisers (1.2 um gave 2.3 mV) and 4/8 um plate switches bring it to 0.77, 0.76 and 0.94 mV at tt, ss_cold and ff_hot. The 3.1 mV kick of a near-metastable decision at ss_cold that the first cut left open is gone.

**A switched well in the summer.** The summer's u-branch gates first had switched wells too. At ss_cold, -40 C the decision bench then found D last moving 13.8 ns after PH1 fell, against 7.97 ns with tied wells, close to the 15 ns row; the cause was not traced. The u branch's input gates use tgate_tied instead, 8/32 um with each pfet's well on its input side, and at most 0.1 V of forward bias reaches their junctions while they are off. With those gates moved to wells on VDD in a scratch run, the packet's nonlinearity at ff, 1.62 V, 105 C and 1.5 V fell by only 0.0002 % FS, so the tied wells cost little there. Scratch runs of `signoff sim signoff/myschop.toml decision packet --schematic`. The shorting gate between the u plates is a minimum standard-threshold gate in the VDD well (next note).

## Decisions that depend on the simulator

**Latches that land in their other state.** The first cut's modulator bench ran at reltol = 2e-3, chgtol = 1e-13 with device bypass. At ff_hot and 160 mV it made 23 to 40 decisions of 192 against the comparator's input, up to 1.46 V, and the integrators saturated, while the decoded value still passed. In the waveforms the comparator decided correctly, and a few nanoseconds later the NAND latch or the lock latch was in its other state after one time step, with none of its inputs moving. The truncation-error test that limits the step compares a node's charge error with trtol times the larger of reltol times its charge and chgtol. At chgtol = 1e-13 C, and with trtol = 7 for the bridges, that tolerance exceeds the whole charge of a latch node of a few fF, so nothing stops a step that spans the latch's regeneration, and the implicit solution can land in either stable state. On the decision bench at ff_hot and 105 C the first cut's settings gave 6 wrong decisions of 19 (up to 168 mV), and reltol = 1e-3 at the default chgtol still gave 6 (up to 590 mV) before the change below. Gear integration at reltol = 2e-3 left a latch stuck halfway for a whole cycle, because a backward-difference step much longer than the latch's time constant damps its regeneration.

**The lock loop inside one step.** The comparator's lock, its gated inputs and the NAND latch form a loop that closes within a few hundred ps after the decision. A step longer than that solves the decision and the lock at once, and the lock latch could land set before D had moved. The lock now waits about 2 ns after completion (20 kOhm into 100 fF and two inverters), still well before the summer's plates open at 17.7 ns. With it the decision bench gives 0 wrong decisions at reltol = 1e-3 with the default chgtol, at reltol = 2e-3 with chgtol = 1e-16, and at the bench's own reltol = 1e-4.

**Bench settings.** The modulator bench runs at reltol = 5e-4 with the default chgtol, trapezoidal integration, KLU and 250 ns steps, and since the crossings below without device bypass (the table was made with bypass). On the schematic at ff_hot and 160 mV, reltol = 1e-3 gave 0 wrong decisions and 159.92 mV decoded against 0 and 159.99 mV for the tight run (reltol = 1e-4, no bypass, 100 ns steps, 41 minutes); the two made the same first 18 decisions and parted at one taken against 0.99 mV, where either outcome is right. On the extracted layout (with MNC at 2/2 um) the tight run at 100 mV took 52 minutes a corner and gave 0 wrong decisions at tt, ss_cold and ff_hot, peak x1 0.41 V and x2 0.12 V; reltol = 1e-3 gave 0, 0 and 2 (at 2.03 and 2.34 mV, just beyond the 2 mV resolution, at ff_hot), and reltol = 5e-4 gave 0 at all three with peak x1 0.41 V, x2 0.12 to 0.13 V and 100.00 to 100.13 mV decoded, in 22 minutes a run. The 5e-4 and tight runs made the same decisions for 57 to 66 cycles and then parted where a numerical difference of about 30 uV a cycle in x1, integrated into x2, moved a decision taken within a few mV; each run is right against its own comparator input. A sine of 178 mV about 100 mV (its peaks overload) gave 0 wrong decisions in both the tight runs and at 1e-3. On the layout with MNC at 1.75/2 um, a -0.9 dBFS sine (178 mV about 0) at 5e-4 gave 0 wrong decisions at every corner, peak x1 0.44 to 0.47 V and x2 0.13 to 0.18 V, in 29 to 30 minutes beside five other runs, and the tight runs of that sine gave 0 wrong decisions too.

Wrong decisions beyond 2 mV, peak x1 and peak x2 at the decisions (V), on the extracted layout; each run is one `signoff sim signoff/myschop.toml modulator` at the corner, the tight ones with `--at sim_reltol=1e-4 --at sim_bypass=0 --at sim_step=100n` run to completion outside the bench's time limit:

| Input | MNC | Settings | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 100 mV DC | 2/2 | tight | 0; 0.41; 0.12 | 0; 0.41; 0.12 | 0; 0.41; 0.12 |
| 100 mV DC | 2/2 | reltol 1e-3 | 0; 0.41; 0.12 | 0; 0.40; 0.12 | 2; 0.41; 0.13 |
| 100 mV DC | 2/2 | reltol 5e-4 | 0; 0.41; 0.13 | 0; 0.41; 0.13 | 0; 0.41; 0.12 |
| 178 mV sine about 100 mV | 2/2 | tight | 0; 0.48; 0.19 | 0; 0.50; 0.27 | 0; 0.48; 0.19 |
| 178 mV sine about 100 mV | 2/2 | reltol 1e-3 | 0; 0.43; 0.20 | 0; 0.39; 0.35 | 0; 0.48; 0.36 |
| 178 mV sine about 0 | 1.75/2 | reltol 5e-4 | 0; 0.47; 0.16 | 0; 0.47; 0.18 | 0; 0.44; 0.13 |
| 178 mV sine about 0 | 1.75/2 | tight | 0; 0.47; 0.16 | 0; 0.47; 0.17 | 0; 0.47; 0.16 |


**Latches flipped at the hot fast crossings.** The recorded crossing runs at the bench's settings made decisions against the comparator's input at ff, 1.62 V, 105 C (two: against 49.9 mV and against 2.23 mV) and at ff, 1.98 V, 105 C with high passives (one, against 12.8 mV), while the three corners of CI gave none. A rerun of the first with the comparator's nodes saved shows the 49.9 mV case: the StrongARM decided correctly within 4 ns, the lock closed at 6.5 ns, and then a single 2.9 ns time step, from 31.5 to 34.4 ns after PH1 fell, just before the summer's plates opened, carried the regenerated StrongARM latch and the locked NAND latch into their other states together, with the clock still high and the lock still set. No path in the circuit moves a locked, regenerated latch, so this is the simulator landing in the other solution over a long step, as in the first cut, here with device bypass at reltol 5e-4. The 2.23 mV case is an ordinary decision 0.23 mV beyond the stated resolution, with the input moving by about 1 mV of kickback while the comparator decided. The same crossing run again without device bypass (reltol 5e-4, 26 minutes beside the CI run) made no late move of D, and its only wrong decision was against 2.03 mV, at the edge of the resolution like the 2.23 mV one. Device bypass, which reuses a device's last linearisation while its terminals move little, is the likely cause: it can let Newton converge to the other state of a latch that sits quiet for tens of nanoseconds. The bench's settings are therefore not proven at these crossings, and the item is listed in signoff/pending.

**Two builds, two loops.** The CI run of one commit gave 0 wrong decisions at ff_hot, and the next CI run, whose modulator bench and cells were the same, gave one against 2.02 mV (ones fraction 0.6667 against 0.6615). Magic lists the extracted capacitors in a different order on each build, so the two runs solved the same circuit with a different matrix order; the loop is chaotic, so the difference grows until a decision taken within a few tenths of a millivolt of the 2 mV resolution goes the other way. The loop_decisions row is listed in signoff/pending until the comparator's resolution at ff and 105 C is settled. Sorting the extracted netlist would make the builds repeatable, but it would not make such a decision right.

**Bypass off, and one netlist a layout.** layout/pex.py now sorts the extracted elements by their nodes and values and numbers them afresh, and two builds give the same netlist byte for byte. On that netlist, and still with device bypass, the hot, fast crossings again made decisions against the comparator's input: two against up to 2.49 mV at ff, 1.62 V, 105 C, and one against 58.6 mV at ff, 1.98 V, 105 C with high passives, where D last moved 31.8 ns after PH1 fell. Without bypass both crossings made none, with D final within 5.6 and 4.5 ns (doc/crossings.md), and at ff_hot the bench took 1648 s against 1383 s with bypass, with the same decisions. The modulator bench, and with it the agreement bench, now runs without bypass.

**Gear and the logic's cosimulation.** Runs with gear integration, or at chgtol = 1e-17, ended with "time reversal in Icarus Shim VPI": ngspice backed up about 1 ns after the logic had advanced at a PH1 edge, and the Icarus shim tolerates only one tick of the 1 ns time unit. Such a run is void. The chosen settings have not met it in the runs recorded here.

## Logic flow

**The flow loses PH1's waveform.** At global routing the stock flow rewrites the clock with its period only, so from then on PH1 is timed at 50 % duty and a delay on Q referred to PH1's falling edge moves by 100 ns. Q's input delay now counts from the rising edge as PH1's high time plus 25 ns, so no check depends on the falling edge.

**The synthesis period comes from a pattern.** The flow reads the clock period for abc from `set clk_period X` or a literal `-period X` in the constraints; a period in a variable of another name would give abc an empty period. flow/constraint.sdc uses `set clk_period 3906.25`.

**The decimator's first sample.** DOUT is 0 in reset, so the decimator's first input after release would have been a false -1. The decimation phase and three held-back words make the first word start at the first decision.

## Input multiplexer

**Off-channel leakage through one gate.** With a single lvt gate a line, the off pfet's gate sits only 0.12 V above a 1.5 V input at 1.62 V, and the three off channels put 52 uV of differential error through 10 kOhm at ss, 105 C (3.97 uV at tt, 0.38 uV at ff). Each line is now a T-switch, two gates in series with the off channel's inner nodes shorted P to N, and the error is at most 1.12 uV at tt, ss at 1.62 V and ff at 1.98 V, each at 105 C; at ff, 1.62 V, 105 C it is 3.4 uV, above the own 2 uV row, since the off lvt pfets with 1.5 V on them have almost no gate overdrive there.

**Shunt overlapping the series gates.** The first drive logic let the shunt and the series gates conduct together for 0.01 to 0.5 ns, because the slow interlock output reached the NOR and the NAND at different thresholds. Two inverters square it, and a minimum inverter into 0.2 pF in each cross-feedback leaves gaps of 0.9 to 3.0 ns.

**Bench run time and tolerance.** The first deck held seven static copies of the cell through the transient and did not finish a -40 C run in 20 minutes; one static copy driven by `alter` and DC sweeps over three clock cycles takes about 2 minutes. At reltol 1e-3 the shunt gap read -2.7 ns and the break-before-make margin 16.8 ns, against +1.3 and 21.2 ns at 1e-4, so the deck stays at 1e-4.

**DC sweeps that need gmin stepping at every point.** In the CI run of f45ced0 on this machine the multiplexer bench took 389 s at ff_hot, -40 C against 149 s at the median. A copy of that run's deck cut after the DC part took 354 s and started dynamic gmin stepping at 128 of the 128 DC points. The logs of the CI run of 756f80e on this machine, with the same deck, show the same at tt at both temperature ends and at ss_cold, 105 C, and none at ss_cold, -40 C or ff_hot, 105 C. The cause was not found. The first suspect, the off channels' middle nodes, whose shunt joins P to N but ties their common mode to nothing but the off gates' leakage, is not it alone: 1 TOhm from each of the 32 middle nodes to 0.9 V left gmin stepping in place. Neither the solver (KLU), a pivot tolerance nor the DC iteration limit (10 or 300) changed the count; leaving out the three transient copies of the cell made the part 3.1 times faster with the same figures. The figures do not depend on it (0.567 kOhm on-resistance at that corner in each variant). The DC sweeps now run in their own deck, benches/input_mux_static.sp, on the static copy alone, and the switching deck has no DC part: the two take 16 to 58 s a run at the three corners and both temperature ends (`signoff sim signoff/myschop.toml input_mux_static input_mux`, three corners side by side), against 149 to 389 s for the one deck, with the same on-resistance (3.127 kOhm worst), leakage (1.119 uV), time constant (27.33 ns) and break-before-make margin (12.15 ns); the crosstalk, a difference of two copies near zero, reads 2.4e-7 to 4.6e-7 uV in place of 2.1e-7 to 5.3e-7 uV.

## Model and its benches

**Slew rate read from the switches' kick.** The settling bench's first slew figure was the peak slope of x1 in the step, 63 V/us at tt, which is the charge kick of the phase edge and not the OTA. With it the model never slewed. The bench now reads the slope half-way through the step (1.5 to 2.0 V/us at tt), and the model solves for the time constant that, after slewing at that rate, meets the bench's 0.1 % time.

**An inversion fault that moved nothing.** The first candidate for the model's circuit fault drove the cross switches of Cint1 from the complement of the straight switches' line, without break-before-make. On the extracted layout at tt it moved the inversion error of x1 from -0.092 % to -0.096 %, far too little to reach a model row: the staggered inversion already lets the output side switch while the summing-side plates float, so an overlap of one inverter delay shares almost no charge. The fault kept is a unit-size slip in Cs2, which the integrator2 bench reads as a2 = 0.497 and which raises the model's noise at ss_cold, 105 C from 6.2 to 19.9 uVrms. Since integrator2 is drawn, the slip is in its schematic and its layout alike, and the fault rebuilds the extraction. On that extraction (a2 = 0.497) the model with its input shorted fell into an idle pattern of about ten decisions and read 0.000 uVrms in band at all three corners, so the noise row no longer sees it; the SNDR row does, 61.4 to 63.6 dB against 82 dB (`signoff sim signoff/myschop.toml model_sndr` on the patched tree, three corners, both temperature ends), and the fault now names that row.

**Comparator deck with a shorter offset ramp.** To save time the model benches once ran the comparator deck over a +-6 mV ramp in 6 cycles instead of +-30 mV in 30 (the offset is near zero without mismatch). In the CI run of 1cc9bed on this machine 12 of its 18 runs stopped with "timestep too small" at 41.01 us, 22 ns after the first PH1 fall after the ramp, on the branch of the PH2 clock source; over +-10 mV in 10 cycles three of nine corners and temperatures stopped the same way at 56.64 us, again at the first decision after the ramp. The deck runs Gear at reltol 1e-5 with 5 ns steps. The 30-cycle deck has not met it in any run recorded here, and the model benches ran it unchanged again; the cause is not found. Since the hysteresis sweep above, the deck without mismatch ends after the sweep and runs no ramp.

**Comparator hysteresis, measured.** The comparator deck once bounded offset and hysteresis together by its +-1 mV steps in alternation, and the model carried no hysteresis. It now sweeps its input in 0.2 mV steps from -0.7 up to +0.7 mV after a decision against -1 mV, and back down to -0.7 mV, one level a decision; each sweep's trip point lies half-way between its last level decided as before and its first decided the other way, their difference is the hysteresis and their mean the offset. At tt, ss_cold and ff_hot, each at -40, 27 and 105 C (`signoff sim signoff/myschop.toml comparator --corner tt,ss_cold,ff_hot --at temp=-40,27,105`, schematic) both sweeps tripped between -0.1 and +0.1 mV: hysteresis 0 and offset 0 within the 0.2 mV step, so the comparator on its own resolves 0.1 mV either way after a decision the other way. The model now takes both from the sweeps; its random band stays at the 1 mV of the alternating steps, as the whole loop makes wrong decisions near 2 mV (comparator kickback into the summer, "Decisions that depend on the simulator"). Without mismatch the deck now ends after the sweep, and runs its +-30 mV offset ramp only with mismatch; that takes a model bench's comparator deck from 41 s to 24 s (tt, alone). None of the nine runs stopped on a time step (see the next note); the model's SNDR at ff_hot, 105 C stayed 85.23 dB (`signoff sim signoff/myschop.toml model_sndr --corner ff_hot --at temp=105`).

**Gear in the packet deck.** To cut CI time the packet deck was run with Gear integration at its reltol of 1e-4 beside the trapezoidal deck (`signoff sim signoff/myschop.toml packet --corner tt,ss_cold,ff_hot`, extracted integrator1, both at once). Gear moved the seventeen packet errors by up to 3.7 uV (tt, the first packet: 71.70 against 67.98 uV), moved the packet row at tt from 0.0003 to 0.0014 % FS, and took longer (about 90 s a run against 72 s). The deck stays trapezoidal.

**The transistor sine record.** The record that checks the model on a sine holds 8192 decisions, not 4096: with the model benches' analysis a 4096-point record has only bins 3 to 9 in its 600 Hz band, and a tone with its ±3 bins and the DC bins would leave none for noise and distortion. Its tone sits on bin 6 (187.5 Hz), so that the second and third harmonics fall in band. At 1.95 s a cycle at tt on one core (2.1 s beside a CI run) the 8224 cycles take about 4.5 hours, far over the modulator bench's 90-minute limit, so records/records.toml gives the same deck a bench of its own with a longer limit, outside CI. On one such record the model without noise is not a single figure: over eight draws of the comparator's random band it read 89.30 to 97.09 dB at tt, and the ideal loop 93.89 dB, because without noise the in-band error is the quantization error of those exact decisions, which a tiny change of any term reorders (the same model with its parameters rounded to six digits read 91.7 dB against 93.7 dB). The transistor record itself (4 h 35 min on one core) read 92.73 dB, within that spread, and made 2 of its 8192 decisions against the comparator's input beyond 2 mV, the worst against 25.2 mV, with D last moving 30.9 ns after PH1 fell: a locked latch moved late at tt without device bypass, which the bench's settings were chosen to prevent. The next note finds the cause.

**Locked latches that moved in one step.** The record's waveforms were not kept, so its tone was run again in windows of 700 decisions: the modulator deck with sine_phase set so that window k starts at the record's decision 700k, after 32 settling cycles from rest, with the comparator's nodes added to the save list (`make sine-window K=k` runs the same deck without the extra saves). Windows 0 to 7 at tt (5600 decisions, schematic integrator2) made two decisions against the comparator's input, against 49.2 and 55.4 mV in windows 2 and 3, with D last moving 32.3 and 32.5 ns after PH1 fell. Both look alike. The StrongARM decided within 3 ns, D moved at 3.3 ns and the lock closed at 6 ns. From then on every node sat still, the steps grew to 3 to 5 ns, and the lock's gate nodes rang by a few millivolts from one step to the next, the trapezoidal rule's point-to-point ringing. Then one step of 2.9 ns (2.3 ns in the other case), from 29.4 to 32.3 ns after PH1 fell, in which the summer's stretched PH1 had just started to fall, took D from 1.80 to 0.15 V and DB from 0 to 1.44 V. Over that step both of the NAND latch's gated inputs stayed at VDD, the lock stayed set and the StrongARM's outputs held. A NAND latch with both inputs high holds its state, and D was held by an on pfet of 1 um, so no path in the circuit can do this. The solution of one long step landed in the latch's other state.

We showed it by rerunning window 2 with only that cycle's steps held under 0.5 ns (a source whose corners are breakpoints every 0.1 ns from 10 to 45 ns after that PH1 fall). Decisions 0 to 272 were the same as before, decision 273 saw the same 49.24 mV, and D stayed high. The modulator deck now carries such a source in every cycle, with corners every nanosecond from 12 to 70 ns after PH1 falls, which spans the plates' opening at every corner (18 to 60 ns). On window 2 it gave no decision against the input and no late move of D (D final within 4.49 ns), and steps of at most 0.53 ns there. It takes the deck about 1.4 times as long (2229 s against 1565 s of CPU for the 733 cycles, beside up to seven other runs), because each breakpoint starts the step small again. The other candidate, chgtol = 1e-16 on the same window, also made no wrong or late decision, but took 3717 s, 2.4 times as long, and still took steps of up to 15 ns in that interval, so it missed the fault by taking other decisions, not by shorter steps. With the limit, the comparator's inputs moved by up to 1.3 mV against the run without it before the two first parted at decision 20, which is the spread of the loop's states at these settings; the chaotic loop then takes other decisions, each right against its own input. With the limit in the deck and integrator2 now extracted, window 3 at tt and windows 2 and 3 at ff_hot (the windows of the two cases, 2100 decisions) made no decision against the input beyond 2 mV and no late move of D (D final within 4.60 ns at tt and 4.24 ns at ff_hot), with steps of at most 0.53 and 0.70 ns in that interval, in 2111 to 2204 s of CPU a window.

The record itself has not been rerun with the limit (about 6 hours on one core), so sine_record_decisions stays in signoff/pending.

**Where CI's time goes.** The modulator deck, which the function rows run at three corners, the two rows at 1.5 V input common mode twice more and the agreement row nine times, is the largest part. At tt its 224 cycles took 66,059 accepted and 20,927 rejected time points and 378,000 Newton iterations, with 71 % of the time in device evaluation (521 s beside six other runs, before the step limit above). About 295 steps a cycle are accepted, and all but about 25 of them lie within 100 ns of the four clock edges, where the latches and switches move, so the quiet parts of the phases cost little and the settings that the decisions chose set the rest. The step limit of the previous note adds about 40 % to each such run. The offset row's 60 runs of 196 cycles are the second part. The model benches need the block decks at their own corners, and in the run of 486177a their 21 runs (model_sndr 7, model_noise 3, model_agreement 9 and the Cs2 fault's) simulated them 21 times, about 14 minutes a run beside the others, most of it in the settling deck; with the settling rows of myschop and integrator1 that put the project's CI past its 7200 s limit on 20c3362. Three levers are now taken. benches/model.py keeps each block deck's log in build/model_blocks under a hash of everything the prepared deck reads outside the kit (comment lines left out, and the agreement row's vin_mv, which no block deck reads, left out of their header), so myschop's 19 model runs simulate the block decks at 8 corner settings; a bench that finds a deck's lock held runs its other decks first, so benches that start together split the work (at tt, 105 C model_noise simulated the settling deck and model_sndr the other seven, in `signoff sim signoff/myschop.toml model_noise` and `model_sndr` started 20 s apart). The settling deck runs with KLU: at ff_hot, 105 C on the extracted integrator1 it took 262 s against 528 s with the default solver, and read the inversion at 0.0927 % against 0.0941 %; that 1.6 % is a numerical spread of the figure beside the 1 % of a 2 ns step limit, and the KLU figure is not the more accurate one. Its quiet cycles went from 24 to 16, with ota2's CMFB node started at PBIAS from an operating point, as the integrator2 deck does (integrator2's output common mode then starts 35 mV from where it settles, not 1 V); ota1's and ota2's common-mode errors shrink by about 0.65 a cycle, and after 16 cycles both stand within 0.1 mV of their values after 24. The inversion figure then reads 1.7, 1.4 and 0.5 % lower than after 24 cycles (ff_hot and tt at 105 C, ss_cold at -40 C), while 14 cycles read 0.1 to 0.6 % from 16, which points more to the state that x1 has drifted to before the step (-2.4 against -3.6 mV at ff_hot) than to the loops; that was not tested further. The deck then takes 189 s at ff_hot, 105 C (each figure from `signoff sim signoff/myschop.toml settling --corner CORNER --at temp=T` on copies of the deck with 14, 16 and 24 cycles, run four at a time). The packet deck runs with KLU too, 0.78 times as long with its figures the same to five digits at tt, 105 C; in CI its nonlinearity at ss_cold read 0.0043474 against 0.0043736 % FS with the default solver. The clean-clone CI run of 665cea4 then took 72 min 33 s and 479 core-minutes against 92 min 7 s and 604 for 486177a; its 19 model runs simulated 64 block decks, and the Cs2 fault's six model runs, which follow myschop's rows four at a time on their own extraction, took 768 s of it. The model's figures moved by the spread that any change of its parameters gives one record's noise draws (noise at ff_hot, 105 C 6.906 against 7.062 uVrms, with EPS1 2.3 % lower, TAU1 0.2 % lower and the packet terms changed in the fifth digit). Levers not taken: the modulator deck's 32 settling cycles, of which the common-mode loops need about 12 from the present start, the packet deck's idle cycles that the slow common-mode loop forced, and a start of ota1's switched-capacitor CMFB at its working charge, which would shorten the settling and integrator2 decks again.

**Model benches and the netlist they are given.** signoff hands a command bench one netlist with the listed cells, each with its subcells, so the shared switch and inverter cells appear several times; ngspice keeps the first copy and warns of the rest. benches/model.py drops a block deck's own include of a cell that the netlist already holds and stops if a file holds only some of its cells.

## Noise estimate

The first integrator's in-band input-referred noise was estimated at both temperature ends of every corner before it was drawn (worst 6.72 uVrms on the schematic), and again on the extracted ota1 (`signoff sim signoff/myschop.toml noise --corner CORNER --at temp=-40,105`), which gives the table below. benches/noise.sp holds ota1 in the integrating phase with its real switches and capacitors, in both chop states, and takes `.noise` of the voltage across Cs and Cref in x1 terms, (Cs v(Cs) + Cref v(Cref))/Cint1, since that charge is what stays in Cint1 when the bottom plates open. The white part is integrated to 100 GHz and sampled once a cycle, so its in-band share is 1/213 of it. The flicker noise that the inner chopper leaves in band is the sum over odd k of (2/(pi k))^2 times the excess over white at k fs/48. The PH1 sampling of Cs and Cref adds 2kT Cs/Cint1^2 and 2kT Cref/Cint1^2. The bench's source resistors are noiseless, because their noise is the source's. Quantization is the ideal loop's at -1 dBFS with chopping, 2.17 uVrms, from a 2^16-point run of the loop equations with a Hann window; that run was a scratch script, and the project's own spectrum code comes with the model. Both chop states gave the same figures. All figures are uVrms in the 600 Hz band.

| Corner | Temperature | OTA and switches, PH2 | Flicker left by the chopper | Cs, PH1 | Cref, PH1 | Quantization | Sum |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 3.90 | 0.39 | 1.94 | 1.37 | 2.17 | 5.08 |
| tt | 105 C | 5.12 | 0.34 | 2.47 | 1.75 | 2.17 | 6.34 |
| ss_cold | -40 C | 3.32 | 0.39 | 1.94 | 1.37 | 2.17 | 4.64 |
| ss_cold | 105 C | 4.64 | 0.34 | 2.47 | 1.75 | 2.17 | 5.96 |
| ff_hot | -40 C | 4.22 | 0.40 | 1.94 | 1.37 | 2.17 | 5.32 |
| ff_hot | 105 C | 5.50 | 0.35 | 2.47 | 1.75 | 2.17 | 6.65 |

These runs were made before ota1's load-copy CMFB. That change and the later replica-referenced CMFB with its smaller output stage moved only common-mode and second-stage devices, and the estimate was not rerun. The worst sum, 6.7 uVrms at ff_hot and 105 C, is under the 7 uVrms at which ota1 would have been resized, under the plan's 6.8 uVrms and the specification's 8 uVrms. It leaves out integrator2, the summer and the comparator, whose noise the loop shapes, and it is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient. The PH2 figure integrates the full bandwidth of the switch and OTA noise, where a real switch turning off over a nanosecond filters the highest frequencies, so it reads somewhat high.

## Layout and extraction

**Diffusion read as tap.** Magic types diffusion cell by cell, so p-diffusion in a cell whose n-well sat in the parent read as p-tap and gave dozens of errors. Each row is now flattened into the cell that holds its well and tap strip.

**MIM spacing.** At an 18.0 um unit pitch Magic flagged capm.11, because it wants any other metal3 at least 1.34 um from a capm, where the KLayout deck asks less. The pitch is 18.7 um and the array's tracks sit 1.4 um from the capm.

**Stale device cells.** Magic's `load` reused an old .mag in the devices folder, so a regenerated resistor extracted at 199 um. The make target empties the folder first.

**Snake resistor length.** Magic counts each bend short, so eight legs of 48.25 um extracted at 382.75 um. Nine legs of 43.24 um give 386.04 um and put the two ends at opposite corners.

**Capacitor ratios.** Each capacitor's two plate tracks, laid side by side, added about 60 fF whatever its size, so x1 read 0.5245 V instead of 0.500 V after a full-scale step (Cref/Cint1 4.2 % high). A VSS shield now separates any two tracks or trunks of capacitor nets, and x1 reads 0.5002 V.

**Inversion error from clock tracks.** Clock tracks beside the floating Cint1 plates (5.9 fF from a summing-side plate to its switch's inverted gate) gave an inversion error of 1.7 %. VSS shield tracks between clock and plate tracks, stubs at the stack's edge whose empty slots keep the clocks two pitches from the plates ("Shields drawn as stubs"), bring it to 0.1 % at worst.

**Residual offset from unequal neighbours.** The summing nodes had unequal neighbours (VDD against VCMO or VCMI, and one node beside ota1's first-stage output), which gave a nominal residual offset of 22.5 uV. VSS shields on both sides of the summing nodes and the pair gates (in the switch channels, other than Cs's, shield tracks drawn as stubs at the edge, "Shields drawn as stubs"), and a fixed order for ota1's port lines, bring it to about 1 uV.

**A wider steering device.** Widening MNC from 1.5 to 2 um moved its CMFB strap to the height of the NBIAS strap beside it, and their metal2 exits shorted the two ports. The MNC row was moved 0.6 um up.

**Rows of load fingers.** When MNB and MNC became 7.25/16 um fingers they left the row of small devices for two rows of their own above the loads. Magic's LU.2 rule (n-diffusion within 15 um of a p-tap) then flagged the middle of the upper load row, 17 um from the side rings and from the strap below the loads; a p-tap strip between the loads and the new rows clears it.

**Extraction that lists every finger.** The kit's extraction lists each finger of a multi-finger device as its own instance, 80 for the input pair alone, which made the settling bench 4 times and the offset deck 3.5 times slower than on the schematic. `make pex` extracts with Magic itself, merges parallel fingers into one instance with a multiplier and gives it mult, so that the kit's mismatch scales with the finger count as before, and leaves out coupling below 0.1 fF (1.4 % of the capacitance, half of the capacitors). With KLU the offset deck then takes about the schematic's time.

**Shields drawn as stubs.** An ordered channel gives each VSS shield only the stack's right edge as its reach, so the channel router draws it as a stub there, and along the channel its slot is only an empty track. Once the input side's standard pfets moved into a row of wells of their own, Cs's bottom-plate gates had a channel to themselves whose tracks ran some 100 um to the stack's edge, and ph2b coupled 6.3 fF to one bottom plate and 0.55 fF to the other. The packets then carried 2.5 mV a cycle whatever the input, and the model read 81.5 dB at ff, 1.62 V, 105 C. In integrator1's input channel and Cs's channel the shields now run the whole channel, the other rows of the switch stack end where the wells do, so that tracks run no further than their own rows, the b side of the bottom-plate gates mirrors the a side, and the shield between ph2b and the bottom plates runs on into the trunk field as far as their exits. The bottom plates now differ by 0.07 fF towards ph2b and the packets carry about 5 uV a cycle (`signoff sim signoff/myschop.toml packet --corner tt`, extracted integrator1). Drawing every stack's shields whole, and running every shield's exit on, were both tried and left out. The exits raised the settling deck's inversion error at ff_hot, 105 C from 0.14 to 0.29 % and the model's noise there to 10.2 uVrms. Whole shields in the Cref and Cint1 channels, in ota1's switch channel and in integrator2's stacks took that deck's inversion error from 0.112 to 0.136 %, and the model's noise at ff_hot, 105 C read 8.003 uVrms against 8 on seed 1 (CI on the earlier commit). On scratch copies of the layout script (not in the project), with whole shields in Cs's channel and in one more place each, the deck read 0.107 to 0.112 % with them in the input, Cref or ota1's channel, 0.110 to 0.111 % with either shield beside the Cint1 plates, and 0.141 % with the two beside OUTP and OUTN. Those two take away part of sump's coupling to OUTP (6.7 fF as the stubs leave it, 5.8 fF with them whole, against 0.4 fF from sumn to OUTN), a feedback capacitor that the state inversion does not swap: it adds to the inversion's loss from one chop state and takes from it in the other, and the deck inverts only from the straight state, where it takes. So the shields outside the input and Cs channels stay stubs, as they were when the other rows were first met, and the coupling itself stays in the layout. The settling deck now reads the inversion from both chop states ("State inversion read before the loop had settled" above).

**Layouts that followed Python's hash seed.** integrator2's and the comparator's layout scripts drew different geometry from run to run: the channel router broke ties between tracks that start at the same x in the order of a Python set, and the stack listed its exits, which set the order of integrator2's logic trunks, in the same order. Four runs of each script with PYTHONHASHSEED 1 to 4 gave up to three different layouts of each; between two of them the named nets' total capacitances differed by less than 0.3 fF (the others were not compared), but each CI run simulated one of them. Ties now go by net name and the exits by name, and the four runs give one layout of each block. integrator1's layout is the one it was, the comparator's is one of those drawn before, and integrator2's logic trunks now stand in name order.

**Diffusion far from a tap.** Single pfet fingers of 48 um in the wells' row broke LU.3 (p-diffusion within 15 um of an n-tap). The chopper's pfets are four fingers of 12 um and the top-plate pfets four of 8 um, and the chopper's nfets two of 8 um.

**Phase a turn off.** On the extracted ota1 the unwrapped common-mode loop phase started a turn high and the margin read 436 degrees. The bench now takes the phase at crossover into (-360, 0] before it forms the margin.

**Bench probes into ota2 on the flat extraction.** The integrator2 bench starts ota2's CMFB node and reads its bias node as xdut.xota.cmfb and xdut.xota.pbias, which signoff turns into xota_cmfb and xota_pbias for an extracted cell. Magic named those nets after its own instance of ota2 (ota2_0.cmfb), so the first run on the extracted integrator2 stopped on an `.ic` on a node that did not exist. integrator2 now labels the two nets xota_cmfb and xota_pbias in its top cell, and benches/model.py renames such probes the same way in the block decks that it runs on a flat cell.

**A step on x2 every cycle.** The first extracted integrator2 read a2 = 0.2331, a linear swing of 0.276 V and an inversion error of 3.13 % at tt, against 0.2489, 1.449 V and 0.051 % on the schematic. Steps of x2 at the 0.33 V and 0.55 V inputs fit a gain of 0.2495 plus -5.4 mV every cycle, so the gain was right and a charge was added each cycle. The router had laid the tracks of Cs2's and Cint2's switches with no shields, and the clocks reached the two summing nodes unequally (4.2 fF from PH2 to sump, 3.6 fF from ph2b to sumn). With VSS shield tracks around every summing-node and plate track (stubs at the channel's edge, "Shields drawn as stubs") the step became +2.2 mV (a2 = 0.2563, swing 0.342 V). It came from ph2_late_b, 1.6 fF onto cs_bot_p and 0.24 fF onto cs_bot_n: with both sides' switches in one channel, each track runs from its first pin to the channel's right end, so the P side's tracks crossed stubs that the N side's did not. Each side's switches now have a channel of their own, the N side's the P side's turned upside down with its track order reversed, and chopper b's the image of chopper a's. The extraction then reads a2 = 0.2505 with no measurable step (x2 moves 0.05 mV in the cycle with no input), a swing of 1.456 V, an inversion error of 0.22 % and settling in 0.81 us, against 0.70 us on the schematic. Each figure is from `signoff sim signoff/myschop.toml integrator2 --corner tt` with integrator2's extraction in place.

**ota2's output beside the clocks.** In ota2's switch channel the router ran OUTP beside PH1 and PH2 (3.2 and 3.3 fF, OUTN 0.2 fF), and in the trunk field OUTP sat next to the N side's Miller node (3.1 fF). This left an inversion error of 0.80 % in integrator2. The channel now has VSS shield tracks around the outputs, the Miller nodes and the first-stage outputs, drawn as stubs at the channel's edge ("Shields drawn as stubs"), so that along the channel their empty slots keep those tracks two pitches from the clocks, and the field keeps each side's Miller loop together with a shield between the sides, which brought the inversion error to 0.19 % before the change above.

### Summer and comparator layout

The figures below come from `signoff sim signoff/comparator.toml decision` on the extracted summer and comparator, at tt and 27 C unless stated.

**Resistor pads contacted twice.** The lock delay's resistor comes from Magic's generator with its own mcons and metal1 pads, and the helper written for the timing resistors added a second set of mcons over them (ct.1_b, ct.2 and mcon.2). The comparator stacks vias on the generator's pads instead.

**Summer output offset from the enable tracks.** In the first cut the switch channel held ph2buf two tracks from SUMN and the comparator's clock track ran beside INP, and the summer's outputs read 13 to 17 mV below the schematic at every small input. The enables now sit below the outputs behind two shields, and INP and INN each lie between shields, well away from the clock.

**Comparator offset from wiring.** With the mirrored rows but one channel for the whole StrongARM, the extracted comparator decided high for inputs down to -3.7 mV. Symmetrising the extracted capacitances of the inputs, drains and latch nodes in a copy of the netlist removed the errors, so the cause was wiring. The clock coupled 0.5 fF more to one drain and the tail 0.4 fF more to the other, each several times the differential charge of a 2 mV input. The pair now has its own channel with both drain tracks across its full width, the B fingers' drains together in the middle, the tail devices at the ends, and the clock crossing on a jumper beyond the pair. The drains now differ by under 0.3 fF.

**Tail switch under the lvt marker.** A row draws one lvt marker over all its lvt devices, so a standard tail switch placed between the pair's fingers became an nfet_01v8_lvt and LVS failed. The comparator's ring row opens the marker over standard devices between lvt ones.

**Slow decisions from trunked logic nets.** Routed through the trunk field, the comparator's clock carried 35 fF and set and reset about 30 fF each, against a few fF of gates, and D settled up to 15 ns after PH1 fell with 2 mV in. Removing only the clock's wiring capacitance from the netlist brought that to 7.8 ns. Nets shared between channels that are not ports now cross on metal3 jumpers over the rows, and the clock driver stands over the clock's jumper (clock 15 fF, set and reset 8 to 9 fF).

**Channel shields that were never drawn.** A shield in a channel's order is given only the right-hand end of the channel as its reach, so the channel router drew it as a stub at the channel's edge, and neighbouring signal tracks were not shielded at all (INP coupled 2.3 fF to VDD two tracks away). The summer and comparator channels now stretch their shields over the whole channel, and so do integrator1's input and Cs channels; elsewhere the shields are still stubs (see "Shields drawn as stubs").

**Offsets from the u branch's new rows.** With the u branch's standard pfets in wells of their own, the extracted summer and comparator made 7 wrong decisions at every corner: the smallest classes read +2.8 and -1.5 mV against 2.48 mV on the schematic. ph1e's metal3 jumper crossed SUMP's track but not SUMN's, whose track starts further right at its reset switch, and coupled 0.30 fF to SUMP against none to SUMN. The jumper now stands left of both outputs' tracks. A shorting gate tied to one plate's well then left 0.2 mV between the classes at 1.5 V common mode (-1.99 mV at ff_hot, -40 C), and a gate split in two halves, one on each plate's well, 0.25 mV the other way at every common mode. The shorting gate is now a minimum standard-threshold gate in the VDD well, among the x branches' shorting gates, and the smallest class reads 2.02 mV (ff_hot, -40 C) to 2.16 mV (ss_cold), with no wrong decision at any corner or temperature (`signoff sim signoff/comparator.toml decision`).

**Branch weights from neighbouring units.** Each MIM unit's bottom-plate strip faced the next unit's top plate, which added a few tenths of a fF across branches. The x1 branch came out 0.6 % heavier than x2 against u, and the cancelling classes of the decision bench read 0.6 to 1.0 mV off. Metal4 VSS lines between the columns bring the three branches within 0.15 fF a unit of each other.

**Common mode turned into a difference.** SUMN and INN carried 1.4 to 2 fF more wiring than SUMP and INP (a reset switch's VCMO stub beside SUMP, longer exits to the farther trunk), so the jump of u's common mode to 1.5 or 0.3 V moved the difference by 0.25 to 0.5 mV. The reset switches stand apart, the exit to the nearer trunk runs on part of the way, and the two sides (output and input together) now agree within 0.3 fF.

**Signal divided by the output wiring.** The bench's smallest classes give 2.47 mV at the comparator on the schematic, against a resolution of 2 mV, so every fF on the outputs counts. The bottom plates and shielded tracks first put 117 fF on each output and left 2.0 to 2.2 mV. Empty tracks beside the output tracks and trunks and beside the comparator inputs bring the outputs to 103 fF and the inputs to 12 fF, and the smallest input is now 2.006 mV (ff_hot, -40 C) to 2.16 mV (ss_cold), with no wrong decision at any corner or temperature. The margin is thin. A further cut would need the outputs on the MIM top plates, which means exchanging the capacitor terminals in cells/summer.spice.
