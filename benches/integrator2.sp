integrator2 gain, swing, state inversion and settling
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

* supplies, references and bias
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* clock and system chop
* CHOP_SYS rises 2 ns after PH1 of cycle 6 rises, as the logic would move it.
XPHASES ph1 ph2 vdd 0 phases
VCHOP chop_source 0 PWL(0 0 23.538u 0 23.539u {vdd})
XBUFCHOP chop_source 0 0 vdd vdd chop_sys sky130_fd_sc_hd__buf_2

* x1 from the bench through 1 kOhm a line, moved in the middle of PH2
* 0.33 V sampled in cycles 1 to 4, 0 in cycle 5, then 0.55 V from cycle 6
VX1P x1p_source 0 PWL(0 0.9 2.5u 0.9 2.55u 1.065 18.124u 1.065 18.174u 0.9 22.03u 0.9 22.08u 1.175)
VX1N x1n_source 0 PWL(0 0.9 2.5u 0.9 2.55u 0.735 18.124u 0.735 18.174u 0.9 22.03u 0.9 22.08u 0.625)
RX1P x1p_source x1p 1k
RX1N x1n_source x1n 1k

* device under test
XDUT x1p x1n x2p x2n vcmi vcmo nbias ph1 ph2 chop_sys vdd 0 integrator2

* next stage: the summer, its comparator input estimated at 20 fF a side, u at zero
XSUMMER u_line u_line x1p x1n x2p x2n sump sumn vcmi vcmo ph1 ph2 vdd 0 summer
VU u_source 0 0.9
RU u_source u_line 1k
CCOMPP sump 0 20f
CCOMPN sumn 0 20f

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
tran 10n 76.2u
let x2 = v(x2p) - v(x2n)
let x1 = v(x1p) - v(x1n)
let period = 3.906e-6
let failed = 0

* x2 at the end of each PH1, when the summer takes it
let x2_end = vector(20)
let k = 0
while k < 20
  let ts = 0.1e-6 + k*period + 1.845e-6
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
let ts = 0.1e-6 + 3*period + 1.845e-6
meas tran x1_at find x1 at=$&ts
if x1_at > 1e5
  let failed = 1
end
let a2 = (x2_end[5] - x2_end[1])/(4*x1_at)

* state inversion at the CHOP_SYS edge of cycle 6
* x2 before the edge is taken at the end of PH2, because Cint2 floats in the gap that follows.
let ts = 6*period - 30e-9
let x2_before = 1e6
meas tran x2_before find x2 at=$&ts
let chop_edge = 1
meas tran chop_edge when v(chop_sys)=0.9 rise=1
if x2_before > 1e5
  let failed = 1
end
if chop_edge > 1e-3
  let failed = 1
end
let x2_after = x2_end[6]
let inversion_error = 100*abs(1 + x2_after/x2_before)

* settling after the inversion: last exit from 0.1% of the value the summer takes
let x2_error = abs(x2 - x2_after) - 1e-3*abs(x2_after)
let ph1_end = 0.1e-6 + 6*period + 1.845e-6
let settled = 1
meas tran settled when x2_error=0 fall=last from=$&chop_edge to=$&ph1_end
if settled > 1e-3
  let failed = 1
end
let settle = (settled - chop_edge)*1e6

* linear swing: x2 must stay within 1% of the line that the 0.55 V steps should follow
* The steps end near 1.45 V, so a figure there is a lower bound.
let x1_big = 1e6
let ts = 0.1e-6 + 8*period + 1.845e-6
meas tran x1_big find x1 at=$&ts
if x1_big > 1e5
  let failed = 1
end
let step = a2*x1_big
let swing = abs(x2_end[6])
let linear = 1
let k = 7
while k < 20
  let ideal = x2_end[6] + (k - 6)*step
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
