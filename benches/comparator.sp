comparator: decision time, sign, supply current and offset
.include cells/comparator.spice
.include cells/inverter.spice
.include cells/tgate_lvt.spice
.include benches/lib/phases.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* A 1 mV decision needs tolerances well below the default reltol, which is 0.9 mV at 0.9 V.
.option reltol=1e-5 method=gear

.param vcmo=0.9 vstep=1m ramp=30m ncycle=30
.param tramp={4*tclk+0.2u} tend={tramp+ncycle*tclk} vstep_ramp={2*ramp/ncycle}
.param vstart={-ramp+(0.2u/tclk-0.5)*vstep_ramp}
.csparam tclk={tclk}
.csparam tramp={tramp}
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
* Steps of +1, -1, +1, -1 mV, then a ramp whose held values are odd multiples of half a
* step, from -ramp to +ramp over ncycle cycles.
VCM cm 0 {vcmo}
VLEVELP levelp cm PWL(0 {vstep/2} {2*tclk-1u} {vstep/2} {2*tclk-1u+1n} {-vstep/2} {3*tclk-1u} {-vstep/2}
+ {3*tclk-1u+1n} {vstep/2} {4*tclk-1u} {vstep/2} {4*tclk-1u+1n} {-vstep/2} {tramp-1n} {-vstep/2} {tramp} {vstart/2} {tend} {vstart/2+ramp})
VLEVELN cm leveln PWL(0 {vstep/2} {2*tclk-1u} {vstep/2} {2*tclk-1u+1n} {-vstep/2} {3*tclk-1u} {-vstep/2}
+ {3*tclk-1u+1n} {vstep/2} {4*tclk-1u} {vstep/2} {4*tclk-1u+1n} {-vstep/2} {tramp-1n} {-vstep/2} {tramp} {vstart/2} {tend} {vstart/2+ramp})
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
let tstop = tend + 2.2u
tran 5n $&tstop

let vhalf = vdd/2

* With mismatch the offset exceeds 1 mV, so the sign and timing checks only run nominal.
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
end

* supply current over the four alternating decisions
let tfrom = tclk
let tto = 5*tclk
meas tran icomp avg i(vddcomp) from=$&tfrom to=$&tto
let comparator_ua = -icomp*1e6
echo "comparator_ua = $&comparator_ua"

* offset: first decision of the ramp with D high
let tsearch = 4*tclk + 2.1u
let tflip = 0
meas tran tflip when v(d)=vhalf rise=1 td=$&tsearch
if tflip > tsearch
  let cycle = floor((tflip - 1u)/tclk)
  let offset_mv = (-ramp + (cycle - 5)*vstep_ramp)*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset beyond the ramp"
end
.endc
.end
