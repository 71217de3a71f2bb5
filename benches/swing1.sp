First integrator linear swing, feedback idle
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/integrator1.spice
.include cells/ota1.spice
.include cells/nonoverlap.spice
.include cells/bias.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice

* supplies and references, feedback idle
* With REFP and REFN both at VCMO, Cref moves no charge whichever way D points.
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
RREFP vcmo_source refp 1k
RREFN vcmo_source refn 1k
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* input through 1 kOhm a line, common mode 0.9 V
* After the idle cycles u steps to +200 mV, so that x1 climbs by 0.2 V a cycle
* until the first integrator leaves its linear range.
.param idle=12 steps=9
.csparam idle={idle}
.csparam steps={steps}
.param t1={idle*tclk+70n}
VINP inp_source 0 PWL(0 0.9 {t1} 0.9 {t1+10n} 1.0)
VINN inn_source 0 PWL(0 0.9 {t1} 0.9 {t1+10n} 0.8)
RINP inp_source inp 1k
RINN inn_source inn 1k

* clocks
XPH ph1 ph2 vdd 0 phases

* logic levels through kit buffers, all static
VLOW low 0 0
VHIGH high 0 {vdd}
XBD low 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
XBDB high 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
XBOTA low 0 0 vdd vdd chop_ota sky130_fd_sc_hd__buf_2
XBSYS low 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

* device under test
XDUT inp inn ucp ucn outp outn d db refp refn vcmi vcmo nbias ph1 ph2 chop_ota chop_sys vdd 0 integrator1

* summer u and x1 branches, 100 and 200 fF, with the x2 branch and comparator behind them
XSUTP ucp su_top_p ph1 ph1b vdd 0 tgate_lvt
XSUTN ucn su_top_n ph1 ph1b vdd 0 tgate_lvt
XSUSH su_top_p su_top_n ph2 ph2b vdd 0 tgate_lvt
XCSUP su_top_p sum_side_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSUN su_top_n sum_side_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSXTP outp sx_top_p ph1 ph1b vdd 0 tgate_lvt
XSXTN outn sx_top_n ph1 ph1b vdd 0 tgate_lvt
XSXSH sx_top_p sx_top_n ph2 ph2b vdd 0 tgate_lvt
XCSXP sx_top_p sum_side_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSXN sx_top_n sum_side_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS2XP sum_side_p vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XCS2XN sum_side_n vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XSRSP sum_side_p vcmi ph2 ph2b vdd 0 tgate_lvt
XSRSN sum_side_n vcmi ph2 ph2b vdd 0 tgate_lvt
XIPH1B ph1 ph1b vdd 0 inverter
XIPH2B ph2 ph2b vdd 0 inverter

* Cs2 of the second integrator, its summing node held near VCMI
XS2TP cs2_top_p outp ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2TN cs2_top_n outn ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2VP cs2_top_p vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2VN cs2_top_n vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2BP cs2_bot_p vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2BN cs2_bot_n vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2SP cs2_bot_p vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XS2SN cs2_bot_n vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XCS2P cs2_top_p cs2_bot_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2N cs2_top_n cs2_bot_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire loads between blocks: 10 fF on each output, 5 fF on UCP and UCN
* Nets inside integrator1 carry no estimate, because its layout brings their own.
CWOUTP outp 0 10f
CWOUTN outn 0 10f
CWUCP ucp 0 5f
CWUCN ucn 0 5f

* x1 = 0 at the start
* The CMFB node floats while both phases are low; 1 GOhm to NBIAS gives it a DC
* level near its working one and does nothing within the run.
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(outp)=0.9 v(outn)=0.9
RCMFB xdut.ota_cmfb nbias 1g

.control
set num_threads=1
option reltol=1e-4

save v(outp) v(outn)
let tclk = 3.906u
let t_stop = (idle + steps)*tclk + 200n
tran 50n $&t_stop 0 200n
let x1 = v(outp) - v(outn)

* each packet against the first; the swing is x1 after the last packet within 1 %
let t_0 = idle*tclk + 50n
meas tran x1_0 find x1 at=t_0
let x1_last = x1_0
let first = 0
let swing = 0
let k = 1
while k le steps
  let t_k = t_0 + k*tclk
  meas tran x1_k find x1 at=t_k
  let packet = x1_k - x1_last
  if k eq 1
    let first = packet
  end
  if abs(packet - first) le 0.01*abs(first) and swing eq k - 1
    let swing = k
    let x1_swing = x1_k - x1_0
  end
  let x1_last = x1_k
  let k = k + 1
end
if swing lt 2
  echo "note: x1 left its linear range within the first two packets"
else
  echo "note: $&swing packets of 0.2 V within 1 % of the first, which moved x1 by $&first V"
  echo "x1_swing_v = $&x1_swing"
end
.endc
.end
