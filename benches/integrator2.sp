integrator2 gain, swing, state inversion in both directions and settling, loaded as in the top cell
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/inverter.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_tied.spice
.include cells/bias.spice
.include cells/ota2.spice
.include cells/integrator2.spice
.include cells/summer.spice
.include cells/comparator.spice

* supplies, references and bias
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* clock and system chop
* Cycles 1 to 20 hold x1 and x2 at 0 while the common-mode loop settles from its initial
* state; cycle j of the measurement below is cycle 20 + j of the run. CHOP_SYS moves 2 ns
* after PH1 rises, as the logic would move it, in cycles 6, 7, 12 and 13: straight to
* cross from x2 = +0.33 V, cross to straight from -0.33 V, straight to cross from -0.33 V
* and cross to straight from +0.33 V.
XPHASES ph1 ph2 vdd 0 phases
VCHOP chop_source 0 PWL(0 0 101.658u 0 101.659u {vdd} 105.564u {vdd} 105.565u 0
+ 125.094u 0 125.095u {vdd} 129.0u {vdd} 129.001u 0)
XBUFCHOP chop_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

* x1 from the bench through 1 kOhm a line, moved in the middle of PH2
* 0.33 V sampled in cycles 1 to 4, 0 in 5 and 6, -0.66 V in 7 to 10 (x2 from +0.33 to
* -0.33 V), 0 in 11 and 12, then 0.55 V from cycle 13
VX1P x1p_source 0 PWL(0 0.9 80.62u 0.9 80.67u 1.065 96.244u 1.065 96.294u 0.9
+ 104.056u 0.9 104.106u 0.57 119.68u 0.57 119.73u 0.9 127.492u 0.9 127.542u 1.175)
VX1N x1n_source 0 PWL(0 0.9 80.62u 0.9 80.67u 0.735 96.244u 0.735 96.294u 0.9
+ 104.056u 0.9 104.106u 1.23 119.68u 1.23 119.73u 0.9 127.492u 0.9 127.542u 0.625)
RX1P x1p_source x1p 1k
RX1N x1n_source x1n 1k

* device under test
XDUT x1p x1n x2p x2n vcmi vcmo nbias ph1 ph2 chop_sys vdd 0 integrator2

* next stage as in the modulator top cell: the summer and the comparator, u at zero
XSUMMER u_line u_line x1p x1n x2p x2n sump sumn vcmi vcmo ph1 ph2 vdd 0 summer
VU u_source 0 0.9
RU u_source u_line 1k
XCMP sump sumn cmp_d cmp_db ph1 vdd 0 comparator
XBQ cmp_d 0 0 vdd vdd cmp_q sky130_fd_sc_hd__buf_2

* wire loads on the x1 and x2 lines between blocks
* The summing nodes and Cint2 plates are drawn, and their wiring comes with the extraction.
CWX2P x2p 0 10f
CWX2N x2n 0 10f
CWX1P x1p 0 10f
CWX1N x1n 0 10f

* start from x2 = 0 with the CMFB at its working point
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(x2p)=0.9 v(x2n)=0.9 v(xdut.xota.cmfb)={cmfb_start}
.ic v(xdut.int_a_sum)=0.6 v(xdut.int_b_sum)=0.6 v(xdut.int_a_out)=0.9 v(xdut.int_b_out)=0.9
.param cmfb_start=0.6

* The default reltol leaves about 0.6 mV of error on the summing nodes, more than 0.1% of x2.
.option reltol=1e-4

.control
set num_threads=1
op
let pbias = v(xdut.xota.pbias)
alterparam cmfb_start = $&pbias
reset
save x2p x2n x1p x1n chop_sys
tran 10n 182.2u
let x2 = v(x2p) - v(x2n)
let x1 = v(x1p) - v(x1n)
let period = 3.906e-6
let failed = 0

* the output common mode at the end of the PH1 phases of cycles 16 and 20
let cm2 = 0.5*(v(x2p) + v(x2n))
let ts = 15*period + 1.945e-6
let cm_16 = 1e6
meas tran cm_16 find cm2 at=$&ts
let ts = 19*period + 1.945e-6
let cm_20 = 1e6
meas tran cm_20 find cm2 at=$&ts
if cm_20 > 1e5
  let failed = 1
end
let drift = (cm_20 - cm_16)*1e3
echo "note: output common mode at the end of the settling cycles $&cm_20 V, moved $&drift mV over the four cycles before"

* x2 at the end of each PH1 of the measurement, when the summer takes it
let x2_end = vector(27)
let k = 0
while k < 27
  let ts = 0.1e-6 + (k + 20)*period + 1.845e-6
  let x2_at = 1e6
  meas tran x2_at find x2 at=$&ts
  if x2_at > 1e5
    let failed = 1
  end
  let x2_end[k] = x2_at
  let k = k + 1
end

* gain over the four 0.33 V steps
let x1_at = 1e6
let ts = 0.1e-6 + 23*period + 1.845e-6
meas tran x1_at find x1 at=$&ts
if x1_at > 1e5
  let failed = 1
end
let a2 = (x2_end[5] - x2_end[1])/(4*x1_at)

* the four state inversions
* x2 before each edge is taken at the end of PH2, because Cint2 floats in the gap that follows.
let cycles = vector(4)
let cycles[0] = 6
let cycles[1] = 7
let cycles[2] = 12
let cycles[3] = 13
let before = vector(4)
let after = vector(4)
let k = 0
while k < 4
  let ts = (cycles[k] + 20)*period - 30e-9
  let x2_at = 1e6
  meas tran x2_at find x2 at=$&ts
  if x2_at > 1e5
    let failed = 1
  end
  let before[k] = x2_at
  let k = k + 1
end
let after[0] = x2_end[6]
let after[1] = x2_end[7]
let after[2] = x2_end[12]
let after[3] = x2_end[13]
* Each direction is read from both signs of x2: after = -(1 - eps) before + offset,
* so eps is the part of the loss that scales with x2. The model takes the direction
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
let a2b = after[2]
let b3 = before[3]
let a3 = after[3]
echo "note: x2 before and after each inversion: straight to cross $&b0 to $&a0 V and $&b2 to $&a2b V, cross to straight $&b1 to $&a1 V and $&b3 to $&a3 V"
echo "note: loss proportional to x2 $&eps_sc % straight to cross, $&eps_cs % cross to straight; offsets $&offset_sc and $&offset_cs mV"

* settling after the first inversion: last exit from 0.1% of the value the summer takes
let chop_edge = 1
meas tran chop_edge when v(chop_sys)=0.9 rise=1
if chop_edge > 1e-3
  let failed = 1
end
let x2_after = x2_end[6]
let x2_error = abs(x2 - x2_after) - 1e-3*abs(x2_after)
let ph1_end = 0.1e-6 + 26*period + 1.845e-6
let settled = 1
meas tran settled when x2_error=0 fall=last from=$&chop_edge to=$&ph1_end
if settled > 1e-3
  let failed = 1
end
let settle = (settled - chop_edge)*1e6

* linear swing: x2 must stay within 1% of the line that the first of the 0.55 V steps sets
* The steps end near 1.45 V, so a figure there is a lower bound.
let step = x2_end[14] - x2_end[13]
let swing = abs(x2_end[13])
let linear = 1
let k = 14
while k < 27
  let ideal = x2_end[13] + (k - 13)*step
  let bound = 0.01*abs(ideal)
  if bound < 1e-3
    let bound = 1e-3
  end
  if abs(x2_end[k] - ideal) > bound
    let linear = 0
  end
  if linear > 0.5
    if abs(x2_end[k]) > swing
      let swing = abs(x2_end[k])
    end
  end
  let k = k + 1
end

if failed > 0.5
  echo "note: a measurement found nothing, no figures printed"
else
  echo "a2 = $&a2"
  echo "x2_swing_v = $&swing"
  echo "x2_inversion_error_pct = $&inversion_error"
  echo "x2_settle_us = $&settle"
end
.endc
.end
