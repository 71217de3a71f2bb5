* transmission gate for the input lines, standard pfet in a switched n-well
.subckt tgate_well A B EN ENB VDD VSS wn=0.42 wp=0.84
* A line within 20 mV of VDD leaks through an off lvt pfet, so the pfet is standard.
* Its well sits on A while the gate is on, which takes away the body effect that would
* leave it off from 0.9 to 1.05 V at ss, 1.62 V, -40 C, and on VDD while it is off,
* so that no junction to B is forward biased.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A ENB B well sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* well switches
* They only move the well's own charge, so they are minimum size. The nfet ties the
* well to a low line and the pfet, in the well itself, to a high one. L = 0.35 um keeps
* the off pfets' leakage between VDD, the well and A below a picoampere.
XMWN well EN A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP well ENB A well sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWV well EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tgate_well
