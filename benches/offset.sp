first integrator residual offset over one system-chop period
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/integrator1.spice
.include cells/ota1.spice
.include cells/nonoverlap.spice
.include cells/bias.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_well.spice

* supplies and references, feedback idle
* With REFP and REFN both at VCMO, Cref moves no charge whichever way D points.
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
RREFP vcmo_source refp 1k
RREFN vcmo_source refn 1k
VD d 0 0
VDB db 0 {vdd}
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* input shorted
VIN in_source 0 0.9
RINP in_source inp 1k
RINN in_source inn 1k

* clocks
XPH ph1 ph2 vdd 0 phases

* chop states through kit buffers
* CHOP_SYS toggles every 96 cycles and CHOP_OTA every 24, each 3 ns after PH1
* rises. The first system edge is at cycle 6 and the inner edges sit 12 cycles
* after the system edges.
.param tedge=3n
VSYSSRC chop_sys_source 0 PULSE(0 {vdd} {tgap+6*tclk+tedge} 1n 1n {96*tclk-1n} {192*tclk})
XBSYS chop_sys_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2
VOTASRC chop_ota_source 0 PULSE(0 {vdd} {tgap+18*tclk+tedge} 1n 1n {24*tclk-1n} {48*tclk})
XBOTA chop_ota_source 0 0 vdd vdd chop_ota sky130_fd_sc_hd__buf_2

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
option klu method=gear reltol=1e-3 trtol=20 chgtol=1e-13

* The window runs from the gap before PH1 of cycle 4 to the same point 192
* cycles later. With trapezoidal steps the slower common mode of ota1 held this
* deck at reltol = 3e-4 (1e-3 read 9.5 uV with no mismatch at tt). Gear's
* second-order formula at reltol = 1e-3 and chgtol = 1e-13 takes 0.6 times
* the steps and iterations, and reads 0.8 to 1.9 uV with no mismatch at the
* three corners. Looser settings read low with no mismatch but missed the
* full-accuracy run with mismatch at ss_cold (reltol = 2e-3, by up to 8 uV), or
* missed the floor there (chgtol = 1e-12, 5.5 uV). The agreement over three
* samples at each corner is in the design notes.
save v(outp) v(outn)
tran 50n 765.8u 0 1u
let x1 = v(outp) - v(outn)
let tclk = 3.906u
let t_start = 4*tclk + 50n
let t_end = t_start + 192*tclk
let x1_start = 1e3
let x1_end = 1e3
meas tran x1_start find x1 at=t_start
meas tran x1_end find x1 at=t_end
if x1_start ge 1e3 or x1_end ge 1e3
  echo "note: x1 was not measured at both ends of the window, no figure printed"
else
  let offset = abs(x1_end - x1_start)/192*1e6
  echo "note: x1 $&x1_start V at the start, $&x1_end V at the end"
  echo "offset_uv = $&offset"
end
.endc
.end
