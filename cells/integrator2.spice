* integrator2: second integrator, x2 += 0.25 x1, with state inversion on CHOP_SYS
.subckt integrator2 X1P X1N OUTP OUTN VCMI VCMO NBIAS PH1 PH2 CHOP_SYS VDD VSS

* phase drivers
* The top-plate phases lag the bottom-plate ones by four inverters, two of them loaded with
* 50 fF, about 1 ns in all, so the VCMI and summing-node switches are open before the top
* plates move (bottom-plate sampling).
XINVPH1 PH1 ph1b VDD VSS inverter
XDLYPH1A ph1b ph1_d1 VDD VSS inverter
XCDLYPH1A ph1_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XDLYPH1B ph1_d1 ph1_d2 VDD VSS inverter
XDLYPH1C ph1_d2 ph1_d3 VDD VSS inverter
XCDLYPH1C ph1_d3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XDLYPH1D ph1_d3 ph1_late_b VDD VSS inverter
XDLYPH1E ph1_late_b ph1_late VDD VSS inverter
XINVPH2 PH2 ph2b VDD VSS inverter
XDLYPH2A ph2b ph2_d1 VDD VSS inverter
XCDLYPH2A ph2_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XDLYPH2B ph2_d1 ph2_d2 VDD VSS inverter
XDLYPH2C ph2_d2 ph2_d3 VDD VSS inverter
XCDLYPH2C ph2_d3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XDLYPH2D ph2_d3 ph2_late_b VDD VSS inverter
XDLYPH2E ph2_late_b ph2_late VDD VSS inverter

* amplifier
XOTA sumn sump OUTP OUTN VCMO NBIAS PH1 ph1b PH2 ph2b VDD VSS ota2

* sampling capacitors
* Cs2 is not cross-coupled: in PH2 each plate pair moves its own side by 0.25 (X1 - VCMO).
XCSP cs_top_p cs_bot_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN cs_top_n cs_bot_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* lvt 1/2 um: at most 13 kOhm, which settles 0.25 pF within a few ns
XSWX1P cs_top_p X1P ph1_late ph1_late_b VDD VSS tgate_lvt wn=1 wp=2
XSWX1N cs_top_n X1N ph1_late ph1_late_b VDD VSS tgate_lvt wn=1 wp=2
XSWVCMOP cs_top_p VCMO ph2_late ph2_late_b VDD VSS tgate_lvt wn=1 wp=2
XSWVCMON cs_top_n VCMO ph2_late ph2_late_b VDD VSS tgate_lvt wn=1 wp=2
XSWVCMIP cs_bot_p VCMI PH1 ph1b VDD VSS tgate_lvt wn=1 wp=2
XSWVCMIN cs_bot_n VCMI PH1 ph1b VDD VSS tgate_lvt wn=1 wp=2
XSWSUMP cs_bot_p sump PH2 ph2b VDD VSS tgate_lvt wn=1 wp=2
XSWSUMN cs_bot_n sumn PH2 ph2b VDD VSS tgate_lvt wn=1 wp=2

* integrating-capacitor hold
* Cint2 floats from the end of PH2 until about 10 ns into PH1. The summer's x2 branch lands on
* the outputs as PH1 rises and pulls the summing nodes off VCMI for a few hundred ns. A swap in
* that time leaves their parasitic charge error in x2 (2.5% of x2 in the testbench without
* the hold). CHOP_SYS must therefore move within about 8 ns of PH1 rising.
* The delay is a 2 uA mirror of NBIAS discharging 25 fF, so it follows the bias, not the corner.
XMSLOWP slow_b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSLOWN slow_b PH1 slow_source VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSLOWI slow_source NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSLOW slow_b VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XINVSLOW slow_b ph1_slow VDD VSS inverter
* The hold must not follow PH1 down: ph1_slow falls with PH1, and a plain NOR(PH2, ph1_slow)
* floated Cint2 again in the gap after PH1, where OTA2 then moved x2 by a few mV while the
* comparator decided. A latch set by PH2 and cleared by ph1_slow limits it to the gap after PH2.
* held = NOR(ph1_slow, held_b), held_b = NOR(PH2, held)
XMHELDP1 held_mid ph1_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHELDP2 held held_b held_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHELDN1 held ph1_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHELDN2 held held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHELDBP1 held_b_mid PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHELDBP2 held_b held held_b_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHELDBN1 held_b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHELDBN2 held_b held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold = NOR(PH2, held_b)
XMHOLDP1 hold_mid PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHOLDP2 hold held_b hold_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHOLDN1 hold PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHOLDN2 hold held_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* break-before-make copies of CHOP_SYS
* straight = NOR(CHOP_SYS, cross_out, hold) and cross = NOR(chop_b, straight_out, hold). Each
* waits for the other side's last driver, so the two switch sets are never on together.
XINVCHOP CHOP_SYS chop_b VDD VSS inverter
* three pfets in series, so 1.26 um each
XMNORSP1 nor_s_mid1 CHOP_SYS VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORSP2 nor_s_mid2 cross_out nor_s_mid1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORSP3 straight_raw hold nor_s_mid2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORSN1 straight_raw CHOP_SYS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNORSN2 straight_raw cross_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNORSN3 straight_raw hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNORXP1 nor_x_mid1 chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORXP2 nor_x_mid2 straight_out nor_x_mid1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORXP3 cross_raw hold nor_x_mid2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNORXN1 cross_raw chop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNORXN2 cross_raw straight_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNORXN3 cross_raw hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* chopper drivers
* The output-side switches follow the summing-node side by three inverters on both edges.
* With the summing-node side open first, injection from the output side, which depends on
* x2, stays on the floating plates and never reaches the summing nodes.
XINVSTRB straight_raw straight_b VDD VSS inverter wn=1 wp=2
XINVSTR straight_b straight VDD VSS inverter wn=1 wp=2
XDLYSTRA straight straight_d1 VDD VSS inverter
XDLYSTRB straight_d1 straight_d2 VDD VSS inverter
XINVSTROB straight_d2 straight_out_b VDD VSS inverter wn=1 wp=2
XINVSTRO straight_out_b straight_out VDD VSS inverter wn=1 wp=2
XINVCRB cross_raw cross_b VDD VSS inverter wn=1 wp=2
XINVCR cross_b cross VDD VSS inverter wn=1 wp=2
XDLYCRA cross cross_d1 VDD VSS inverter
XDLYCRB cross_d1 cross_d2 VDD VSS inverter
XINVCROB cross_d2 cross_out_b VDD VSS inverter wn=1 wp=2
XINVCRO cross_out_b cross_out VDD VSS inverter wn=1 wp=2

* integrating capacitors between the two choppers
* Straight: plate pair a sits between sump and OUTP, pair b between sumn and OUTN.
* Crossed, the pairs swap sides, so x2 changes sign.
XCINTA1 int_a_sum int_a_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCINTA2 int_a_sum int_a_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCINTB1 int_b_sum int_b_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCINTB2 int_b_sum int_b_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* lvt on the summing-node side too, so that it still conducts while the input common mode
* recovers after power-up
XCHSA int_a_sum sump straight straight_b VDD VSS tgate_lvt wn=2 wp=4
XCHSB int_b_sum sumn straight straight_b VDD VSS tgate_lvt wn=2 wp=4
XCHSAX int_a_sum sumn cross cross_b VDD VSS tgate_lvt wn=2 wp=4
XCHSBX int_b_sum sump cross cross_b VDD VSS tgate_lvt wn=2 wp=4
* output side swings 0.55 to 1.25 V, lvt and wide because it is in series with Cint2
XCHOA int_a_out OUTP straight_out straight_out_b VDD VSS tgate_lvt wn=2 wp=4
XCHOB int_b_out OUTN straight_out straight_out_b VDD VSS tgate_lvt wn=2 wp=4
XCHOAX int_a_out OUTN cross_out cross_out_b VDD VSS tgate_lvt wn=2 wp=4
XCHOBX int_b_out OUTP cross_out cross_out_b VDD VSS tgate_lvt wn=2 wp=4
.ends integrator2
