first integrator settling after a full-scale step, and the state inversion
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

* supplies and references
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
VREFP refp_source 0 1.5
RREFP refp_source refp 1k
VREFN refn_source 0 0.3
RREFN refn_source refn 1k
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* input through 1 kOhm a line
* The first cycle takes u = -300 mV with v = -1, so x1 stays at 0 while the
* common-mode loop settles from its initial state. The second takes u = +200 mV.
VINP inp_source 0 PWL(0 0.75 3.95u 0.75 3.96u 1.0)
VINN inn_source 0 PWL(0 1.05 3.95u 1.05 3.96u 0.8)
RINP inp_source inp 1k
RINN inn_source inn 1k

* clocks
XPH ph1 ph2 vdd 0 phases

* logic levels through kit buffers
* D stays low (v = -1), so the second PH2 moves x1 from 0 by 0.2 + 0.3 = 0.5 V.
* CHOP_SYS rises 3 ns after the third PH1 rising edge, as the logic drives it.
VDSRC d_source 0 0
XBD d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
XBDB db_source 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
VDBSRC db_source 0 {vdd}
VOTASRC chop_ota_source 0 0
XBOTA chop_ota_source 0 0 vdd vdd chop_ota sky130_fd_sc_hd__buf_2
VSYSSRC chop_sys_source 0 PWL(0 0 7.915u 0 7.916u {vdd})
XBSYS chop_sys_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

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

* replicas of the Cint1 switches, with integrator1's gates and sizes, swept during the run
VRON_EN ron_en 0 {vdd}
VRON_ENB ron_enb 0 0
VRON_OUT ron_out 0 PWL(0 0.3 9.8u 1.3)
VRON_OUTB ron_out_b ron_out -1m
XRONOUT ron_out ron_out_b ron_en ron_enb vdd 0 tgate_lvt wn=3 wp=6
VRON_SUM ron_sum 0 PWL(0 0.5 9.8u 0.7)
VRON_SUMB ron_sum_b ron_sum -1m
XRONSUM ron_sum ron_sum_b ron_en ron_enb vdd 0 tgate_lvt wn=2 wp=4

* x1 = 0 at the start
* The CMFB node floats while both phases are low; 1 GOhm to NBIAS gives it a DC
* level near its working one and does nothing within the run.
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(outp)=0.9 v(outn)=0.9
RCMFB xdut.ota_cmfb nbias 1g

.control
set num_threads=1
option reltol=1e-4
save v(outp) v(outn) v(ph1) v(ph2) i(VRON_OUTB) i(VRON_SUMB)
tran 1n 9.8u 0 2n
let x1 = v(outp) - v(outn)

* step in the second PH2
meas tran t_ph2_rise when v(ph2)=0.9 rise=2
meas tran t_ph2_fall when v(ph2)=0.9 fall=2
let t_end = t_ph2_fall - 2n
meas tran x1_final find x1 at=t_end
* 0.5 mV is 0.1 % of the 0.5 V final value
let x1_error = abs(x1 - x1_final)
meas tran t_settled when x1_error=0.5m fall=last from=t_ph2_rise to=t_end
let settle = (t_settled - t_ph2_rise)*1e6

* slope half-way through the step, which the model takes as the slew rate
* The peak slope is the switches' charge kick at the phase edge, not the OTA.
meas tran x1_begin find x1 at=t_ph2_rise
let x1_half = 0.5*(x1_begin + x1_final)
meas tran t_half when x1=$&x1_half cross=1 from=t_ph2_rise to=t_end
let x1_slope = abs(deriv(x1))
meas tran slope_half find x1_slope at=t_half
let slew = slope_half*1e-6

* inversion in the third PH1
meas tran t_ph1_rise when v(ph1)=0.9 rise=3
let t_before = t_ph1_rise - 30n
let t_after = t_ph1_rise + 1.7u
meas tran x1_before find x1 at=t_before
meas tran x1_after find x1 at=t_after
let inversion_error = (1 + x1_after/x1_before)*100

* on-resistance, output side over the output range, summing side near VCMI
let ron_out = 1e-3/abs(i(VRON_OUTB))/1e3
let ron_sum = 1e-3/abs(i(VRON_SUMB))/1e3
let ron_out_max = vecmax(ron_out)
let ron_sum_max = vecmax(ron_sum)
let ron_max = ron_out_max
if ron_sum_max > ron_out_max
  let ron_max = ron_sum_max
end
echo "note: worst on-resistance $&ron_out_max kOhm on the output side, $&ron_sum_max kOhm on the summing side"

echo "note: x1 after the step $&x1_final V, before inversion $&x1_before V, after $&x1_after V"
echo "settle_us = $&settle"
echo "inversion_error_pct = $&inversion_error"
echo "ron_kohm = $&ron_max"
echo "slew_v_per_us = $&slew"
.endc
.end
