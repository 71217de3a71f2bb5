comparator: decision time, sign, supply current, hysteresis and offset
.include cells/comparator.spice
.include cells/inverter.spice
.include cells/tgate_lvt.spice
.include benches/lib/phases.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* A 1 mV decision needs tolerances well below the default reltol, which is 0.9 mV at 0.9 V.
.option reltol=1e-5 method=gear

.param vcmo=0.9 vstep=1m fine=0.2m ramp=30m ncycle=30 nfirst=19
.param tramp={nfirst*tclk+0.2u} tend={tramp+ncycle*tclk} vstep_ramp={2*ramp/ncycle}
.param vstart={-ramp+(0.2u/tclk-0.5)*vstep_ramp}
.csparam tclk={tclk}
.csparam tramp={tramp}
.csparam nfirst={nfirst}
.csparam tend={tend}
.csparam ramp={ramp}
.csparam vstep_ramp={vstep_ramp}
.csparam vdd={vdd}
.csparam mismatch={MC_MM_SWITCH}

* supplies and clock
VDD vdd 0 {vdd}
VDDCOMP vddcomp 0 {vdd}
XPHASES ph1 ph2 vdd 0 phases

* input level, clamped onto the comparator in PH2 as the summer does
* Steps of +1, -1, +1, -1 mV; then a sweep in steps of fine (0.2 mV) from -0.7 up to
* +0.7 mV and back down to -0.7 mV, one level a decision (decisions 5 to 19); then a ramp
* whose held values are odd multiples of half a step, from -ramp to +ramp over ncycle
* cycles.
VCM cm 0 {vcmo}
VLEVELP levelp cm PWL(0 {vstep/2} {2*tclk-1u} {vstep/2} {2*tclk-1u+1n} {-vstep/2} {3*tclk-1u} {-vstep/2}
+ {3*tclk-1u+1n} {vstep/2} {4*tclk-1u} {vstep/2} {4*tclk-1u+1n} {-vstep/2}
+ {5*tclk-1u} {-vstep/2} {5*tclk-1u+1n} {-7*fine/2} {6*tclk-1u} {-7*fine/2} {6*tclk-1u+1n} {-5*fine/2} {7*tclk-1u} {-5*fine/2} {7*tclk-1u+1n} {-3*fine/2}
+ {8*tclk-1u} {-3*fine/2} {8*tclk-1u+1n} {-1*fine/2} {9*tclk-1u} {-1*fine/2} {9*tclk-1u+1n} {1*fine/2} {10*tclk-1u} {1*fine/2} {10*tclk-1u+1n} {3*fine/2}
+ {11*tclk-1u} {3*fine/2} {11*tclk-1u+1n} {5*fine/2} {12*tclk-1u} {5*fine/2} {12*tclk-1u+1n} {7*fine/2} {13*tclk-1u} {7*fine/2} {13*tclk-1u+1n} {5*fine/2}
+ {14*tclk-1u} {5*fine/2} {14*tclk-1u+1n} {3*fine/2} {15*tclk-1u} {3*fine/2} {15*tclk-1u+1n} {1*fine/2} {16*tclk-1u} {1*fine/2} {16*tclk-1u+1n} {-1*fine/2}
+ {17*tclk-1u} {-1*fine/2} {17*tclk-1u+1n} {-3*fine/2} {18*tclk-1u} {-3*fine/2} {18*tclk-1u+1n} {-5*fine/2} {19*tclk-1u} {-5*fine/2} {19*tclk-1u+1n} {-7*fine/2}
+ {tramp-1n} {-7*fine/2} {tramp} {vstart/2} {tend} {vstart/2+ramp})
VLEVELN cm leveln PWL(0 {vstep/2} {2*tclk-1u} {vstep/2} {2*tclk-1u+1n} {-vstep/2} {3*tclk-1u} {-vstep/2}
+ {3*tclk-1u+1n} {vstep/2} {4*tclk-1u} {vstep/2} {4*tclk-1u+1n} {-vstep/2}
+ {5*tclk-1u} {-vstep/2} {5*tclk-1u+1n} {-7*fine/2} {6*tclk-1u} {-7*fine/2} {6*tclk-1u+1n} {-5*fine/2} {7*tclk-1u} {-5*fine/2} {7*tclk-1u+1n} {-3*fine/2}
+ {8*tclk-1u} {-3*fine/2} {8*tclk-1u+1n} {-1*fine/2} {9*tclk-1u} {-1*fine/2} {9*tclk-1u+1n} {1*fine/2} {10*tclk-1u} {1*fine/2} {10*tclk-1u+1n} {3*fine/2}
+ {11*tclk-1u} {3*fine/2} {11*tclk-1u+1n} {5*fine/2} {12*tclk-1u} {5*fine/2} {12*tclk-1u+1n} {7*fine/2} {13*tclk-1u} {7*fine/2} {13*tclk-1u+1n} {5*fine/2}
+ {14*tclk-1u} {5*fine/2} {14*tclk-1u+1n} {3*fine/2} {15*tclk-1u} {3*fine/2} {15*tclk-1u+1n} {1*fine/2} {16*tclk-1u} {1*fine/2} {16*tclk-1u+1n} {-1*fine/2}
+ {17*tclk-1u} {-1*fine/2} {17*tclk-1u+1n} {-3*fine/2} {18*tclk-1u} {-3*fine/2} {18*tclk-1u+1n} {-5*fine/2} {19*tclk-1u} {-5*fine/2} {19*tclk-1u+1n} {-7*fine/2}
+ {tramp-1n} {-7*fine/2} {tramp} {vstart/2} {tend} {vstart/2+ramp})
RLEVELP levelp clampp 1k
RLEVELN leveln clampn 1k

* summer source impedance
* 700 fF a side to plates held through the summer's plate switch and 1 kOhm, and the summer's
* reset switch, here taking the input level in PH2
XPH2B ph2 ph2b vdd 0 inverter
XCLAMPP clampp inp ph2 ph2b vdd 0 tgate_lvt
XCLAMPN clampn inn ph2 ph2b vdd 0 tgate_lvt
RPLATEP cm sourcep 1k
RPLATEN cm sourcen 1k
XPLATEP sourcep platep vdd 0 vdd 0 tgate_lvt wn=4 wp=8
XPLATEN sourcen platen vdd 0 vdd 0 tgate_lvt wn=4 wp=8
XCSUMP platep inp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
XCSUMN platen inn sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* device under test
XCOMP inp inn d db ph1 vddcomp 0 comparator

* loads: DAC switch drivers on D and DB, the logic buffer on D
XLOADD1 d loadd1 vdd 0 inverter
XLOADD2 d loadd2 vdd 0 inverter
XLOADDB1 db loaddb1 vdd 0 inverter
XLOADDB2 db loaddb2 vdd 0 inverter
XLOGIC d 0 0 vdd vdd q sky130_fd_sc_hd__buf_1

* wire estimates: 5 fF on INP, INN, D and DB
CWINP inp 0 5f
CWINN inn 0 5f
CWD d 0 5f
CWDB db 0 5f

.ic v(inp)={vcmo-vstep/2} v(inn)={vcmo+vstep/2} v(d)=0 v(db)={vdd} v(xcomp.setb)={vdd} v(xcomp.resetb)=0

.control
set num_threads=1
save v(ph1) v(d) v(db) i(vddcomp)
* Without mismatch the run ends after the fine sweep's last decision, and the offset
* comes from the sweep; with mismatch it runs the coarse ramp as well.
if mismatch = 0
  let tstop = nfirst*tclk + 3u
else
  let tstop = tend + 2.2u
end
tran 5n $&tstop

let vhalf = vdd/2

* With mismatch the offset exceeds 1 mV, so the sign, timing and hysteresis checks only
* run nominal.
if mismatch = 0
  let sign_errors = 0
  let worst = 0

  * decisions 1 to 4 alternate +1, -1, +1, -1 mV
  let n = 1
  repeat 4
    let nfall = n + 1
    meas tran tfall when v(ph1)=vhalf fall=$&nfall
    let tstart = tfall
    meas tran trised when v(d)=vhalf rise=1 td=$&tstart
    meas tran tfalld when v(d)=vhalf fall=1 td=$&tstart
    meas tran trisedb when v(db)=vhalf rise=1 td=$&tstart
    meas tran tfalldb when v(db)=vhalf fall=1 td=$&tstart
    let tsample = tfall + 1u
    meas tran dlevel find v(d) at=$&tsample
    meas tran dblevel find v(db) at=$&tsample
    if n % 2 = 1
      let tlast = max(trised, tfalldb)
      if dlevel < vhalf or dblevel > vhalf
        let sign_errors = sign_errors + 1
      end
    else
      let tlast = max(trisedb, tfalld)
      if dlevel > vhalf or dblevel < vhalf
        let sign_errors = sign_errors + 1
      end
    end
    let delay = tlast - tfall
    if delay > worst
      let worst = delay
    end
    let n = n + 1
  end

  * a decision that never toggled leaves its measures at their old values
  if worst > 1u
    let sign_errors = sign_errors + 1
  end
  let decision_ns = worst*1e9
  echo "decision_ns = $&decision_ns"
  echo "sign_errors = $&sign_errors"
  * hysteresis: decisions 5 to 12 climb and 13 to 19 fall through the fine levels, each
  * sweep starting from a decision the other way (-1 mV before the climb, +0.7 mV before
  * the fall). Each sweep's trip point lies half-way between its last level decided as
  * before and its first decided the other way; their difference is the hysteresis,
  * positive when the comparator favours its last decision, within one 0.2 mV step.
  * Level j of the sweep is -0.9 + 0.2 j mV climbing (j = 1 to 8) and 2.3 - 0.2 j mV
  * falling (j = 9 to 15), so the half-way points are -0.85 mV for j = 1, -1.0 + 0.2 j mV
  * for the rest of the climb and 2.4 - 0.2 j mV for the fall. They are counted in
  * 0.1 mV units, which stay exact, and scaled at the end.
  let trip_up = 1e3
  let trip_down = 1e3
  let j = 1
  repeat 15
    let nfall = j + 5
    meas tran tfall when v(ph1)=vhalf fall=$&nfall
    let tsample = tfall + 1u
    meas tran dlevel find v(d) at=$&tsample
    if j = 1
      let trip = -8.5
    else
      let trip = -10 + 2*j
    end
    if j > 8
      let trip = 24 - 2*j
    end
    if j <= 8
      if dlevel > vhalf and trip_up > 1e2
        let trip_up = trip
      end
    else
      if dlevel < vhalf and trip_down > 1e2
        let trip_down = trip
      end
    end
    let j = j + 1
  end
  if trip_up > 1e2 or trip_down > 1e2
    echo "note: a trip point lies beyond the fine sweep, no hysteresis printed"
  else
    let trip_up = trip_up/10
    let trip_down = trip_down/10
    let hysteresis_mv = trip_up - trip_down
    let offset_mv = (trip_up + trip_down)/2
    echo "note: trip points $&trip_up mV climbing and $&trip_down mV falling"
    echo "hysteresis_mv = $&hysteresis_mv"
    echo "offset_mv = $&offset_mv"
  end
end

* supply current over the four alternating decisions
let tfrom = tclk
let tto = 5*tclk
meas tran icomp avg i(vddcomp) from=$&tfrom to=$&tto
let comparator_ua = -icomp*1e6
echo "comparator_ua = $&comparator_ua"

* offset with mismatch: first decision of the ramp with D high
if mismatch <> 0
  let tsearch = tramp + 1.9u
  let tflip = 0
  meas tran tflip when v(d)=vhalf rise=1 td=$&tsearch
  if tflip > tsearch
    let cycle = floor((tflip - 1u)/tclk)
    let offset_mv = (-ramp + (cycle - nfirst - 1)*vstep_ramp)*1e3
    echo "offset_mv = $&offset_mv"
  else
    echo "offset beyond the ramp"
  end
end
.endc
.end
