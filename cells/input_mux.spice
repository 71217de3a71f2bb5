* input multiplexer, four differential channels onto INP and INN
.subckt input_mux INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP INN SEL0 SEL1 SEL2 SEL3 VDD VSS

* select inverters, minimum: each drives one NOR input
XSI0 SEL0 sel_b0 VDD VSS inverter
XSI1 SEL1 sel_b1 VDD VSS inverter
XSI2 SEL2 sel_b2 VDD VSS inverter
XSI3 SEL3 sel_b3 VDD VSS inverter

* interlock
* A channel may close only once SEL is high and the nfet gates of the three
* others are low, so two sources are never joined whatever the skew between
* the SEL lines.
* nfets minimum: they open the channel within a gate delay.
* pfets 0.42/1 in a stack of four with 55 fF on the output: the slow pull-up
* holds the closing edge 13 to 43 ns behind the other channels' opening.
XN0S on0 sel_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0A on0 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0B on0 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0C on0 en3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0C s0c en3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0B s0b en2 s0c VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0A s0a en1 s0b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0S on0 sel_b0 s0a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0 on0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XN1S on1 sel_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1A on1 en0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B on1 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1C on1 en3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1C s1c en3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B s1b en2 s1c VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A s1a en0 s1b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1S on1 sel_b1 s1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 on1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XN2S on2 sel_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2A on2 en0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2B on2 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2C on2 en3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2C s2c en3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2B s2b en1 s2c VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2A s2a en0 s2b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2S on2 sel_b2 s2a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 on2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XN3S on3 sel_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3A on3 en0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3B on3 en1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3C on3 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3C s3c en2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3B s3b en1 s3c VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3A s3a en0 s3b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3S on3 sel_b3 s3a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 on3 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate drivers
* Closing order: the shunt opens, then the series gates close. Opening runs
* the other way. SHN = NOR(ON, EN delayed) and ENB = NAND(ON, SHP delayed),
* and each delay (a minimum inverter into 0.2 pF) keeps one pair fully off
* before the other starts to move.
* ON is squared by two minimum inverters, because its slow rise would reach
* the NOR and the NAND at different times.
* NOR2 nfets 0.42/0.15 and series pfets 0.84/0.15 (twice, for the stack):
* SHN drives only the shunt inverter, and its timing comes from the delays,
* so minimum devices serve.
* NAND2 2/0.15: ENB drives four 16/0.35 pfet gates, about 0.3 pF.
* EN inverter 2/4: four 8/0.15 nfet gates and three NOR inputs.
XQA0 on0 onb0 VDD VSS inverter
XQB0 onb0 ons0 VDD VSS inverter
XSN0A shn0 ons0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0B shn0 end0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP0A sh0s ons0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP0B shn0 end0 sh0s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHI0 shn0 shp0 VDD VSS inverter
XSDA0 shp0 shx0 VDD VSS inverter
XSDC0 shx0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSDB0 shx0 shd0 VDD VSS inverter
XBN0A enb0 ons0 b0s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN0B b0s shd0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP0A enb0 ons0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP0B enb0 shd0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE0 enb0 en0 VDD VSS inverter wn=2 wp=4
XEDA0 en0 enx0 VDD VSS inverter
XEDC0 enx0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XEDB0 enx0 end0 VDD VSS inverter

XQA1 on1 onb1 VDD VSS inverter
XQB1 onb1 ons1 VDD VSS inverter
XSN1A shn1 ons1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1B shn1 end1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1A sh1s ons1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP1B shn1 end1 sh1s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHI1 shn1 shp1 VDD VSS inverter
XSDA1 shp1 shx1 VDD VSS inverter
XSDC1 shx1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSDB1 shx1 shd1 VDD VSS inverter
XBN1A enb1 ons1 b1s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1B b1s shd1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1A enb1 ons1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1B enb1 shd1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1 enb1 en1 VDD VSS inverter wn=2 wp=4
XEDA1 en1 enx1 VDD VSS inverter
XEDC1 enx1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XEDB1 enx1 end1 VDD VSS inverter

XQA2 on2 onb2 VDD VSS inverter
XQB2 onb2 ons2 VDD VSS inverter
XSN2A shn2 ons2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2B shn2 end2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2A sh2s ons2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2B shn2 end2 sh2s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHI2 shn2 shp2 VDD VSS inverter
XSDA2 shp2 shx2 VDD VSS inverter
XSDC2 shx2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSDB2 shx2 shd2 VDD VSS inverter
XBN2A enb2 ons2 b2s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2B b2s shd2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2A enb2 ons2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2B enb2 shd2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2 enb2 en2 VDD VSS inverter wn=2 wp=4
XEDA2 en2 enx2 VDD VSS inverter
XEDC2 enx2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XEDB2 enx2 end2 VDD VSS inverter

XQA3 on3 onb3 VDD VSS inverter
XQB3 onb3 ons3 VDD VSS inverter
XSN3A shn3 ons3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3B shn3 end3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3A sh3s ons3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP3B shn3 end3 sh3s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHI3 shn3 shp3 VDD VSS inverter
XSDA3 shp3 shx3 VDD VSS inverter
XSDC3 shx3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSDB3 shx3 shd3 VDD VSS inverter
XBN3A enb3 ons3 b3s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3B b3s shd3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3A enb3 ons3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3B enb3 shd3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE3 enb3 en3 VDD VSS inverter wn=2 wp=4
XEDA3 en3 enx3 VDD VSS inverter
XEDC3 enx3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XEDB3 enx3 end3 VDD VSS inverter

* channel switches, a T on each line with a shunt across the pair
* lvt, as in the system chopper behind them, because the common mode spans
* 0.3 to 1.5 V. Two 8/16 gates in series give 3.1 kOhm at worst (ss, 1.62 V,
* -40 C), inside the 5 kOhm that the input's 40 ns time constant leaves the
* mux.
* An off channel's inner nodes are shorted together, so its P and N inputs
* leak into one node and the output-side gates of both lines see the same
* voltage. At 1.62 V a single lvt gate from an input at 1.5 V has its pfet
* only 0.12 V beyond off, and the off channels' leakage made 52 uV across
* 10 kOhm at ss and 105 C. Shunt 1/2: it carries only leakage.
XIP0 INP0 midp0 en0 enb0 VDD VSS tgate_lvt wn=8 wp=16
XOP0 midp0 INP en0 enb0 VDD VSS tgate_lvt wn=8 wp=16
XIN0 INN0 midn0 en0 enb0 VDD VSS tgate_lvt wn=8 wp=16
XON0 midn0 INN en0 enb0 VDD VSS tgate_lvt wn=8 wp=16
XSH0 midp0 midn0 shn0 shp0 VDD VSS tgate_lvt wn=1 wp=2
XIP1 INP1 midp1 en1 enb1 VDD VSS tgate_lvt wn=8 wp=16
XOP1 midp1 INP en1 enb1 VDD VSS tgate_lvt wn=8 wp=16
XIN1 INN1 midn1 en1 enb1 VDD VSS tgate_lvt wn=8 wp=16
XON1 midn1 INN en1 enb1 VDD VSS tgate_lvt wn=8 wp=16
XSH1 midp1 midn1 shn1 shp1 VDD VSS tgate_lvt wn=1 wp=2
XIP2 INP2 midp2 en2 enb2 VDD VSS tgate_lvt wn=8 wp=16
XOP2 midp2 INP en2 enb2 VDD VSS tgate_lvt wn=8 wp=16
XIN2 INN2 midn2 en2 enb2 VDD VSS tgate_lvt wn=8 wp=16
XON2 midn2 INN en2 enb2 VDD VSS tgate_lvt wn=8 wp=16
XSH2 midp2 midn2 shn2 shp2 VDD VSS tgate_lvt wn=1 wp=2
XIP3 INP3 midp3 en3 enb3 VDD VSS tgate_lvt wn=8 wp=16
XOP3 midp3 INP en3 enb3 VDD VSS tgate_lvt wn=8 wp=16
XIN3 INN3 midn3 en3 enb3 VDD VSS tgate_lvt wn=8 wp=16
XON3 midn3 INN en3 enb3 VDD VSS tgate_lvt wn=8 wp=16
XSH3 midp3 midn3 shn3 shp3 VDD VSS tgate_lvt wn=1 wp=2
.ends input_mux
