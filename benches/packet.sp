first integrator charge packet against the input, feedback idle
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
.include cells/tgate_tied.spice
.include cells/summer.spice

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

* input through 1 kOhm a line, common mode vicm
* u steps in the gaps before PH1: 0 for the idle cycles, then +200, -200, -200,
* +200, +100, -100, -100, +100 and 0 mV. The odd packets (+200, -200, +100, -100
* and 0 mV) each start from x1 near 0 and make the fit; the even ones bring x1
* back. Any part of a packet that follows x1 (coupling from the outputs onto Cs,
* finite gain) then stays out of the fit and is printed on its own.
* Eight more packets of +-200 mV then take x1 out to +-0.4 V and back, so that the
* model can tell a packet's dependence on u from its dependence on x1: +200, +200,
* -200, -200, -200, -200, +200, +200 mV.
* Nine more packets of +200 mV then climb from x1 near 0 until the first
* integrator leaves its linear range; the swing is x1 after the last packet that
* stays within 1 % of the first of them (at most 1.8 V, the climb's range).
* The input steps 70 ns into the gap before PH1, after x1 has been read at 50 ns:
* an input step couples into x1 for some tens of ns, and a reading inside that
* kick put up to 50 uV of the next step into each packet.
* On the extracted layout the first packets after the operating point carry a
* start transient of about 130 uV that halves each cycle (not seen on the
* schematic), so the fit waits five idle cycles.
.param idle=5 vicm=0.9
.csparam idle={idle}
.param t1={idle*tclk+70n} t2={t1+tclk} t3={t2+tclk} t4={t3+tclk} t5={t4+tclk}
.param t6={t5+tclk} t7={t6+tclk} t8={t7+tclk} t9={t8+tclk}
.param t10={t9+tclk} t12={t10+2*tclk} t16={t12+4*tclk}
.param climb=9
.csparam climb={climb}
VINP inp_source 0 PWL(0 {vicm} {t1} {vicm} {t1+10n} {vicm+0.1} {t2} {vicm+0.1} {t2+10n} {vicm-0.1} {t4} {vicm-0.1} {t4+10n} {vicm+0.1}
+ {t5} {vicm+0.1} {t5+10n} {vicm+0.05} {t6} {vicm+0.05} {t6+10n} {vicm-0.05} {t8} {vicm-0.05} {t8+10n} {vicm+0.05} {t9} {vicm+0.05} {t9+10n} {vicm}
+ {t10} {vicm} {t10+10n} {vicm+0.1} {t12} {vicm+0.1} {t12+10n} {vicm-0.1} {t16} {vicm-0.1} {t16+10n} {vicm+0.1})
VINN inn_source 0 PWL(0 {vicm} {t1} {vicm} {t1+10n} {vicm-0.1} {t2} {vicm-0.1} {t2+10n} {vicm+0.1} {t4} {vicm+0.1} {t4+10n} {vicm-0.1}
+ {t5} {vicm-0.1} {t5+10n} {vicm-0.05} {t6} {vicm-0.05} {t6+10n} {vicm+0.05} {t8} {vicm+0.05} {t8+10n} {vicm-0.05} {t9} {vicm-0.05} {t9+10n} {vicm}
+ {t10} {vicm} {t10+10n} {vicm-0.1} {t12} {vicm-0.1} {t12+10n} {vicm+0.1} {t16} {vicm+0.1} {t16+10n} {vicm-0.1})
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

* the summer, with x2 at rest
* Its own cell, so that the u branch's switches load the input lines as in the loop.
* The comparator behind it is left out for run time: its input pair is about 20 fF a
* side on the summer's outputs, and its kicks settle within nanoseconds of PH1 falling.
XSUM ucp ucn outp outn vcmo vcmo sump sumn vcmi vcmo ph1 ph2 vdd 0 summer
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

* wire loads between blocks: 10 fF on each output, 5 fF on UCP and UCN, and 3 fF with
* the comparator's 20 fF on each summer output
* Nets inside integrator1 carry no estimate, because its layout brings their own.
CWOUTP outp 0 10f
CWOUTN outn 0 10f
CWUCP ucp 0 5f
CWUCN ucn 0 5f
CWSP sump 0 23f
CWSN sumn 0 23f

* x1 = 0 at the start
* The CMFB node floats while both phases are low; 1 GOhm to NBIAS gives it a DC
* level near its working one and does nothing within the run.
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(outp)=0.9 v(outn)=0.9
RCMFB xdut.ota_cmfb nbias 1g

.control
set num_threads=1
* KLU: 0.78 times the default solver's time, the figures the same to five digits (tt, 105 C)
option klu reltol=1e-4

save v(outp) v(outn)
let tclk = 3.906u
let t_stop = (idle + 17 + climb)*tclk + 200n
tran 50n $&t_stop 0 200n
let x1 = v(outp) - v(outn)

* packets, each x1 in the gap before PH1 less the one a cycle earlier
let t_0 = idle*tclk + 50n
meas tran x1_0 find x1 at=t_0
let x1_last = x1_0
let packets = vector(17)
let k = 1
while k le 17
  let t_k = t_0 + k*tclk
  meas tran x1_k find x1 at=t_k
  let packets[k - 1] = x1_k - x1_last
  let x1_last = x1_k
  let k = k + 1
end
let f1 = packets[0]
let f2 = packets[2]
let f3 = packets[4]
let f4 = packets[6]
let f5 = packets[8]
let r1 = packets[1]
let r2 = packets[3]
let r3 = packets[5]
let r4 = packets[7]

* straight-line fit over u = 0.2, -0.2, 0.1, -0.1 and 0 V, whose mean is 0
let p_mean = (f1 + f2 + f3 + f4 + f5)/5
let slope = (0.2*f1 - 0.2*f2 + 0.1*f3 - 0.1*f4)/0.1
let d1 = abs(f1 - p_mean - 0.2*slope)
let d2 = abs(f2 - p_mean + 0.2*slope)
let d3 = abs(f3 - p_mean - 0.1*slope)
let d4 = abs(f4 - p_mean + 0.1*slope)
let d5 = abs(f5 - p_mean)
let deviation = max(max(max(d1, d2), max(d3, d4)), d5)
let inl = deviation/0.2*100
let gain_error = (slope - 1)*100

* the part of a packet that follows x1: the same u from x1 = +0.2 and -0.2 V
* against x1 near 0, in parts per million of x1 a cycle
let state_ppm = ((r1 - f2) - (r2 - f1))/0.4*1e6
echo "note: fitted packets $&f1 $&f2 $&f3 $&f4 $&f5 V for u = 0.2 -0.2 0.1 -0.1 0 V"
echo "note: returning packets $&r1 $&r2 $&r3 $&r4 V"

* every packet's error against its input, in uV, for the model
let u_steps = packets*0
let u_steps[0] = 0.2
let u_steps[1] = -0.2
let u_steps[2] = -0.2
let u_steps[3] = 0.2
let u_steps[4] = 0.1
let u_steps[5] = -0.1
let u_steps[6] = -0.1
let u_steps[7] = 0.1
let u_steps[9] = 0.2
let u_steps[10] = 0.2
let u_steps[11] = -0.2
let u_steps[12] = -0.2
let u_steps[13] = -0.2
let u_steps[14] = -0.2
let u_steps[15] = 0.2
let u_steps[16] = 0.2
let errors_uv = (packets - u_steps)*1e6
echo "note: packet errors $&errors_uv uV"
echo "packet_inl_pct_fs = $&inl"
echo "packet_gain_err_pct = $&gain_error"
echo "packet_state_ppm = $&state_ppm"

* linear swing: the climbing packets against the first of them
let x1_climb = x1_last
let first = 0
let swing = 0
let k = 1
while k le climb
  let t_k = t_0 + (17 + k)*tclk
  meas tran x1_k find x1 at=t_k
  let packet = x1_k - x1_last
  if k eq 1
    let first = packet
  end
  if abs(packet - first) le 0.01*abs(first) and swing eq k - 1
    let swing = k
    let x1_swing = x1_k - x1_climb
  end
  let x1_last = x1_k
  let k = k + 1
end
if swing lt 2
  echo "note: x1 left its linear range within the first two climbing packets"
else
  echo "note: $&swing climbing packets of 0.2 V within 1 % of the first, which moved x1 by $&first V"
  echo "x1_swing_v = $&x1_swing"
end
.endc
.end
