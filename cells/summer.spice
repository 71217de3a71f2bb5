* passive switched-capacitor summer, SUMP - SUMN = k (u + 2 x1 + 4 x2)
.subckt summer UCP UCN X1P X1N X2P X2N SUMP SUMN VCMI VCMO PH1 PH2 VDD VSS
* VCMI is not used: the comparator input pair is nfet, so the outputs reset to VCMO.

* PH2 drivers
* minimum inverters, the shorting and reset switches they drive are minimum size
XPH2B PH2 ph2b VDD VSS inverter
XPH2BUF ph2b ph2buf VDD VSS inverter

* PH1 stretched
* The plates stay on their inputs for 18 to 60 ns after PH1 falls (ff at -40 C to ss at
* 105 C, 33 ns typical), so the comparator decides while the plates are still driven and its
* kickback divides across the whole 700 fF. With the plates floating it would land on a few
* femtofarads. The stretch must end before PH2 rises 100 ns after PH1 falls.
XPH1B PH1 ph1b VDD VSS inverter
* minimum pfet, it recharges the 100 fF within a few ns after PH1 rises
XMSLOWP slow ph1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long and narrow: about 3 uA into 100 fF sets the stretch
XMSLOWN slow ph1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSLOW slow VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSLOWB slow slowb VDD VSS inverter
* ph1e = PH1 or its delayed copy; ph1eb drives the larger pfet gates of the plate switches
XMEP1 ph1e ph1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEP2 ph1e slowb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN1 ph1e ph1b nandstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN2 nandstack slowb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH1EB ph1e ph1eb VDD VSS inverter wn=2 wp=4

* u branch, 100 fF a side
* The input switches, 8/32 um, stay under 8.3 kOhm over the lines' range at ss, 1.62 V,
* -40 C and keep the plates stiff against the comparator's sub-nanosecond kicks at the
* start of evaluation and in regeneration. The shorting switch carries no signal and is a
* minimum standard-threshold gate, because it sees both lines while it is off.
XSUP UCP plateup ph1e ph1eb VDD VSS tgate_tied wn=8 wp=32
XSUN UCN plateun ph1e ph1eb VDD VSS tgate_tied wn=8 wp=32
XSUS plateup plateun ph2buf ph2b VDD VSS tgate
XCUP plateup SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCUN plateun SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* x1 branch, 200 fF a side
* Weights come from counts of one 100 fF unit, so they hold at every capacitor corner.
XSX1P X1P platex1p ph1e ph1eb VDD VSS tgate_lvt wn=4 wp=8
XSX1N X1N platex1n ph1e ph1eb VDD VSS tgate_lvt wn=4 wp=8
XSX1S platex1p platex1n ph2buf ph2b VDD VSS tgate_lvt
XCX1P1 platex1p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX1P2 platex1p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX1N1 platex1n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX1N2 platex1n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* x2 branch, 400 fF a side
XSX2P X2P platex2p ph1e ph1eb VDD VSS tgate_lvt wn=4 wp=8
XSX2N X2N platex2n ph1e ph1eb VDD VSS tgate_lvt wn=4 wp=8
XSX2S platex2p platex2n ph2buf ph2b VDD VSS tgate_lvt
XCX2P1 platex2p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2P2 platex2p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2P3 platex2p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2P4 platex2p SUMP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2N1 platex2n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2N2 platex2n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2N3 platex2n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCX2N4 platex2n SUMN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* output reset
XRESETP SUMP VCMO ph2buf ph2b VDD VSS tgate_lvt
XRESETN SUMN VCMO ph2buf ph2b VDD VSS tgate_lvt
.ends summer
