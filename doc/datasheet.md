# Myschop datasheet

Myschop is a single-bit, second-order, discrete-time delta-sigma modulator with hybrid chopping for the precision channel of a SKY130 microcontroller. It takes a ±200 mV differential input, samples at 256 kHz and gives a bitstream whose sinc-filtered mean is the input in a 600 Hz band. The loop is a cascade of integrators with feedforward, so the integrators carry only shaped quantization error. An inner chopper at fs/48 around the first OTA's first stage and a system chopper at fs/192, which inverts the input and both integrator states and is undone by an XOR demodulator, remove the OTA offset and its 1/f noise without trim.

Every figure below comes from the CI run named in the README (2026-12-21) unless the table says otherwise. ota1 and integrator1 are simulated from their extracted layout (capacitance only) in every bench that holds them; ota2, integrator2, the summer, the comparator and the logic's interface are schematic transistors with junction areas and estimated wire loads. The real-number model that carries the SNDR and noise rows is not built yet.

## Performance

Conditions: VDD 1.62 to 1.98 V, -40 to 105 C, tt, ss and ff corners as in the specification's limits, input common mode 0.9 V through 1 kOhm a line, VCMI 0.6 V, VCMO 0.9 V, REFP 1.5 V, REFN 0.3 V, IBIAS 2 uA. Worst figures over those corners, from the CI run named in the README.

| Parameter | Specification | Figure | Where | Source |
|---|---|---|---|---|
| Decoded error, sinc2 over 192 cycles at 100 mV DC | at most 1.5 % FS | 0.032 % FS | tt (0.000 at ss_cold and ff_hot) | extracted integrator1 |
| Decisions against the comparator's input beyond 2 mV, 192 cycles at 100 mV | 0 (own row) | 1, against 2.02 mV (0 in the previous CI run); open, see signoff/pending | ff_hot | extracted integrator1 |
| Supply current from VDD | at most 100 uA | 45.2 uA (48.9 at ss_cold, 47.5 at ff_hot) | tt | extracted integrator1 |
| Residual input-referred offset, no trim | at most 100 uV | 5.05 uV worst of 60 seeds | ff_hot | extracted integrator1 |
| First integrator settling to 0.1 % | at most 1.8 us | 1.33 us | ss_cold, -40 C | extracted |
| OTA1 DC gain, both chop states | at least 60 dB | 96.1 dB | ff_hot, -40 C | extracted |
| OTA1 phase margin, differential / common mode | at least 45 deg | 67.2 / 82.9 deg | ff_hot, 105 C / ss_cold, -40 C | extracted |
| OTA2 phase margin, differential / common mode | at least 45 deg | 82.1 / 104.2 deg | ff_hot | schematic |
| Start-up of the common-mode loops | at most 100 us | 75.9 us | ff_hot, 105 C | extracted integrator1 |
| State-inversion error of x1 | design aim 0.1 % | 0.11 % | ss_cold, -40 C | extracted |
| Sampling nonlinearity of integrator1 | at most 0.01 % FS (own row) | 0.017 % FS, missed (even-order, see the design notes) | ff_hot | extracted |
| Comparator decision time, last move of D after PH1 falls | at most 15 ns (own row) | 7.86 ns | ss_cold, 105 C | schematic |
| SNDR at -1 dBFS, 600 Hz | at least 82 dB | not yet characterised | | model |
| Input-referred noise in band, 105 C | at most 8 uVrms | not yet characterised | | model |

The ideal loop model (`make swings`) keeps x1 within 0.54 V and x2 within 0.35 V differential at -1 dBFS and over DC inputs to full scale. On transistors at 100 mV, read as the comparator decides, x1 reached 0.405 to 0.410 V and x2 0.121 to 0.127 V over the corners (CI run of e812067), and a -0.9 dBFS sine reached 0.44 to 0.47 V and 0.13 to 0.18 V (design notes, settings comparison). The runs at ±190 mV, through an overload and at the input common-mode ends are in doc/modulator_runs.md.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, ±200 mV full scale, common mode 0.3 to 1.5 V |
| REFP, REFN | analog in | 1.5 V and 0.3 V, so that Vr = 0.3 V |
| VCMO, VCMI | analog in | 0.9 V output common mode, 0.6 V OTA input common mode |
| IBIAS | current in | 2 uA into the diode-connected bias nfet, mirrored to both OTAs |
| PH1, PH2 | clock in | non-overlapping phases at 256 kHz, 1.853 us high with 100 ns gaps |
| CHOP_OTA, CHOP_SYS | logic in | chopper states from the chop-timing logic |
| Q | logic out | comparator decision to the logic |

The chop-timing logic (rtl/chop_timing.sv) runs on PH1 rising with an active-low asynchronous reset RST_N. It toggles CHOP_SYS every 96 cycles and CHOP_OTA every 24 cycles, with the inner edges 12 cycles after the system edges, and registers DOUT = Q XOR CHOP_SYS of the same sample before the chop states move.

Each input line is a switched-capacitor load of 1/(2 Cs fs) = 977 kOhm. Drive it from a resistive source: through 1 kOhm each phase settles in well under 100 ns and no DC error results, and a 10 kOhm source has been run at tt (doc/modulator_runs.md). A large filter capacitor at the input would carry the load's average current and read low.

REFP, REFN, VCMI and VCMO each take switched-capacitor charge every phase. Each is specified, and has been simulated, with a source of at most 1 kOhm and at least 100 pF of decoupling at the pin; the modulator bench drives them so.

The chop-timing logic must place CHOP_SYS at integrator2 within 8 ns of PH1 rising: integrator2 floats Cint2 from PH2 falling until about 10 ns into PH1, and its state inversion must fall inside that hold. The constraint goes into the logic flow's timing constraints.

The comparator's stated resolution is 2 mV at its input (the summer's output): the benches count a decision as wrong when it goes against an input larger than that (rows loop_decisions and decision_errors).

## Design choices

| Choice | Reason |
|---|---|
| Cs = 2 pF a side, cap_mim_m3_1 | area; the kT/C noise (3.5 uVrms in band) is accepted within the 8 uVrms budget |
| Transmission-gate switches, lvt where the node sits between 0.6 and 1.2 V | they cover the signal range on 1.8 V rails; lvt keeps R_on at or below 6 kOhm at ss, 1.62 V, -40 C |
| OTA input common mode 0.6 V (VCMI), outputs at 0.9 V (VCMO) | keeps the pfet tail in saturation at 1.62 V, slow and cold |
| OTA1 input pair pfet_01v8, W/L = 600/0.25, with cascodes | a long pfet_01v8 needs 1.12 V of Vsg when slow and cold; the short, wide pair fits the headroom and the cascodes restore the gain |
| OTA1 loads W/L = 14.5/16 | they set the 1/f noise, and with this area the flicker corner (1.8 to 5.2 kHz) lies below fs/48 |
| OTA gain sized to the oversampling ratio | OTA1 has over 95 dB and OTA2 over 52 dB, against 60 dB for the row |
| a2 = 0.25, c2 = 4 | the same noise transfer function as a2 = 0.5, c2 = 2, with x2 at half the swing |
| Break-before-make, staggered state inversion | the summing side opens first and closes last, so neither switch overlap nor the output-side charge reaches Cint1 |
| State inversion and inner chop 230 to 360 ns into PH1 | the next stage and the summer kick the summing nodes as PH1 rises, and a swap inside the kick costs several percent of x1 |
| Inner-chop edges 12 cycles from system edges | an inner edge just after a state inversion swaps the gate charge of a displaced summing node |
| Bottom-plate sampling on locally delayed phases | the input switches leave no signal-dependent charge on Cs |
| OTA1's fixed tail and CMFB steering device are copies of the load finger (7.25/16) | the switched-capacitor CMFB leaves the output common mode off by the steering device's gate drive beyond NBIAS; with copies of one device that drive, and the error, stay within about 10 mV at every corner |
| StrongARM with a buffered NAND latch that locks about 2 ns after the decision | full-swing D and DB without a state-dependent load on the latch, and no change of D once decided, until the next reset |

## Blocks

| Block | Contents | Current at tt | Key figures (bench, worst corner) |
|---|---|---|---|
| ota1 | two-stage Miller OTA, pfet pair 600/0.25 with cascodes, lvt inner choppers, tail-steering SC CMFB on load-copy devices, 2.5 pF Miller capacitors with 10 kOhm nulling resistors | 28 to 34 uA over temperature | gain 96.1 dB, unity gain of the loop 1.4 to 3.4 MHz, common-mode crossover 0.32 to 0.68 MHz, tail margin 32 mV to its 1 % knee at ss_cold, -40 C (extracted) |
| integrator1 | system input chopper, Cs 2 pF cross-coupled, Cref 1 pF, Cint1 4 pF between two break-before-make choppers, delayed top-plate phases, RC-delayed inversion | with ota1 | settling 1.33 us, inversion error up to 0.11 %, series switch 5.0 kOhm at ss_cold, -40 C (extracted) |
| ota2 | two-stage Miller OTA, pfet_01v8_lvt pair, SC CMFB on the pfet loads | 12.3 uA | gain 52.4 dB, unity gain 2.1 to 3.1 MHz |
| integrator2 | Cs2 0.25 pF, Cint2 1 pF between break-before-make choppers with a hold until 10 ns into PH1 | with ota2 | a2 = 0.248 to 0.250, inversion error up to 0.10 %, linear to 1.45 V differential |
| summer | 100, 200 and 400 fF branches a side, reset to VCMO in PH2, plates held 18 to 60 ns past PH1 | 0.13 uA | weights within 0.004 %, kickback 0.7 mV (3.1 mV at ss_cold for a near-zero input, against a 1 mV aim) |
| comparator | StrongARM clocked by NAND(PH1, pending), lvt pair, buffered NAND latch with a lock | 0.08 uA | D final 4.45 to 7.86 ns after PH1 falls over the loop's range at every corner and both temperature ends (decision bench); offset sigma about 6 mV from six seeds of the first cut |

The block figures other than the rows come from the benches integrator2, summer, comparator and packet (`signoff sim signoff/myschop.toml BENCH`), run at the three corners while the blocks were designed.

## Typical conversion

![Sampled loop states and the running sinc2 estimate over the 192-cycle window at tt and 100 mV](modulator_tt.png)

The plot is drawn by doc/plot_modulator.py (`make plots`) from the typical modulator run of the signoff run named above.

## Layout

ota1 and integrator1 are drawn by layout/integrator1.py (`make layout`): ota1 as its own cell with its input pair interdigitated between dummies, the loads cross-coupled in two rows, the bias and steering copies in rows of the same fingers, and integrator1 around it with a common-centroid array of the MIM units of Cs, Cref and Cint1 inside a dummy ring, the transmission-gate rows, the delay elements and guard rings. ota1 covers 18,462 um² and integrator1, with ota1, 79,015 um² (LVS runs of the CI run). Both are clean in Magic and KLayout DRC and match their schematics in netgen LVS.

![integrator1 with ota1, as drawn](integrator1_layout.png)

## Not yet characterised

The SNDR, the in-band noise and the model's agreement with the transistors need the real-number model. The rest of the modulator is not drawn yet, and the sinc3 decimator and the input multiplexer are not built. The list of open items is signoff/pending.
