summer and comparator: decisions over the loop's whole input range, late input moves included
.include cells/summer.spice
.include cells/comparator.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_tied.spice
.include benches/lib/phases.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option klu reltol=1e-4 method=gear

* Every class puts more than 2 mV on the comparator, its stated resolution. The loop shapes
* smaller errors like quantization noise: 2 mV at the comparator is 14 mV in the sum, and the
* offset budget alone allows a sigma of 10 mV. reltol = 1e-4 resolves about 0.1 mV at 0.9 V.
.param vcmo=0.9 ncycle=19 tfall={tgap+tph} resolution=2m
.csparam tclk={tclk}
.csparam tfall={tfall}
.csparam ncycle={ncycle}
.csparam resolution={resolution}
.csparam vdd={vdd}

* supplies and clock
VDD vdd 0 {vdd}
VDDSUM vddsum 0 {vdd}
VDDCOMP vddcomp 0 {vdd}
VCMO vcmo 0 {vcmo}
VREFP refp 0 1.5
VREFN refn 0 0.3
XPHASES ph1 ph2 vdd 0 phases

* decision classes, one a cycle
* Differential u, x1 and x2 in volts, the common modes of the u and x lines, and where given a
* step to the opposite overload after PH1 falls, as a saturated loop could apply. The sum is
* u + 2 x1 + 4 x2, and 18 mV of it is about 2.5 mV at the comparator.
*     class          u      x1     x2
*  0  moderate       0.1    0.2    0.1      sum  0.9
*  1  small          0      0     -0.0045   sum -0.018
*  2  cancelling     0.2   -0.5    0.2045   sum  0.018 from large branches
*  3  against kick   0.2    0.8   -0.4545   sum -0.018, opposed by the plate injection at the stretch end
*  4  overload       0.2    0.8    0.6      sum  4.2
*  5  overload      -0.2   -0.8   -0.6
*  6  small          u at 1.5 V, x at 1.0 V common mode
*  7  against kick   same common mode
*  8  range edge     0.2    0.3    0.1      sum  1.2, same common mode
*  9  cancelling     back at 0.9 V
* 10  small          u at 0.3 V, x at 0.8 V common mode
* 11  against kick   same common mode
* 12  range edge     same common mode
* 13  overload       stepped 5 ns after PH1 falls
* 14  moderate       0  0.1  0.05, stepped 5 ns after
* 15  small          stepped 10 ns after
* 16  small          stepped 20 ns after
* 17  small          stepped 30 ns after
* 18  small          stepped 60 ns after
* Each value is set in the PH2 before its cycle, while the summer's plates are shorted. The
* expected sign alternates, so every correct decision moves D.
VUCM ucm 0 PWL(0 0.9 {6*tclk-1u} 0.9 {6*tclk-1u+1n} 1.5 {9*tclk-1u} 1.5 {9*tclk-1u+1n} 0.9 {10*tclk-1u} 0.9
+ {10*tclk-1u+1n} 0.3 {13*tclk-1u} 0.3 {13*tclk-1u+1n} 0.9)
VXCM xcm 0 PWL(0 0.9 {6*tclk-1u} 0.9 {6*tclk-1u+1n} 1 {9*tclk-1u} 1 {9*tclk-1u+1n} 0.9 {10*tclk-1u} 0.9
+ {10*tclk-1u+1n} 0.8 {13*tclk-1u} 0.8 {13*tclk-1u+1n} 0.9)
VUP up ucm PWL(0 0.05 {1*tclk-1u} 0.05 {1*tclk-1u+1n} 0 {2*tclk-1u} 0 {2*tclk-1u+1n} 0.1 {5*tclk-1u} 0.1
+ {5*tclk-1u+1n} -0.1 {6*tclk-1u} -0.1 {6*tclk-1u+1n} 0 {7*tclk-1u} 0 {7*tclk-1u+1n} 0.1
+ {9*tclk-1u} 0.1 {9*tclk-1u+1n} -0.1 {10*tclk-1u} -0.1 {10*tclk-1u+1n} 0 {11*tclk-1u} 0
+ {11*tclk-1u+1n} 0.1 {13*tclk-1u} 0.1 {13*tclk-1u+1n} -0.1 {13*tclk+tfall+5n} -0.1
+ {13*tclk+tfall+6n} 0.1 {14*tclk-1u} 0.1 {14*tclk-1u+1n} 0 {14*tclk+tfall+5n} 0
+ {14*tclk+tfall+6n} -0.1 {15*tclk-1u} -0.1 {15*tclk-1u+1n} 0 {15*tclk+tfall+10n} 0
+ {15*tclk+tfall+11n} 0.1 {16*tclk-1u} 0.1 {16*tclk-1u+1n} 0 {16*tclk+tfall+20n} 0
+ {16*tclk+tfall+21n} -0.1 {17*tclk-1u} -0.1 {17*tclk-1u+1n} 0 {17*tclk+tfall+30n} 0
+ {17*tclk+tfall+31n} 0.1 {18*tclk-1u} 0.1 {18*tclk-1u+1n} 0 {18*tclk+tfall+60n} 0
+ {18*tclk+tfall+61n} -0.1)
VUN ucm un PWL(0 0.05 {1*tclk-1u} 0.05 {1*tclk-1u+1n} 0 {2*tclk-1u} 0 {2*tclk-1u+1n} 0.1 {5*tclk-1u} 0.1
+ {5*tclk-1u+1n} -0.1 {6*tclk-1u} -0.1 {6*tclk-1u+1n} 0 {7*tclk-1u} 0 {7*tclk-1u+1n} 0.1
+ {9*tclk-1u} 0.1 {9*tclk-1u+1n} -0.1 {10*tclk-1u} -0.1 {10*tclk-1u+1n} 0 {11*tclk-1u} 0
+ {11*tclk-1u+1n} 0.1 {13*tclk-1u} 0.1 {13*tclk-1u+1n} -0.1 {13*tclk+tfall+5n} -0.1
+ {13*tclk+tfall+6n} 0.1 {14*tclk-1u} 0.1 {14*tclk-1u+1n} 0 {14*tclk+tfall+5n} 0
+ {14*tclk+tfall+6n} -0.1 {15*tclk-1u} -0.1 {15*tclk-1u+1n} 0 {15*tclk+tfall+10n} 0
+ {15*tclk+tfall+11n} 0.1 {16*tclk-1u} 0.1 {16*tclk-1u+1n} 0 {16*tclk+tfall+20n} 0
+ {16*tclk+tfall+21n} -0.1 {17*tclk-1u} -0.1 {17*tclk-1u+1n} 0 {17*tclk+tfall+30n} 0
+ {17*tclk+tfall+31n} 0.1 {18*tclk-1u} 0.1 {18*tclk-1u+1n} 0 {18*tclk+tfall+60n} 0
+ {18*tclk+tfall+61n} -0.1)
VX1P x1p xcm PWL(0 0.1 {1*tclk-1u} 0.1 {1*tclk-1u+1n} 0 {2*tclk-1u} 0 {2*tclk-1u+1n} -0.25 {3*tclk-1u} -0.25
+ {3*tclk-1u+1n} 0.4 {5*tclk-1u} 0.4 {5*tclk-1u+1n} -0.4 {6*tclk-1u} -0.4 {6*tclk-1u+1n} 0
+ {7*tclk-1u} 0 {7*tclk-1u+1n} 0.4 {8*tclk-1u} 0.4 {8*tclk-1u+1n} 0.15 {9*tclk-1u} 0.15
+ {9*tclk-1u+1n} 0.25 {10*tclk-1u} 0.25 {10*tclk-1u+1n} 0 {11*tclk-1u} 0 {11*tclk-1u+1n} 0.4
+ {12*tclk-1u} 0.4 {12*tclk-1u+1n} 0.15 {13*tclk-1u} 0.15 {13*tclk-1u+1n} -0.4
+ {13*tclk+tfall+5n} -0.4 {13*tclk+tfall+6n} 0.4 {14*tclk-1u} 0.4 {14*tclk-1u+1n} 0.05
+ {14*tclk+tfall+5n} 0.05 {14*tclk+tfall+6n} -0.4 {15*tclk-1u} -0.4 {15*tclk-1u+1n} 0
+ {15*tclk+tfall+10n} 0 {15*tclk+tfall+11n} 0.4 {16*tclk-1u} 0.4 {16*tclk-1u+1n} 0
+ {16*tclk+tfall+20n} 0 {16*tclk+tfall+21n} -0.4 {17*tclk-1u} -0.4 {17*tclk-1u+1n} 0
+ {17*tclk+tfall+30n} 0 {17*tclk+tfall+31n} 0.4 {18*tclk-1u} 0.4 {18*tclk-1u+1n} 0
+ {18*tclk+tfall+60n} 0 {18*tclk+tfall+61n} -0.4)
VX1N xcm x1n PWL(0 0.1 {1*tclk-1u} 0.1 {1*tclk-1u+1n} 0 {2*tclk-1u} 0 {2*tclk-1u+1n} -0.25 {3*tclk-1u} -0.25
+ {3*tclk-1u+1n} 0.4 {5*tclk-1u} 0.4 {5*tclk-1u+1n} -0.4 {6*tclk-1u} -0.4 {6*tclk-1u+1n} 0
+ {7*tclk-1u} 0 {7*tclk-1u+1n} 0.4 {8*tclk-1u} 0.4 {8*tclk-1u+1n} 0.15 {9*tclk-1u} 0.15
+ {9*tclk-1u+1n} 0.25 {10*tclk-1u} 0.25 {10*tclk-1u+1n} 0 {11*tclk-1u} 0 {11*tclk-1u+1n} 0.4
+ {12*tclk-1u} 0.4 {12*tclk-1u+1n} 0.15 {13*tclk-1u} 0.15 {13*tclk-1u+1n} -0.4
+ {13*tclk+tfall+5n} -0.4 {13*tclk+tfall+6n} 0.4 {14*tclk-1u} 0.4 {14*tclk-1u+1n} 0.05
+ {14*tclk+tfall+5n} 0.05 {14*tclk+tfall+6n} -0.4 {15*tclk-1u} -0.4 {15*tclk-1u+1n} 0
+ {15*tclk+tfall+10n} 0 {15*tclk+tfall+11n} 0.4 {16*tclk-1u} 0.4 {16*tclk-1u+1n} 0
+ {16*tclk+tfall+20n} 0 {16*tclk+tfall+21n} -0.4 {17*tclk-1u} -0.4 {17*tclk-1u+1n} 0
+ {17*tclk+tfall+30n} 0 {17*tclk+tfall+31n} 0.4 {18*tclk-1u} 0.4 {18*tclk-1u+1n} 0
+ {18*tclk+tfall+60n} 0 {18*tclk+tfall+61n} -0.4)
VX2P x2p xcm PWL(0 0.05 {1*tclk-1u} 0.05 {1*tclk-1u+1n} -0.0022 {2*tclk-1u} -0.0022 {2*tclk-1u+1n} 0.1022
+ {3*tclk-1u} 0.1022 {3*tclk-1u+1n} -0.2273 {4*tclk-1u} -0.2273 {4*tclk-1u+1n} 0.3
+ {5*tclk-1u} 0.3 {5*tclk-1u+1n} -0.3 {6*tclk-1u} -0.3 {6*tclk-1u+1n} 0.0022
+ {7*tclk-1u} 0.0022 {7*tclk-1u+1n} -0.2273 {8*tclk-1u} -0.2273 {8*tclk-1u+1n} 0.05
+ {9*tclk-1u} 0.05 {9*tclk-1u+1n} -0.1022 {10*tclk-1u} -0.1022 {10*tclk-1u+1n} 0.0022
+ {11*tclk-1u} 0.0022 {11*tclk-1u+1n} -0.2273 {12*tclk-1u} -0.2273 {12*tclk-1u+1n} 0.05
+ {13*tclk-1u} 0.05 {13*tclk-1u+1n} -0.3 {13*tclk+tfall+5n} -0.3 {13*tclk+tfall+6n} 0.3
+ {14*tclk-1u} 0.3 {14*tclk-1u+1n} 0.025 {14*tclk+tfall+5n} 0.025 {14*tclk+tfall+6n} -0.3
+ {15*tclk-1u} -0.3 {15*tclk-1u+1n} -0.0022 {15*tclk+tfall+10n} -0.0022
+ {15*tclk+tfall+11n} 0.3 {16*tclk-1u} 0.3 {16*tclk-1u+1n} 0.0022 {16*tclk+tfall+20n} 0.0022
+ {16*tclk+tfall+21n} -0.3 {17*tclk-1u} -0.3 {17*tclk-1u+1n} -0.0022
+ {17*tclk+tfall+30n} -0.0022 {17*tclk+tfall+31n} 0.3 {18*tclk-1u} 0.3 {18*tclk-1u+1n} 0.0022
+ {18*tclk+tfall+60n} 0.0022 {18*tclk+tfall+61n} -0.3)
VX2N xcm x2n PWL(0 0.05 {1*tclk-1u} 0.05 {1*tclk-1u+1n} -0.0022 {2*tclk-1u} -0.0022 {2*tclk-1u+1n} 0.1022
+ {3*tclk-1u} 0.1022 {3*tclk-1u+1n} -0.2273 {4*tclk-1u} -0.2273 {4*tclk-1u+1n} 0.3
+ {5*tclk-1u} 0.3 {5*tclk-1u+1n} -0.3 {6*tclk-1u} -0.3 {6*tclk-1u+1n} 0.0022
+ {7*tclk-1u} 0.0022 {7*tclk-1u+1n} -0.2273 {8*tclk-1u} -0.2273 {8*tclk-1u+1n} 0.05
+ {9*tclk-1u} 0.05 {9*tclk-1u+1n} -0.1022 {10*tclk-1u} -0.1022 {10*tclk-1u+1n} 0.0022
+ {11*tclk-1u} 0.0022 {11*tclk-1u+1n} -0.2273 {12*tclk-1u} -0.2273 {12*tclk-1u+1n} 0.05
+ {13*tclk-1u} 0.05 {13*tclk-1u+1n} -0.3 {13*tclk+tfall+5n} -0.3 {13*tclk+tfall+6n} 0.3
+ {14*tclk-1u} 0.3 {14*tclk-1u+1n} 0.025 {14*tclk+tfall+5n} 0.025 {14*tclk+tfall+6n} -0.3
+ {15*tclk-1u} -0.3 {15*tclk-1u+1n} -0.0022 {15*tclk+tfall+10n} -0.0022
+ {15*tclk+tfall+11n} 0.3 {16*tclk-1u} 0.3 {16*tclk-1u+1n} 0.0022 {16*tclk+tfall+20n} 0.0022
+ {16*tclk+tfall+21n} -0.3 {17*tclk-1u} -0.3 {17*tclk-1u+1n} -0.0022
+ {17*tclk+tfall+30n} -0.0022 {17*tclk+tfall+31n} 0.3 {18*tclk-1u} 0.3 {18*tclk-1u+1n} 0.0022
+ {18*tclk+tfall+60n} 0.0022 {18*tclk+tfall+61n} -0.3)

* source impedances
* u comes through 1 kOhm and the system input chopper, one switch on and its crossed partner
* off. x1 and x2 come from the OTA outputs, here 3 kOhm with the integrating capacitor and the
* next stage as their load.
RUP up inp 1k
RUN un inn 1k
XCHOPP inp ucp vdd 0 vdd 0 tgate_lvt wn=4 wp=8
XCHOPN inn ucn vdd 0 vdd 0 tgate_lvt wn=4 wp=8
XCHOPPX inp ucn 0 vdd vdd 0 tgate_lvt wn=4 wp=8
XCHOPNX inn ucp 0 vdd vdd 0 tgate_lvt wn=4 wp=8
RX1P x1p x1p_line 3k
RX1N x1n x1n_line 3k
RX2P x2p x2p_line 3k
RX2N x2n x2n_line 3k
CX1P x1p_line 0 2p
CX1N x1n_line 0 2p
CX2P x2p_line 0 1p
CX2N x2n_line 0 1p

* device under test
XSUM ucp ucn x1p_line x1n_line x2p_line x2n_line sump sumn vcmo vcmo ph1 ph2 vddsum 0 summer
XCOMP sump sumn d db ph1 vddcomp 0 comparator

* next stages of D and DB: the Cref selection switches of the first integrator and the logic buffer
XREFA1 refsela refp d db vdd 0 tgate_lvt wn=1 wp=2
XREFA2 refsela refn db d vdd 0 tgate_lvt wn=1 wp=2
XREFB1 refselb refn d db vdd 0 tgate_lvt wn=1 wp=2
XREFB2 refselb refp db d vdd 0 tgate_lvt wn=1 wp=2
CREFSELA refsela 0 20f
CREFSELB refselb 0 20f
XBQ d 0 0 vdd vdd q sky130_fd_sc_hd__buf_2

* wire estimates
CWUCP ucp 0 10f
CWUCN ucn 0 10f
CWX1P x1p_line 0 10f
CWX1N x1n_line 0 10f
CWX2P x2p_line 0 10f
CWX2N x2n_line 0 10f
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWD d 0 5f
CWDB db 0 5f
CWQ q 0 5f

* summer at its reset level, latch holding D low
.ic v(sump)={vcmo} v(sumn)={vcmo} v(xsum.plateup)={vcmo} v(xsum.plateun)={vcmo}
+ v(xsum.platex1p)={vcmo} v(xsum.platex1n)={vcmo} v(xsum.platex2p)={vcmo} v(xsum.platex2n)={vcmo}
+ v(d)=0 v(db)={vdd}

.control
set num_threads=1
save v(ph1) v(sump) v(sumn) v(d) v(db) i(vddcomp)
let tstop = ncycle*tclk + tfall - 2n
tran 5n $&tstop 0 50n

let vsum = v(sump) - v(sumn)
let vhalf = vdd/2
let failed = 0
let wrong = 0
let counted = 0
let worst_settle = 0
let smallest = 1e30

* Each decision is judged from PH1 falling until 4 ns before the next PH1 falls, by which time
* the comparator has been reset and D must still hold. The input is read from the summer's
* outputs at the instant PH1 falls.
let n = 0
repeat $&ncycle
  let nfall = n + 1
  let tdecide = 1e30
  meas tran tdecide when v(ph1)=vhalf fall=$&nfall
  if tdecide > 1e29
    let failed = failed + 1
    let tdecide = n*tclk + tfall
  end
  let tend = tdecide + tclk - 4n
  if tend > tstop
    let tend = tstop
  end
  let vin = 1e30
  let dstart = 1e30
  let dend = 1e30
  let dbend = 1e30
  meas tran vin find vsum at=$&tdecide
  meas tran dstart find v(d) at=$&tdecide
  meas tran dend find v(d) at=$&tend
  meas tran dbend find v(db) at=$&tend
  if vin > 1e29 or dstart > 1e29 or dend > 1e29 or dbend > 1e29
    let failed = failed + 1
  end
  let dhigh = dend gt 0.9*vdd and dbend lt 0.1*vdd
  let dlow = dend lt 0.1*vdd and dbend gt 0.9*vdd
  let tlast = 1e30
  meas tran tlast when v(d)=vhalf cross=last from=$&tdecide to=$&tend
  let settle = 0
  if tlast < 1e29
    let settle = tlast - tdecide
  end
  * Every class lies beyond the resolution, so an input within it means the stimulus never
  * reached the comparator, and the decision counts as wrong.
  let verdict = 0
  if abs(vin) > resolution
    let counted = counted + 1
    let smallest = min(smallest, abs(vin))
    if vin > 0
      let verdict = dhigh
      let moved = dstart lt vhalf
    else
      let verdict = dlow
      let moved = dstart gt vhalf
    end
    * a decision that D had to follow but never did is wrong, not merely slow
    if moved and tlast > 1e29
      let verdict = 0
    end
    let worst_settle = max(worst_settle, settle)
  end
  if verdict = 0
    let wrong = wrong + 1
  end
  let vin_mv = vin*1e3
  let settle_ns = settle*1e9
  echo "decision $&n: input $&vin_mv mV, D settled $&settle_ns ns after PH1 fell, verdict $&verdict"
  let n = n + 1
end

let idd = 1e30
meas tran idd avg i(vddcomp) from=$&tclk to=$&tstop
if idd > 1e29
  let failed = failed + 1
end

if failed > 0
  echo "decision bench: $&failed measures failed, no figures printed"
else
  let decision_settle_ns = worst_settle*1e9
  let smallest_input_mv = smallest*1e3
  let comparator_ua = -idd*1e6
  echo "wrong_decisions = $&wrong"
  echo "decision_settle_ns = $&decision_settle_ns"
  echo "counted_decisions = $&counted"
  echo "smallest_input_mv = $&smallest_input_mv"
  echo "comparator_ua = $&comparator_ua"
end
.endc
.end
