summer into the comparator: branch weights and kickback
.include cells/summer.spice
.include cells/comparator.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_tied.spice
.include benches/lib/phases.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The comparator decisions and a 1 % weight on a 28 mV sum both need tight tolerances.
.option reltol=1e-5 method=gear

.param vcmo=0.9 uamp=200m x1amp=100m x2amp=50m ncycle=10
.csparam tclk={tclk}
.csparam ncycle={ncycle}
.csparam uamp={uamp}
.csparam x1amp={x1amp}
.csparam x2amp={x2amp}
.csparam vdd={vdd}

* supplies and clock
VDD vdd 0 {vdd}
VDDSUM vddsum 0 {vdd}
VCMO vcmo 0 {vcmo}
XPHASES ph1 ph2 vdd 0 phases

* inputs, one branch at a time
* Cycle by cycle: -u, +u, 0, -u, 0, +x1, -x1, +x2, -x2, 0. Each value is set in the PH2 before its
* cycle, while the plates are shorted. The zero cycles after a decision show the reset kickback.
VCM cm 0 {vcmo}
VUP up cm PWL(0 {-uamp/2} {tclk-1u} {-uamp/2} {tclk-1u+1n} {uamp/2} {2*tclk-1u} {uamp/2} {2*tclk-1u+1n} 0
+ {3*tclk-1u} 0 {3*tclk-1u+1n} {-uamp/2} {4*tclk-1u} {-uamp/2} {4*tclk-1u+1n} 0)
VUN cm un PWL(0 {-uamp/2} {tclk-1u} {-uamp/2} {tclk-1u+1n} {uamp/2} {2*tclk-1u} {uamp/2} {2*tclk-1u+1n} 0
+ {3*tclk-1u} 0 {3*tclk-1u+1n} {-uamp/2} {4*tclk-1u} {-uamp/2} {4*tclk-1u+1n} 0)
VX1P x1p cm PWL(0 0 {5*tclk-1u} 0 {5*tclk-1u+1n} {x1amp/2} {6*tclk-1u} {x1amp/2} {6*tclk-1u+1n} {-x1amp/2}
+ {7*tclk-1u} {-x1amp/2} {7*tclk-1u+1n} 0)
VX1N cm x1n PWL(0 0 {5*tclk-1u} 0 {5*tclk-1u+1n} {x1amp/2} {6*tclk-1u} {x1amp/2} {6*tclk-1u+1n} {-x1amp/2}
+ {7*tclk-1u} {-x1amp/2} {7*tclk-1u+1n} 0)
VX2P x2p cm PWL(0 0 {7*tclk-1u} 0 {7*tclk-1u+1n} {x2amp/2} {8*tclk-1u} {x2amp/2} {8*tclk-1u+1n} {-x2amp/2}
+ {9*tclk-1u} {-x2amp/2} {9*tclk-1u+1n} 0)
VX2N cm x2n PWL(0 0 {7*tclk-1u} 0 {7*tclk-1u+1n} {x2amp/2} {8*tclk-1u} {x2amp/2} {8*tclk-1u+1n} {-x2amp/2}
+ {9*tclk-1u} {-x2amp/2} {9*tclk-1u+1n} 0)
RUP up ucp 1k
RUN un ucn 1k
RX1P x1p x1p_line 1k
RX1N x1n x1n_line 1k
RX2P x2p x2p_line 1k
RX2N x2n x2n_line 1k

* device under test and its load
XSUM ucp ucn x1p_line x1n_line x2p_line x2n_line sump sumn vcmo vcmo ph1 ph2 vddsum 0 summer
XCOMP sump sumn d db ph1 vdd 0 comparator

* next stages of D and DB: DAC switch drivers and the logic buffer
XLOADD1 d loadd1 vdd 0 inverter
XLOADD2 d loadd2 vdd 0 inverter
XLOADDB1 db loaddb1 vdd 0 inverter
XLOADDB2 db loaddb2 vdd 0 inverter
XLOGIC d 0 0 vdd vdd q sky130_fd_sc_hd__buf_1

* wire estimates: 5 fF on every input line, on SUMP, SUMN, D and DB
CWUCP ucp 0 5f
CWUCN ucn 0 5f
CWX1P x1p_line 0 5f
CWX1N x1n_line 0 5f
CWX2P x2p_line 0 5f
CWX2N x2n_line 0 5f
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWD d 0 5f
CWDB db 0 5f

.ic v(sump)={vcmo} v(sumn)={vcmo} v(xsum.plateup)={vcmo} v(xsum.plateun)={vcmo}
+ v(xsum.platex1p)={vcmo} v(xsum.platex1n)={vcmo} v(xsum.platex2p)={vcmo} v(xsum.platex2n)={vcmo}
+ v(d)=0 v(db)={vdd} v(xcomp.setb)={vdd} v(xcomp.resetb)=0

.control
set num_threads=1
save v(sump) v(sumn) v(xsum.ph1e) i(vddsum)
let tstop = (ncycle - 1)*tclk + 2.2u
tran 5n $&tstop
let vsum = v(sump) - v(sumn)
let vhalf = vdd/2
let failed = 0

* sum just before each PH1 falls, and the largest swing from it over the decision
* PH1 falls 1.953 us into each cycle. The window ends 1 ns before the summer opens its plates,
* 18 to 60 ns later depending on the corner, because that step is the summer's own charge
* injection after the decision.
let held = vector(ncycle)*0
let swing = vector(ncycle)*0
let n = 0
repeat $&ncycle
  let tbefore = n*tclk + 1.948u
  let nfall = n + 1
  let tplates = 1e30
  meas tran tplates when v(xsum.ph1e)=vhalf fall=$&nfall
  let tafter = tplates - 1n
  let vheld = 1e30
  let vhigh = 1e30
  let vlow = 1e30
  meas tran vheld find vsum at=$&tbefore
  meas tran vhigh max vsum from=$&tbefore to=$&tafter
  meas tran vlow min vsum from=$&tbefore to=$&tafter
  if tplates > 1e29 or vheld > 1e29 or vhigh > 1e29 or vlow > 1e29
    let failed = failed + 1
  end
  let held[n] = vheld
  let swing[n] = max(vhigh - vheld, vheld - vlow)
  let n = n + 1
end

* zero cycles: everything differential in PH1 comes from the comparator
* The window opens 5 ns after PH1 rises, once the plates are driven again. Before that the
* outputs float on a few femtofarads and carry the summer's own reset injection, which the
* plates divide down by about 30 as they reconnect.
let zero = vector(3)
let zero[0] = 2
let zero[1] = 4
let zero[2] = 9
let resetkick = 0
let k = 0
repeat 3
  let cycle = zero[k]
  let tstart = cycle*tclk + 0.105u
  let tend = cycle*tclk + 1.948u
  let zhigh = 1e30
  let zlow = 1e30
  meas tran zhigh max vsum from=$&tstart to=$&tend
  meas tran zlow min vsum from=$&tstart to=$&tend
  if zhigh > 1e29 or zlow > 1e29
    let failed = failed + 1
  end
  let resetkick = max(resetkick, max(zhigh, -zlow))
  let k = k + 1
end

* supply current of the summer's drivers, whole cycles after the first
let tfrom = tclk
let tto = (ncycle - 1)*tclk
let isum = 1e30
meas tran isum avg i(vddsum) from=$&tfrom to=$&tto
if isum > 1e29
  let failed = failed + 1
end

* weights from the differences of opposite inputs, so that offsets cancel
let gain_u = (held[1] - held[3])/(2*uamp)
let gain_x1 = (held[5] - held[6])/(2*x1amp)
let gain_x2 = (held[7] - held[8])/(2*x2amp)
let weight_u = gain_u/gain_u
let weight_x1 = gain_x1/gain_u
let weight_x2 = gain_x2/gain_u
let weight_x1_err_pct = abs(weight_x1/2 - 1)*100
let weight_x2_err_pct = abs(weight_x2/4 - 1)*100
let sum_gain = gain_u
let kickback_mv = max(vecmax(swing), resetkick)*1e3
let decision_kick_mv = vecmax(swing)*1e3
let reset_kick_mv = resetkick*1e3

* print nothing if any measure failed, so that the figures are missing rather than stale
if failed > 0
  echo "summer bench: $&failed measures failed"
else
  echo "weight_u = $&weight_u"
  echo "weight_x1 = $&weight_x1"
  echo "weight_x2 = $&weight_x2"
  echo "weight_x1_err_pct = $&weight_x1_err_pct"
  echo "weight_x2_err_pct = $&weight_x2_err_pct"
  echo "sum_gain = $&sum_gain"
  echo "kickback_mv = $&kickback_mv"
  echo "decision_kick_mv = $&decision_kick_mv"
  echo "reset_kick_mv = $&reset_kick_mv"
  let summer_ua = -isum*1e6
  echo "summer_ua = $&summer_ua"
end
.endc
.end
