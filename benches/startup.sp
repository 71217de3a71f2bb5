start-up of both integrators' common-mode loops from a supply ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_well.spice
.include cells/tgate_tied.spice
.include cells/nonoverlap.spice
.include cells/bias.spice
.include cells/ota1.spice
.include cells/integrator1.spice
.include cells/ota2.spice
.include cells/integrator2.spice
.include cells/summer.spice

* supply ramp, with the references and the bias current
* Every node starts at 0 V. The references and IBIAS follow the supply over the
* same 10 us, as a reference running from it would.
.param tramp=10u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VVCMO vcmo_source 0 PWL(0 0 {tramp} 0.9)
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 PWL(0 0 {tramp} 0.6)
RVCMI vcmi_source vcmi 1k
VREFP refp_source 0 PWL(0 0 {tramp} 1.5)
RREFP refp_source refp 1k
VREFN refn_source 0 PWL(0 0 {tramp} 0.3)
RREFN refn_source refn 1k
IBIAS 0 nbias PWL(0 0 {tramp} 2u)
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

* inputs at VCMO through 1 kOhm a line
RINP vcmo_source inp 1k
RINN vcmo_source inn 1k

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

* CMFB hold switches
* In the held states each OTA's common-mode control node sits at a rail through
* the ramp and is let go as the ramp ends. Both switches stay in every run, off
* where unused, so all states load the nodes alike. L = 0.5 for a low off-state
* leakage.
.param hold_low=0 hold_high=0
VHOLDN hold_n_gate 0 PWL(0 {hold_low*vdd} {tramp} {hold_low*vdd} {tramp+1n} 0)
VHOLDP hold_p_gate 0 PWL(0 {(1-hold_high)*vdd} {tramp} {(1-hold_high)*vdd} {tramp+1n} {vdd})
XHOLDN1 xint1.ota_cmfb hold_n_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDP1 xint1.ota_cmfb hold_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDN2 xint2.xota.cmfb hold_n_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDP2 xint2.xota.cmfb hold_p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
set worst = 0
set failed = 0

* The common modes are sampled at the end of every phase, where the next stages take them.
* Switch edges put sub-nanosecond spikes of up to 70 mV on them, which no stage samples.
* Each start runs in chunks of two cycles and stops once both common modes have
* stayed within 45 mV for six cycles, or 124 us after the ramp, whichever is
* first. The 5 mV of margin keeps a common mode that settles just inside the
* band (ota1's at ss and -40 C) under watch for the whole window, because its
* ripple can still cross 50 mV late.
let period = 3.906e-6
let tramp = 10e-6
foreach state 0 1 2
  set start = "from zero"
  alterparam hold_low = 0
  alterparam hold_high = 0
  if $state eq 1
    set start = "with the CMFB nodes held low"
    alterparam hold_low = 1
  end
  if $state eq 2
    set start = "with the CMFB nodes held high"
    alterparam hold_high = 1
  end
  reset
  option klu bypass=1
  save x1p x1n x2p x2n vcmo
  set last_out = 0
  set in_band = 0
  set clear = 0
  set sample = 0
  set chunk_end = 8e-6
  delete all
  stop when time > $chunk_end
  tran 200n 134u 0 200n uic
  repeat 18
    let cm1_error = abs(0.5*(v(x1p) + v(x1n)) - v(vcmo))
    let cm2_error = abs(0.5*(v(x2p) + v(x2n)) - v(vcmo))
    let cm_error = cm1_error*(cm1_error ge cm2_error) + cm2_error*(cm2_error gt cm1_error)
    let reached = time[length(time) - 1]
    let ts = 0.1e-6 + 0.5*$sample*period + 1.845e-6
    while ts < reached
      let error_at = 1e6
      meas tran error_at find cm_error at=$&ts
      if error_at > 0.05
        set last_out = "$&ts"
        set in_band = 0
      end
      if error_at le 0.05 and ts gt tramp
        let count = $in_band + 1
        set in_band = "$&count"
      end
      if error_at gt 0.045
        set clear = 0
      end
      if error_at le 0.045 and ts gt tramp
        let count = $clear + 1
        set clear = "$&count"
      end
      let next = $sample + 1
      set sample = "$&next"
      let ts = 0.1e-6 + 0.5*$sample*period + 1.845e-6
    end
    if $clear ge 12 or reached ge 133.9e-6
      break
    end
    let chunk_end = reached + 2*period
    set chunk_end = "$&chunk_end"
    delete all
    stop when time > $chunk_end
    resume
  end
  delete all
  if $in_band lt 1
    set failed = 1
    echo "note: start $start, a common mode is still off VCMO at $&reached s"
  end
  let settle = ($last_out + 0.5*period - tramp)*1e6
  if settle < 0
    let settle = 0
  end
  let before = $worst
  if settle > before
    set worst = "$&settle"
  end
  echo "note: start $start, within 50 mV from $&settle us after the ramp, run to $&reached s"
end

if $failed eq 1
  echo "note: no figure printed"
else
  echo "settle_us = $worst"
end
.endc
.end
