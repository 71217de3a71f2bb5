* chopped two-stage Miller OTA for the first integrator
* CMFB is the common-mode control node, brought out so that benches can reach it on the layout
.subckt ota1 INP INN OUTP OUTN VCMO NBIAS CHOP CHOPB PH1 PH1B PH2 PH2B CMFB VDD VSS

* bias
* One load finger (7.25/16, half a load current), so that the fixed tail and the
* output stage follow the loads over process and temperature.
XMNB pb NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.25 l=16 ad=2.1025 as=2.1025 pd=15.08 ps=15.08
* pfet unit 4/1 per half load current, the same finger as MT1 and MPR
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29

* tail
* fixed part, half a load current
XMT1 tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
* steered part, a load and a half at nominal, three MPC fingers
XMTC tail pc VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 nf=3 ad=3.48 as=2.61 pd=25.16 ps=18.87
* steering mirror's diode, one finger of MTC's three
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=0.87 pd=12.58 ps=6.29

* common-mode steering and its reference
* MNC needs half a load current to balance the tail, and MPR copies that current into
* MNR, a copy of MNC, so that cmref is the gate voltage at which MNC carries it. The
* switched-capacitor CMFB holds CMFB - cmref at the output's common-mode error, which
* therefore stays within about 10 mV whatever MNC's size. A 2/2 MNC puts 40 fF on CMFB
* where a load finger put 1 pF, and the 1:3 mirror keeps the common-mode crossover
* above 1.1 MHz. At 2/2 cmref sits 12 to 33 mV below NBIAS, so M7 keeps most of its
* current and the benches' start from NBIAS stays near the working point.
XMNC pc CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
* replica of MNC, diode-connected
XMNR cmref cmref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.29 pd=4.58 ps=2.29
* half a load current into the replica, the same 4/1 finger as MPB
XMPR cmref pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input chopper
* lvt, 2.5 kOhm at 0.6 V, ss and -40 C, into 0.45 pF of gate: a pole near
* 140 MHz and little channel charge
XCI1 INP gp CHOPB CHOP VDD VSS tgate_lvt wn=1 wp=2
XCI2 INN gn CHOPB CHOP VDD VSS tgate_lvt wn=1 wp=2
XCI3 INP gn CHOP CHOPB VDD VSS tgate_lvt wn=1 wp=2
XCI4 INN gp CHOP CHOPB VDD VSS tgate_lvt wn=1 wp=2

* input pair
* L = 0.25 keeps Vsg near 0.8 V at ss and -40 C, where a long pfet_01v8 needs 1.1 V.
* 150 um2 a device for flicker noise; weak inversion at 2.5 uA.
XMP1 dp gp tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=40 ad=87 as=87 pd=611.6 ps=611.6
XMP2 dn gn tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=40 ad=87 as=87 pd=611.6 ps=611.6

* cascodes
* Gates on VSS: the pair drains then sit one cascode Vsg below the tail, which
* tracks the pair's own Vsg over process and temperature. L = 1 leaves the pair
* 0.19 V and the cascode 0.28 V at ff and 105 C.
XMC1 ap VSS dp tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=29 pd=102.9 ps=205.8
XMC2 an VSS dn tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=29 pd=102.9 ps=205.8

* loads, copies of NBIAS
* Their flicker noise dominates the OTA's, so they are long and wide: 232 um2
* each. W = 14.5 at L = 16 carries 2.6 to 3.4 uA at NBIAS over the corners and
* temperatures, against 2 uA in the 2/2 unit (from the ota1 bench's supply current).
* Two fingers each, so that the layout can cross-couple them in two rows.
XMN3 ap NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14.5 l=16 nf=2 ad=4.205 as=2.1025 pd=30.16 ps=15.08
XMN4 an NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=14.5 l=16 nf=2 ad=4.205 as=2.1025 pd=30.16 ps=15.08

* output chopper
* lvt for the 0.5 to 0.7 V first-stage outputs; only the output-stage gates load it
XCO1 ap g1 CHOPB CHOP VDD VSS tgate_lvt wn=0.84 wp=1.68
XCO2 an g2 CHOPB CHOP VDD VSS tgate_lvt wn=0.84 wp=1.68
XCO3 ap g2 CHOP CHOPB VDD VSS tgate_lvt wn=0.84 wp=1.68
XCO4 an g1 CHOP CHOPB VDD VSS tgate_lvt wn=0.84 wp=1.68

* output stage, 4.5 load currents a side (11.7 to 15.3 uA)
* Moderate inversion: M5's Vgs sets the first stage's output level,
* and its gm the second pole.
XM5P OUTP g1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
XM5N OUTN g2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* About 1 uA at CMFB = NBIAS. Part of the output current follows the CMFB directly: if
* the output common mode runs high at power-up, the summing nodes follow it
* through Cint1 and can cut off the input pair, and then only these devices pull
* the outputs down.
XM7P OUTP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XM7N OUTN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
* Nine pfet units in 9 um fingers. After each Cint1 swap the outputs slew on this
* current while the summing nodes stay displaced, and at 105 C the inversion loses
* x1 in proportion to that time: 0.45, 0.23 and 0.09 % with five, seven and nine
* units (extracted, in place, ff, 105 C).
XM6P OUTP pb VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=7.83 as=5.22 pd=55.74 ps=37.16
XM6N OUTN pb VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.16 ps=37.16

* Miller compensation
* 2.5 pF: unity gain 2.7 MHz at ss and 105 C, 4.0 MHz at ff and -40 C
XCCP g1 zp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=5
XCCN g2 zn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=5
* 10 kOhm, above 1/gm of M5, so the zero sits in the left half-plane
XRZP zp OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=9.76
XRZN zn OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=9.76

* switched-capacitor CMFB
* Cf = 0.2 pF holds CMFB at cmref plus the output common-mode error, and Cr = 0.1 pF
* takes VCMO - cmref in PH2 and shares it in PH1. Minimum lvt gates suffice.
XCFP OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCFN OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRP rtp rbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN rtn rbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSR1 OUTP rtp PH1 PH1B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR2 rbp CMFB PH1 PH1B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR3 VCMO rtp PH2 PH2B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR4 cmref rbp PH2 PH2B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR5 OUTN rtn PH1 PH1B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR6 rbn CMFB PH1 PH1B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR7 VCMO rtn PH2 PH2B VDD VSS tgate_lvt wn=0.42 wp=0.84
XSR8 cmref rbn PH2 PH2B VDD VSS tgate_lvt wn=0.42 wp=0.84
.ends ota1
