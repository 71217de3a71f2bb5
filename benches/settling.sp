first integrator settling after a full-scale step, and its state inversion in both directions, loaded as in the top cell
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
.include cells/ota2.spice
.include cells/integrator2.spice
.include cells/summer.spice
.include cells/comparator.spice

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

* The first QUIET cycles let the common-mode loops of both integrators settle; the step
* comes in cycle QUIET+1 and the inversions in cycles QUIET+2 to QUIET+6. Every event
* below is timed from tq, the end of the quiet cycles. Each output common-mode error
* shrinks by about 0.65 a cycle, so 16 cycles leave both within about 0.1 mV of where
* they settle; the deck prints both over the quiet cycles.
.param quiet=16 tq={quiet*tclk}

* input through 1 kOhm a line
* u is in x1 terms: a packet moves x1 by u + 0.3 V with D low in the straight state.
* The quiet cycles take u = -300 mV, so x1 stays near 0. Cycle QUIET+1 takes u = +200 mV
* (the step, x1 to +0.5 V), cycles QUIET+3 and QUIET+4 take -800 mV each (x1 from +0.5
* to -0.5 V), the others -300 mV. The input moves 56 ns before each PH1 rises, before
* the top plates sample it.
VINP inp_source 0 PWL(0 0.75 {tq+44n} 0.75 {tq+54n} 1.0 {tq+3.95u} 1.0 {tq+3.96u} 0.75
+ {tq+7.856u} 0.75 {tq+7.866u} 0.5 {tq+15.668u} 0.5 {tq+15.678u} 0.75)
VINN inn_source 0 PWL(0 1.05 {tq+44n} 1.05 {tq+54n} 0.8 {tq+3.95u} 0.8 {tq+3.96u} 1.05
+ {tq+7.856u} 1.05 {tq+7.866u} 1.3 {tq+15.668u} 1.3 {tq+15.678u} 1.05)
RINP inp_source inp 1k
RINN inn_source inn 1k

* clocks
XPH ph1 ph2 vdd 0 phases

* logic levels through kit buffers
* Four state inversions, each 4 ns after PH1 rises, as the logic moves CHOP_SYS:
* cycle QUIET+2 straight to cross from x1 = +0.5 V, QUIET+3 cross to straight from
* -0.5 V, QUIET+5 straight to cross from -0.5 V, QUIET+6 cross to straight from +0.5 V.
* D is low (v = -1) while straight and high while crossed, where the negated loop would
* decide the same, so the packets cancel and x1 holds between the inversions. D moves
* 1 us into PH1, before Cref meets the references in PH2.
VDSRC d_source 0 PWL(0 0 {tq+5.006u} 0 {tq+5.007u} {vdd} {tq+8.912u} {vdd} {tq+8.913u} 0
+ {tq+16.724u} 0 {tq+16.725u} {vdd} {tq+20.63u} {vdd} {tq+20.631u} 0)
XBD d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
VDBSRC db_source 0 PWL(0 {vdd} {tq+5.006u} {vdd} {tq+5.007u} 0 {tq+8.912u} 0 {tq+8.913u} {vdd}
+ {tq+16.724u} {vdd} {tq+16.725u} 0 {tq+20.63u} 0 {tq+20.631u} {vdd})
XBDB db_source 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
VOTASRC chop_ota_source 0 0
XBOTA chop_ota_source 0 0 vdd vdd chop_ota sky130_fd_sc_hd__buf_2
VSYSSRC chop_sys_source 0 PWL(0 0 {tq+4.01u} 0 {tq+4.011u} {vdd} {tq+7.916u} {vdd} {tq+7.917u} 0
+ {tq+15.728u} 0 {tq+15.729u} {vdd} {tq+19.634u} {vdd} {tq+19.635u} 0)
XBSYS chop_sys_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

* device under test
XDUT inp inn ucp ucn outp outn d db refp refn vcmi vcmo nbias ph1 ph2 chop_ota chop_sys vdd 0 integrator1

* its loads as in the modulator top cell: the second integrator, the summer and the
* comparator, whose decision drives only its own output buffer here
XINT2 outp outn x2p x2n vcmi vcmo nbias ph1 ph2 chop_sys vdd 0 integrator2
XSUM ucp ucn outp outn x2p x2n cmp_inp cmp_inn vcmi vcmo ph1 ph2 vdd 0 summer
XCMP cmp_inp cmp_inn cmp_d cmp_db ph1 vdd 0 comparator
XBQ cmp_d 0 0 vdd vdd cmp_q sky130_fd_sc_hd__buf_2

* wire loads between blocks: 10 fF on each output and on x2, 5 fF on UCP and UCN
* Nets inside the drawn blocks carry no estimate, because their layouts bring their own.
CWOUTP outp 0 10f
CWOUTN outn 0 10f
CWX2P x2p 0 10f
CWX2N x2n 0 10f
CWUCP ucp 0 5f
CWUCN ucn 0 5f

* replicas of the Cint1 switches, with integrator1's gates and sizes, swept during the run
VRON_EN ron_en 0 {vdd}
VRON_ENB ron_enb 0 0
VRON_OUT ron_out 0 PWL(0 0.3 {tq+21.456u} 1.3)
VRON_OUTB ron_out_b ron_out -1m
XRONOUT ron_out ron_out_b ron_en ron_enb vdd 0 tgate_lvt wn=3 wp=6
VRON_SUM ron_sum 0 PWL(0 0.5 {tq+21.456u} 0.7)
VRON_SUMB ron_sum_b ron_sum -1m
XRONSUM ron_sum ron_sum_b ron_en ron_enb vdd 0 tgate_lvt wn=2 wp=4

* x1 = 0 and x2 = 0 at the start
* ota1's CMFB node floats while both phases are low; 1 GOhm to NBIAS gives it a DC
* level near its working one and does nothing within the run. ota2's CMFB node starts
* at its working point, PBIAS from an operating point, as in the integrator2 deck.
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(outp)=0.9 v(outn)=0.9 v(x2p)=0.9 v(x2n)=0.9
.ic v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(xint2.xota.cmfb)={cmfb2_start}
.ic v(xint2.int_a_sum)=0.6 v(xint2.int_b_sum)=0.6 v(xint2.int_a_out)=0.9 v(xint2.int_b_out)=0.9
.param cmfb2_start=0.6
.csparam quiet={quiet}
.csparam tstop={tq+21.456u}
RCMFB xdut.ota_cmfb nbias 1g

.control
set num_threads=1
op
let pbias2 = v(xint2.xota.pbias)
alterparam cmfb2_start = $&pbias2
reset
* after reset, which drops options set here; KLU takes half the time of the default
* solver on this netlist
option klu reltol=1e-4
save v(outp) v(outn) v(x2p) v(x2n) v(ph1) v(ph2) i(VRON_OUTB) i(VRON_SUMB)
* Steps of at most 10 ns. With 2 ns the inversion figures were within 1 % of these and
* the settling time within 1 ns; with 25 ns they read 5 % higher. The solver's own
* share is in the design notes ("Where CI's time goes").
tran 1n $&tstop 0 10n
let x1 = v(outp) - v(outn)
let period = 3.906e-6
let failed = 0

* both common-mode loops before the step: the output common modes at the end of the
* PH1 phase of every quiet cycle
let cm1 = 0.5*(v(outp) + v(outn))
let cm2 = 0.5*(v(x2p) + v(x2n))
let cm1_at = vector(quiet)
let cm2_at = vector(quiet)
let k = 0
while k < quiet
  let ts = k*period + 1.9e-6
  let cm_at = 1e6
  meas tran cm_at find cm1 at=$&ts
  if cm_at > 1e5
    let failed = 1
  end
  let cm1_at[k] = cm_at
  let cm_at = 1e6
  meas tran cm_at find cm2 at=$&ts
  if cm_at > 1e5
    let failed = 1
  end
  let cm2_at[k] = cm_at
  let k = k + 1
end
let last = quiet - 1
let before_last = quiet - 3
let cm1_last = cm1_at[last]
let cm2_last = cm2_at[last]
let drift1 = (cm1_last - cm1_at[before_last])*1e3
let drift2 = (cm2_last - cm2_at[before_last])*1e3
echo "note: output common modes at the end of the quiet cycles $&cm1_last V (integrator1) and $&cm2_last V (integrator2), moved $&drift1 and $&drift2 mV over the two cycles before"
echo "note: integrator1 output common mode, quiet cycles: $&cm1_at"
echo "note: integrator2 output common mode, quiet cycles: $&cm2_at"

* step in the PH2 of cycle QUIET+1
let step_cycle = quiet + 1
meas tran t_ph2_rise when v(ph2)=0.9 rise=$&step_cycle
meas tran t_ph2_fall when v(ph2)=0.9 fall=$&step_cycle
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

* the four inversions, x1 30 ns before PH1 rises and 1.7 us after
let cycles = vector(4)
let cycles[0] = quiet + 2
let cycles[1] = quiet + 3
let cycles[2] = quiet + 5
let cycles[3] = quiet + 6
let before = vector(4)
let after = vector(4)
let k = 0
while k < 4
  let t_rise = (cycles[k] - 1)*period + 0.1e-6
  let ts = t_rise - 30e-9
  let x1_at = 1e6
  meas tran x1_at find x1 at=$&ts
  if x1_at > 1e5
    let failed = 1
  end
  let before[k] = x1_at
  let ts = t_rise + 1.7e-6
  let x1_at = 1e6
  meas tran x1_at find x1 at=$&ts
  if x1_at > 1e5
    let failed = 1
  end
  let after[k] = x1_at
  let k = k + 1
end
* Each direction is read from both signs of x1: after = -(1 - eps) before + offset,
* so eps is the part of the loss that scales with x1. The model takes the direction
* with the larger loss or gain.
let eps_sc = 100*(1 + (after[0] - after[2])/(before[0] - before[2]))
let eps_cs = 100*(1 + (after[1] - after[3])/(before[1] - before[3]))
let offset_sc = 1e3*(after[0] + after[2] + (1 - eps_sc/100)*(before[0] + before[2]))/2
let offset_cs = 1e3*(after[1] + after[3] + (1 - eps_cs/100)*(before[1] + before[3]))/2
let inversion_error = eps_sc
if abs(eps_cs) > abs(eps_sc)
  let inversion_error = eps_cs
end
let b0 = before[0]
let a0 = after[0]
let b1 = before[1]
let a1 = after[1]
let b2 = before[2]
let a2 = after[2]
let b3 = before[3]
let a3 = after[3]
echo "note: x1 before and after each inversion: straight to cross $&b0 to $&a0 V and $&b2 to $&a2 V, cross to straight $&b1 to $&a1 V and $&b3 to $&a3 V"
echo "note: loss proportional to x1 $&eps_sc % straight to cross, $&eps_cs % cross to straight; offsets $&offset_sc and $&offset_cs mV"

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

if failed > 0.5
  echo "note: a measurement found nothing, no figures printed"
else
  echo "note: x1 after the step $&x1_final V"
  echo "settle_us = $&settle"
  echo "inversion_error_pct = $&inversion_error"
  echo "ron_kohm = $&ron_max"
  echo "slew_v_per_us = $&slew"
end
.endc
.end
