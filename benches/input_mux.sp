input multiplexer into the sampling input of integrator1: crosstalk, settling and break-before-make
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/lib/phases.spice
.include cells/input_mux.spice
.include cells/inverter.spice
.include cells/tgate_lvt.spice
.include cells/tgate_well.spice

* integrator1's input side
* System chopper in its straight state, Cs of 2 pF a side with cross-coupled
* top plates, and the phase drivers and sizes of integrator1. The summing
* nodes are tied to VCMI, where the OTA holds them.
.subckt input_side INP INN VCMI PH1 PH2 VDD VSS
XPH1B PH1 ph1b VDD VSS inverter wn=1 wp=2
XPH2B PH2 ph2b VDD VSS inverter wn=1 wp=2
XD1A PH1 ph1_d1 VDD VSS inverter
XCD1A ph1_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD1B ph1_d1 ph1_d2 VDD VSS inverter
XCD1B ph1_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD1C ph1_d2 ph1db VDD VSS inverter wn=1 wp=2
XD1D ph1db ph1d VDD VSS inverter wn=1 wp=2
XD2A PH2 ph2_d1 VDD VSS inverter
XCD2A ph2_d1 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD2B ph2_d1 ph2_d2 VDD VSS inverter
XCD2B ph2_d2 VSS sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XD2C ph2_d2 ph2db VDD VSS inverter wn=1 wp=2
XD2D ph2db ph2d VDD VSS inverter wn=1 wp=2

XSYS1 INP UCP VDD VSS VDD VSS tgate_well wn=16 wp=48
XSYS2 INN UCN VDD VSS VDD VSS tgate_well wn=16 wp=48
XSYS3 INP UCN VSS VDD VDD VSS tgate_well wn=16 wp=48
XSYS4 INN UCP VSS VDD VDD VSS tgate_well wn=16 wp=48
CWUCP UCP VSS 5f
CWUCN UCN VSS 5f

XSTA1 UCP cs_top_a ph1d ph1db VDD VSS tgate_well wn=12 wp=32
XSTA2 UCN cs_top_a ph2d ph2db VDD VSS tgate_well wn=12 wp=32
XSTB1 UCN cs_top_b ph1d ph1db VDD VSS tgate_well wn=12 wp=32
XSTB2 UCP cs_top_b ph2d ph2db VDD VSS tgate_well wn=12 wp=32
XSBA1 cs_bot_a VCMI PH1 ph1b VDD VSS tgate_lvt wn=2 wp=4
XSBA2 cs_bot_a VCMI PH2 ph2b VDD VSS tgate_lvt wn=2 wp=4
XSBB1 cs_bot_b VCMI PH1 ph1b VDD VSS tgate_lvt wn=2 wp=4
XSBB2 cs_bot_b VCMI PH2 ph2b VDD VSS tgate_lvt wn=2 wp=4
XCSA1 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA2 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA3 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSA4 cs_top_a cs_bot_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB1 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB2 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB3 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSB4 cs_top_b cs_bot_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends input_side

* supplies and clocks
VDD vdd 0 {vdd}
XPH ph1 ph2 vdd 0 phases

* select lines through kit buffers
* Each select edge comes 3 ns after PH1 rises, as from a register on PH1.
* Channel 1 rises 20 ns before channel 0 falls, and channel 2 rises with the
* fall of channel 1. The decoder's idle cycle between two channels would add
* a whole cycle to either gap, so it is not run.
.param tsel=3n
.param t01={tgap+tclk+tsel} t12={tgap+2*tclk+tsel}
VS0 sel0_source 0 PWL(0 {vdd} {t01-0.5n} {vdd} {t01+0.5n} 0)
VS1 sel1_source 0 PWL(0 0 {t01-20.5n} 0 {t01-19.5n} {vdd} {t12-0.5n} {vdd} {t12+0.5n} 0)
VS2 sel2_source 0 PWL(0 0 {t12-0.5n} 0 {t12+0.5n} {vdd})
VS3 sel3_source 0 0
XBS0 sel0_source 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
XBS1 sel1_source 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
XBS2 sel2_source 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
XBS3 sel3_source 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
VSON sel_on_source 0 {vdd}
VSOFF sel_off_source 0 0
XBSON sel_on_source 0 0 vdd vdd sel_on sky130_fd_sc_hd__buf_2
XBSOFF sel_off_source 0 0 vdd vdd sel_off sky130_fd_sc_hd__buf_2

* switching mux, four full-scale channels through 1 kOhm a line
* Common modes 0.9, 0.4, 1.4 and 0.9 V, differential +200, -200, +200 and -200 mV.
VA0P a0p_source 0 1.0
VA0N a0n_source 0 0.8
VA1P a1p_source 0 0.3
VA1N a1n_source 0 0.5
VA2P a2p_source 0 1.5
VA2N a2n_source 0 1.3
VA3P a3p_source 0 0.8
VA3N a3n_source 0 1.0
RA0P a0p_source a0p 1k
RA0N a0n_source a0n 1k
RA1P a1p_source a1p 1k
RA1N a1n_source a1n 1k
RA2P a2p_source a2p 1k
RA2N a2n_source a2n 1k
RA3P a3p_source a3p 1k
RA3N a3n_source a3n 1k
XA a0p a0n a1p a1n a2p a2n a3p a3n ap an sel0 sel1 sel2 sel3 vdd 0 input_mux
CWAP ap 0 10f
CWAN an 0 10f
VVCMIA vcmia_source 0 0.6
RVCMIA vcmia_source vcmia 1k
XSA ap an vcmia ph1 ph2 vdd 0 input_side

* crosstalk pair, channel 0 selected at 0.9 V with no differential input
* Channel 1 of the victim steps by 200 mV differential in the middle of a PH1
* and back 40 ns before the end of the next PH2, where the coupled edge has
* not yet settled. The reference copy sees no step, so the difference of
* their sampled charges is the crosstalk alone.
.param tup={tgap+tclk+1u} tdown={2*tclk-40n}
VB1P b1p_source 0 PWL(0 0.9 {tup} 0.9 {tup+10n} 1.0 {tdown} 1.0 {tdown+10n} 0.9)
VB1N b1n_source 0 PWL(0 0.9 {tup} 0.9 {tup+10n} 0.8 {tdown} 0.8 {tdown+10n} 0.9)
VMID mid_source 0 0.9
RB0P mid_source b0p 1k
RB0N mid_source b0n 1k
RB1P b1p_source b1p 1k
RB1N b1n_source b1n 1k
RB2P mid_source b2p 1k
RB2N mid_source b2n 1k
RB3P mid_source b3p 1k
RB3N mid_source b3n 1k
XB b0p b0n b1p b1n b2p b2n b3p b3n bp bn sel_on sel_off sel_off sel_off vdd 0 input_mux
CWBP bp 0 10f
CWBN bn 0 10f
VVCMIB vcmib_source 0 0.6
RVCMIB vcmib_source vcmib 1k
XSB bp bn vcmib ph1 ph2 vdd 0 input_side

RC0P mid_source c0p 1k
RC0N mid_source c0n 1k
RC1P mid_source c1p 1k
RC1N mid_source c1n 1k
RC2P mid_source c2p 1k
RC2N mid_source c2n 1k
RC3P mid_source c3p 1k
RC3N mid_source c3n 1k
XC c0p c0n c1p c1n c2p c2n c3p c3n cp cn sel_on sel_off sel_off sel_off vdd 0 input_mux
CWCP cp 0 10f
CWCN cn 0 10f
VVCMIC vcmic_source 0 0.6
RVCMIC vcmic_source vcmic 1k
XSC cp cn vcmic ph1 ph2 vdd 0 input_side

.control
set num_threads=1

* transient: settling, break-before-make and crosstalk
* On-resistance and leakage are DC figures, measured by benches/input_mux_static.sp
* on a static copy alone.
option reltol=1e-4
save v(ph1) v(ph2)
+ v(xa.en0) v(xa.enb0) v(xa.en1) v(xa.enb1) v(xa.en2) v(xa.enb2)
+ v(xa.shn0) v(xa.shp0) v(xa.shn1) v(xa.shp1)
+ v(xsa.cs_top_a) v(xsa.cs_top_b) v(xsa.cs_bot_a) v(xsa.cs_bot_b)
+ v(xsb.cs_top_a) v(xsb.cs_top_b) v(xsb.cs_bot_a) v(xsb.cs_bot_b)
+ v(xsc.cs_top_a) v(xsc.cs_top_b) v(xsc.cs_bot_a) v(xsc.cs_bot_b)
tran 0.5n 11.72u 0 10n

let tclk = 3.906u
let sa = (v(xsa.cs_top_a) - v(xsa.cs_bot_a)) - (v(xsa.cs_top_b) - v(xsa.cs_bot_b))
let sb = (v(xsb.cs_top_a) - v(xsb.cs_bot_a)) - (v(xsb.cs_top_b) - v(xsb.cs_bot_b))
let sc = (v(xsc.cs_top_a) - v(xsc.cs_bot_a)) - (v(xsc.cs_top_b) - v(xsc.cs_bot_b))

* break-before-make
* A channel is open once its nfet gates are below 0.3 V and its pfet gates
* above 1.5 V, so no device has gate drive anywhere in the 0.3 to 1.5 V range.
meas tran t_en0_open when v(xa.en0)=0.3 fall=1
meas tran t_enb0_open when v(xa.enb0)=1.5 rise=1
meas tran t_en1_close when v(xa.en1)=0.3 rise=1
meas tran t_enb1_close when v(xa.enb1)=1.5 fall=1
meas tran t_en1_open when v(xa.en1)=0.3 fall=1
meas tran t_enb1_open when v(xa.enb1)=1.5 rise=1
meas tran t_en2_close when v(xa.en2)=0.3 rise=1
meas tran t_enb2_close when v(xa.enb2)=1.5 fall=1
let open0 = t_en0_open
if t_enb0_open > open0
  let open0 = t_enb0_open
end
let close1 = t_en1_close
if t_enb1_close < close1
  let close1 = t_enb1_close
end
let open1 = t_en1_open
if t_enb1_open > open1
  let open1 = t_enb1_open
end
let close2 = t_en2_close
if t_enb2_close < close2
  let close2 = t_enb2_close
end
let bbm01 = (close1 - open0)*1e9
let bbm12 = (close2 - open1)*1e9
let bbm = bbm01
if bbm12 < bbm
  let bbm = bbm12
end
let open_delay = (open0 - 4.009u)*1e9
let close_delay = (close2 - 7.915u)*1e9
echo "note: both channels open for $&bbm01 ns from 0 to 1 with the new select early, $&bbm12 ns from 1 to 2 with both together"
echo "note: channel 0 open $&open_delay ns after its select falls, channel 2 closed $&close_delay ns after its select rises"
echo "bbm_margin_ns = $&bbm"

* shunt order
* Channel 0's shunt must close only after its series gates open, and channel
* 1's must open before its series gates close.
meas tran t_shn0_close when v(xa.shn0)=0.3 rise=1
meas tran t_shp0_close when v(xa.shp0)=1.5 fall=1
meas tran t_shn1_open when v(xa.shn1)=0.3 fall=1
meas tran t_shp1_open when v(xa.shp1)=1.5 rise=1
let shunt_close0 = t_shn0_close
if t_shp0_close < shunt_close0
  let shunt_close0 = t_shp0_close
end
let shunt_open1 = t_shn1_open
if t_shp1_open > shunt_open1
  let shunt_open1 = t_shp1_open
end
let shunt_gap0 = (shunt_close0 - open0)*1e9
let shunt_gap1 = (close1 - shunt_open1)*1e9
echo "note: channel 0 shunt closes $&shunt_gap0 ns after its series gates open, channel 1 shunt opens $&shunt_gap1 ns before its series gates close"

* settling in the PH2 after each channel has been selected
* The time constant comes from the last crossings of 10 % and 1 % of the
* 400 mV step on the sampled differential charge.
let tau_worst = 0
foreach cycle 0 1 2
  let t_begin = 2*100n + 1.853u + $cycle*tclk
  let t_sample = t_begin + 1.853u - 10n
  let t_before = t_begin - 100n - 10n
  let s_end = 1e3
  let s_start = 1e3
  let t10 = 1
  let t1 = 1
  meas tran s_end find sa at=$&t_sample
  meas tran s_start find sa at=$&t_before
  let step = abs(s_end - s_start)
  let error = abs(sa - s_end)
  let level10 = 0.1*step
  let level1 = 0.01*step
  meas tran t10 when error=$&level10 fall=last from=$&t_begin to=$&t_sample
  meas tran t1 when error=$&level1 fall=last from=$&t_begin to=$&t_sample
  if s_end ge 1e3 or s_start ge 1e3 or t10 ge 1 or t1 ge 1
    echo "note: settling not measured in cycle $cycle"
    let tau_worst = 1e3
  end
  let tau = (t1 - t10)/ln(10)*1e9
  echo "note: cycle $cycle, sampled $&s_end V, step $&step V, tau $&tau ns"
  if tau > tau_worst
    let tau_worst = tau
  end
end
echo "input_tau_ns = $&tau_worst"

* crosstalk
* Samples are taken 10 ns before the bottom plates open, at the end of PH2
* before the step and of the next three phases after it.
let t_ref = 2*100n + 2*1.853u - 10n
meas tran sb_ref find sb at=t_ref
meas tran sc_ref find sc at=t_ref
let xt_ref = abs(sb_ref - sc_ref)*1e6
let xt = 0
foreach moment 5.849u 7.802u 9.755u
  let sb_at = 1e3
  let sc_at = 1e3
  meas tran sb_at find sb at=$moment
  meas tran sc_at find sc at=$moment
  let xt_at = abs(sb_at - sc_at)*1e6
  echo "note: crosstalk $&xt_at uV at $moment"
  if xt_at > xt
    let xt = xt_at
  end
end
echo "note: victim against reference $&xt_ref uV before the step"
echo "crosstalk_uv = $&xt"
.endc
.end
