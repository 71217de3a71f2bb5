* first integrator: system input chopper, cross-coupled Cs, Cref, ota1 and Cint1 with state inversion
.subckt integrator1 INP INN UCP UCN OUTP OUTN D DB REFP REFN VCMI VCMO NBIAS PH1 PH2 CHOP_OTA CHOP_SYS VDD VSS

* phase drivers
* twice the minimum: each drives six pfet gates of bottom-plate and CMFB switches
XPH1B PH1 ph1b VDD VSS inverter wn=1 wp=2
XPH2B PH2 ph2b VDD VSS inverter wn=1 wp=2

* delayed phases for the top plates
* Two minimum stages loaded with 0.4 pF each delay both edges by 4 to 13 ns,
* so the bottom plates always open first and the top-plate gates leave no
* signal-dependent charge on Cs.
XD1A PH1 ph1_d1 VDD VSS inverter
XCD1A ph1_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD1B ph1_d1 ph1_d2 VDD VSS inverter
XCD1B ph1_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD1C ph1_d2 ph1db VDD VSS inverter wn=1 wp=2
XD1D ph1db ph1d VDD VSS inverter wn=1 wp=2
XD2A PH2 ph2_d1 VDD VSS inverter
XCD2A ph2_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD2B ph2_d1 ph2_d2 VDD VSS inverter
XCD2B ph2_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD2C ph2_d2 ph2db VDD VSS inverter wn=1 wp=2
XD2D ph2db ph2d VDD VSS inverter wn=1 wp=2

* system input chopper drive
XCSA CHOP_SYS sys_b VDD VSS inverter wn=1 wp=2
XCSB sys_b sys VDD VSS inverter wn=1 wp=2

* inner chopper timing
* The inner chopper waits for the same RC delay as the state inversion. Its
* input switches swap the pair's gate capacitance between the summing nodes, so
* an edge inside the PH1 kick would move Cgate times the kick from one side to
* the other, 5 % of x1.
XDOA CHOP_OTA ota_rc_in VDD VSS inverter
XROA ota_rc_in ota_rc VSS sky130_fd_pr__res_high_po w=0.35 l=386
XCOA1 ota_rc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCOA2 ota_rc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDOB ota_rc ota_chop VDD VSS inverter
XDOC ota_chop ota_chop_b VDD VSS inverter

* state-inversion timing
* The inversion waits 230 to 360 ns after the CHOP_SYS edge (360 kOhm, 1 pF).
* At PH1 rising the next stage's Cs2 and the summer load the outputs and kick
* the summing nodes apart by up to 100 mV, and a swap of Cint1 inside that kick
* carries the charge of the summing-node capacitance across, 4.5 % of x1. The
* delay lets the kick settle first and still leaves most of PH1 for the swap.
XDSA CHOP_SYS sys_rc_in VDD VSS inverter
XRDS sys_rc_in sys_rc VSS sky130_fd_pr__res_high_po w=0.35 l=386
XCDS1 sys_rc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDS2 sys_rc VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XDSB sys_rc sys_late VDD VSS inverter
XBBM sys_late straight straight_b cross cross_b out_straight out_straight_b out_cross out_cross_b VDD VSS nonoverlap

* system input chopper
* The lines span 0.2 to 1.6 V. At 16/48 um each gate stays under 5 kOhm at ss, 1.62 V,
* -40 C, and with the top-plate gate under 13 kOhm, which keeps Cs's time constant behind
* the multiplexer and 1 kOhm of source near 20 ns.
XSYS1 INP UCP sys_b sys VDD VSS tgate_well wn=16 wp=48
XSYS2 INN UCN sys_b sys VDD VSS tgate_well wn=16 wp=48
XSYS3 INP UCN sys sys_b VDD VSS tgate_well wn=16 wp=48
XSYS4 INN UCP sys sys_b VDD VSS tgate_well wn=16 wp=48

* Cs, 2 pF a side, cross-coupled
* top-plate gates 7.1 kOhm at worst (0.92 V, ss, 1.62 V, -40 C), bottom-plate gates 1 kOhm at VCMI
XSTA1 UCP cs_top_a ph1d ph1db VDD VSS tgate_well wn=12 wp=32
XSTA2 UCN cs_top_a ph2d ph2db VDD VSS tgate_well wn=12 wp=32
XSTB1 UCN cs_top_b ph1d ph1db VDD VSS tgate_well wn=12 wp=32
XSTB2 UCP cs_top_b ph2d ph2db VDD VSS tgate_well wn=12 wp=32
XSBA1 cs_bot_a VCMI PH1 ph1b VDD VSS tgate_lvt wn=2 wp=4
XSBA2 cs_bot_a sumn PH2 ph2b VDD VSS tgate_lvt wn=2 wp=4
XSBB1 cs_bot_b VCMI PH1 ph1b VDD VSS tgate_lvt wn=2 wp=4
XSBB2 cs_bot_b sump PH2 ph2b VDD VSS tgate_lvt wn=2 wp=4
XCSA1 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA2 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA3 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA4 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB1 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB2 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB3 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB4 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Cref, 1 pF a side
* In PH2 the a side goes to REFP and the b side to REFN when D is high, so v = +1 takes 0.3 V off x1.
* Minimum-size lvt gates for 1 pF. lvt on the reference side too: the benches
* idle the feedback with REFP = REFN = VCMO, where standard gates are nearly off
* at ss, 1.62 V and -40 C.
XRTA1 ref_top_a VCMO ph1d ph1db VDD VSS tgate_lvt wn=1 wp=2
XRTA2 ref_top_a ref_sel_a ph2d ph2db VDD VSS tgate_lvt wn=1 wp=2
XRSA1 ref_sel_a REFP D DB VDD VSS tgate_lvt wn=1 wp=2
XRSA2 ref_sel_a REFN DB D VDD VSS tgate_lvt wn=1 wp=2
XRTB1 ref_top_b VCMO ph1d ph1db VDD VSS tgate_lvt wn=1 wp=2
XRTB2 ref_top_b ref_sel_b ph2d ph2db VDD VSS tgate_lvt wn=1 wp=2
XRSB1 ref_sel_b REFN D DB VDD VSS tgate_lvt wn=1 wp=2
XRSB2 ref_sel_b REFP DB D VDD VSS tgate_lvt wn=1 wp=2
XRBA1 ref_bot_a VCMI PH1 ph1b VDD VSS tgate_lvt wn=1 wp=2
XRBA2 ref_bot_a sumn PH2 ph2b VDD VSS tgate_lvt wn=1 wp=2
XRBB1 ref_bot_b VCMI PH1 ph1b VDD VSS tgate_lvt wn=1 wp=2
XRBB2 ref_bot_b sump PH2 ph2b VDD VSS tgate_lvt wn=1 wp=2
XCRA1 ref_top_a ref_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA2 ref_top_a ref_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB1 ref_top_b ref_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB2 ref_top_b ref_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* amplifier
XOTA sump sumn OUTP OUTN VCMO NBIAS ota_chop ota_chop_b PH1 ph1b PH2 ph2b ota_cmfb VDD VSS ota1

* Cint1, 4 pF a side, between two choppers
* CHOP_SYS high cross-connects both plates, so x1 inverts. The summing side opens
* first and closes last, so the output-side gates switch while the summing-side
* plates float and their channel charge cannot change the charge on Cint1.
* Summing side: small, for little channel charge on the floating plates; 1 to 2 kOhm
* near VCMI.
XISA1 int_sum_a sumn straight straight_b VDD VSS tgate_lvt wn=2 wp=4
XISA2 int_sum_a sump cross cross_b VDD VSS tgate_lvt wn=2 wp=4
XISB1 int_sum_b sump straight straight_b VDD VSS tgate_lvt wn=2 wp=4
XISB2 int_sum_b sumn cross cross_b VDD VSS tgate_lvt wn=2 wp=4
* output side: 5 kOhm at worst (0.85 V, ss, 1.62 V, -40 C)
XIOA1 int_out_a OUTP out_straight out_straight_b VDD VSS tgate_lvt wn=3 wp=6
XIOA2 int_out_a OUTN out_cross out_cross_b VDD VSS tgate_lvt wn=3 wp=6
XIOB1 int_out_b OUTN out_straight out_straight_b VDD VSS tgate_lvt wn=3 wp=6
XIOB2 int_out_b OUTP out_cross out_cross_b VDD VSS tgate_lvt wn=3 wp=6
XCIA1 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA2 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA3 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA4 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA5 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA6 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA7 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA8 int_sum_a int_out_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB1 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB2 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB3 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB4 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB5 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB6 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB7 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB8 int_sum_b int_out_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends integrator1
