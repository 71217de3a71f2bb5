start-up of both integrators' common-mode loops from a supply ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/nonoverlap.spice
.include cells/bias.spice
.include cells/ota1.spice
.include cells/integrator1.spice
.include cells/ota2.spice
.include cells/integrator2.spice
.include cells/summer.spice

* supply ramp, references and bias
VDD vdd 0 PWL(0 0 10u {vdd})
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

* clock runs from the ramping supply, both chop states held low
XPHASES ph1 ph2 vdd 0 phases
VCHOP chop_source 0 0
XBUFOTA chop_source 0 0 vdd vdd chop_ota sky130_fd_sc_hd__buf_2
XBUFSYS chop_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

* decision alternates every cycle, 5 ns after PH1 falls, as an idle loop's would
* It keeps x1 within 0.3 V while the input is zero.
VD d_source 0 PULSE(0 {vdd} 1.9585u 1n 1n 3.905u 7.812u)
VDB db_source 0 PULSE({vdd} 0 1.9585u 1n 1n 3.905u 7.812u)
XBUFD d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
XBUFDB db_source 0 0 vdd vdd db sky130_fd_sc_hd__buf_2

* inputs at 0.9 V through 1 kOhm a line
VIN in_source 0 0.9
RINP in_source inp 1k
RINN in_source inn 1k

* integrators
XINT1 inp inn ucp ucn x1p x1n d db refp refn vcmi vcmo nbias ph1 ph2 chop_ota chop_sys vdd 0 integrator1
XINT2 x1p x1n x2p x2n vcmi vcmo nbias ph1 ph2 chop_sys vdd 0 integrator2

* next stage: the summer, its comparator input estimated at 20 fF a side
XSUMMER ucp ucn x1p x1n x2p x2n sump sumn vcmi vcmo ph1 ph2 vdd 0 summer
CCOMPP sump 0 20f
CCOMPN sumn 0 20f

* wire loads: 10 fF on each x1 and x2 line, 5 fF on each u line
CWX1P x1p 0 10f
CWX1N x1n 0 10f
CWX2P x2p 0 10f
CWX2N x2n 0 10f
CWUCP ucp 0 5f
CWUCN ucn 0 5f

* integrator states, and the CMFB capacitors' feedback side at one rail
.param rail=0
.ic v(xint1.sump)=0.6 v(xint1.sumn)=0.6 v(x1p)=0.9 v(x1n)=0.9
.ic v(xint1.int_sum_a)=0.6 v(xint1.int_sum_b)=0.6 v(xint1.int_out_a)=0.9 v(xint1.int_out_b)=0.9
.ic v(xint1.ota_cmfb)={rail*vdd} v(xint1.xota.rbp)={rail*vdd} v(xint1.xota.rbn)={rail*vdd}
.ic v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(x2p)=0.9 v(x2n)=0.9
.ic v(xint2.int_a_sum)=0.6 v(xint2.int_b_sum)=0.6 v(xint2.int_a_out)=0.9 v(xint2.int_b_out)=0.9
.ic v(xint2.xota.cmfb)={rail*vdd} v(xint2.xota.csp_bot)={rail*vdd} v(xint2.xota.csn_bot)={rail*vdd}

.control
set num_threads=1
set worst = 0
set failed = 0
let period = 3.906e-6

* The common modes are sampled at the end of every phase, where the next stages take them.
* Switch edges put sub-nanosecond spikes of up to 70 mV on them, which no stage samples.
foreach state 0 1
  alterparam rail = $state
  reset
  save x1p x1n x2p x2n vcmo
  tran 200n 46u
  let cm1_error = abs(0.5*(v(x1p) + v(x1n)) - v(vcmo))
  let cm2_error = abs(0.5*(v(x2p) + v(x2n)) - v(vcmo))
  let cm_error = cm1_error*(cm1_error ge cm2_error) + cm2_error*(cm2_error gt cm1_error)
  let settled = 0
  let k = 0
  while k < 23
    let ts = 0.1e-6 + 0.5*k*period + 1.845e-6
    let error_at = 1e6
    meas tran error_at find cm_error at=$&ts
    if error_at > 0.05
      let settled = ts + 0.5*period
    end
    let k = k + 1
  end
  if error_at > 0.05
    set failed = 1
  end
  let settle = settled*1e6 - 10
  if settle < 0
    let settle = 0
  end
  let before = $worst
  if settle > before
    set worst = "$&settle"
  end
  echo "note: CMFB feedback side starting at rail $state, within 50 mV from $&settle us after the ramp on"
end

if $failed eq 1
  echo "note: a common mode is still off VCMO at the end, no figure printed"
else
  echo "settle_us = $worst"
end
.endc
.end
