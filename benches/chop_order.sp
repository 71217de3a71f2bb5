first integrator state inversion with an inner-chop edge next to the system edge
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

* Two copies of the first integrator see the same clocks, input and CHOP_SYS.
* Copy a gets its CHOP_OTA edge 5 ns before the CHOP_SYS edge, copy b 150 ns
* after. Both edges pass the same RC delay inside the integrator, so in copy b
* the inner chopper swaps the pair while the inverted state is still settling.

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
* common-mode loop settles from its initial state. The second takes u = +200 mV
* and moves x1 to 0.5 V.
VINP inp_source 0 PWL(0 0.75 3.95u 0.75 3.96u 1.0)
VINN inn_source 0 PWL(0 1.05 3.95u 1.05 3.96u 0.8)
RINPA inp_source inp_a 1k
RINNA inn_source inn_a 1k
RINPB inp_source inp_b 1k
RINNB inn_source inn_b 1k

* clocks
XPH ph1 ph2 vdd 0 phases
XIPH1B ph1 ph1b vdd 0 inverter
XIPH2B ph2 ph2b vdd 0 inverter

* logic levels through kit buffers
* D stays low (v = -1). CHOP_SYS rises 3 ns after the third PH1 rising edge.
VDSRC d_source 0 0
XBD d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
VDBSRC db_source 0 {vdd}
XBDB db_source 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
VSYSSRC chop_sys_source 0 PWL(0 0 7.915u 0 7.916u {vdd})
XBSYS chop_sys_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2
VOTAASRC chop_ota_a_source 0 PWL(0 0 7.910u 0 7.911u {vdd})
XBOTAA chop_ota_a_source 0 0 vdd vdd chop_ota_a sky130_fd_sc_hd__buf_2
VOTABSRC chop_ota_b_source 0 PWL(0 0 8.065u 0 8.066u {vdd})
XBOTAB chop_ota_b_source 0 0 vdd vdd chop_ota_b sky130_fd_sc_hd__buf_2

* devices under test
XDUTA inp_a inn_a ucp_a ucn_a outp_a outn_a d db refp refn vcmi vcmo nbias ph1 ph2 chop_ota_a chop_sys vdd 0 integrator1
XDUTB inp_b inn_b ucp_b ucn_b outp_b outn_b d db refp refn vcmi vcmo nbias ph1 ph2 chop_ota_b chop_sys vdd 0 integrator1

* loads of copy a
* summer u and x1 branches, 100 and 200 fF, with the x2 branch and comparator behind them
XSUTPA ucp_a su_top_p_a ph1 ph1b vdd 0 tgate_lvt
XSUTNA ucn_a su_top_n_a ph1 ph1b vdd 0 tgate_lvt
XSUSHA su_top_p_a su_top_n_a ph2 ph2b vdd 0 tgate_lvt
XCSUPA su_top_p_a sum_side_p_a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSUNA su_top_n_a sum_side_n_a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSXTPA outp_a sx_top_p_a ph1 ph1b vdd 0 tgate_lvt
XSXTNA outn_a sx_top_n_a ph1 ph1b vdd 0 tgate_lvt
XSXSHA sx_top_p_a sx_top_n_a ph2 ph2b vdd 0 tgate_lvt
XCSXPA sx_top_p_a sum_side_p_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSXNA sx_top_n_a sum_side_n_a sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS2XPA sum_side_p_a vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XCS2XNA sum_side_n_a vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XSRSPA sum_side_p_a vcmi ph2 ph2b vdd 0 tgate_lvt
XSRSNA sum_side_n_a vcmi ph2 ph2b vdd 0 tgate_lvt

* Cs2 of the second integrator, its summing node held near VCMI
XS2TPA cs2_top_p_a outp_a ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2TNA cs2_top_n_a outn_a ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2VPA cs2_top_p_a vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2VNA cs2_top_n_a vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2BPA cs2_bot_p_a vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2BNA cs2_bot_n_a vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2SPA cs2_bot_p_a vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XS2SNA cs2_bot_n_a vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XCS2PA cs2_top_p_a cs2_bot_p_a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2NA cs2_top_n_a cs2_bot_n_a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire loads between blocks: 10 fF on each output, 5 fF on UCP and UCN
CWOUTPA outp_a 0 10f
CWOUTNA outn_a 0 10f
CWUCPA ucp_a 0 5f
CWUCNA ucn_a 0 5f

* loads of copy b
* summer u and x1 branches, 100 and 200 fF, with the x2 branch and comparator behind them
XSUTPB ucp_b su_top_p_b ph1 ph1b vdd 0 tgate_lvt
XSUTNB ucn_b su_top_n_b ph1 ph1b vdd 0 tgate_lvt
XSUSHB su_top_p_b su_top_n_b ph2 ph2b vdd 0 tgate_lvt
XCSUPB su_top_p_b sum_side_p_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSUNB su_top_n_b sum_side_n_b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSXTPB outp_b sx_top_p_b ph1 ph1b vdd 0 tgate_lvt
XSXTNB outn_b sx_top_n_b ph1 ph1b vdd 0 tgate_lvt
XSXSHB sx_top_p_b sx_top_n_b ph2 ph2b vdd 0 tgate_lvt
XCSXPB sx_top_p_b sum_side_p_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSXNB sx_top_n_b sum_side_n_b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS2XPB sum_side_p_b vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XCS2XNB sum_side_n_b vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
XSRSPB sum_side_p_b vcmi ph2 ph2b vdd 0 tgate_lvt
XSRSNB sum_side_n_b vcmi ph2 ph2b vdd 0 tgate_lvt

* Cs2 of the second integrator, its summing node held near VCMI
XS2TPB cs2_top_p_b outp_b ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2TNB cs2_top_n_b outn_b ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2VPB cs2_top_p_b vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2VNB cs2_top_n_b vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2BPB cs2_bot_p_b vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2BNB cs2_bot_n_b vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2SPB cs2_bot_p_b vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XS2SNB cs2_bot_n_b vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XCS2PB cs2_top_p_b cs2_bot_p_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2NB cs2_top_n_b cs2_bot_n_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* wire loads between blocks: 10 fF on each output, 5 fF on UCP and UCN
CWOUTPB outp_b 0 10f
CWOUTNB outn_b 0 10f
CWUCPB ucp_b 0 5f
CWUCNB ucn_b 0 5f

* x1 = 0 at the start
* The CMFB nodes float while both phases are low; 1 GOhm to NBIAS gives them a
* DC level near their working one and does nothing within the run.
.ic v(xduta.sump)=0.6 v(xduta.sumn)=0.6 v(outp_a)=0.9 v(outn_a)=0.9
.ic v(xdutb.sump)=0.6 v(xdutb.sumn)=0.6 v(outp_b)=0.9 v(outn_b)=0.9
RCMFBA xduta.ota_cmfb nbias 1g
RCMFBB xdutb.ota_cmfb nbias 1g

.control
set num_threads=1
option reltol=1e-4

save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(ph1)
tran 50n 9.8u 0 20n
let x1_a = v(outp_a) - v(outn_a)
let x1_b = v(outp_b) - v(outn_b)
meas tran t_ph1_rise when v(ph1)=0.9 rise=3
let t_before = t_ph1_rise - 30n
let t_after = t_ph1_rise + 1.7u
meas tran xa_before find x1_a at=t_before
meas tran xa_after find x1_a at=t_after
meas tran xb_before find x1_b at=t_before
meas tran xb_after find x1_b at=t_after
let error_a = (1 + xa_after/xa_before)*100
let error_b = (1 + xb_after/xb_before)*100
echo "note: x1 of copy a $&xa_before V before, $&xa_after V after; copy b $&xb_before V before, $&xb_after V after"
echo "inversion_error_a_pct = $&error_a"
echo "inversion_error_b_pct = $&error_b"
.endc
.end
