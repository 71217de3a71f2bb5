* transmission gate for the summer's u plates, standard pfet with its n-well on A
.subckt tgate_tied A B EN ENB VDD VSS wn=0.42 wp=0.84
* Standard pfet, so that a line near VDD does not leak through it while it is off. The
* well on A removes the body effect while it is on. Off, the plate on B sits at most half
* the input difference, 0.1 V, above the well, which forward biases its junction too little
* to matter.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A ENB B A sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate_tied
