Myschop modulator and demodulator at a DC input
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_well.spice
.include cells/tgate_tied.spice
.include cells/inverter.spice
.include cells/nonoverlap.spice
.include cells/bias.spice
.include cells/ota1.spice
.include cells/integrator1.spice
.include cells/ota2.spice
.include cells/integrator2.spice
.include cells/summer.spice
.include cells/comparator.spice
.include cells/modulator.spice
.include benches/lib/phases.spice

* input and run parameters
* vin_mv is the DC input. over_mv replaces it from cycle over_start for over_cycles
* cycles, and sine_mv adds a sine of sine_period cycles (500 Hz at 512) that starts at
* sine_phase degrees (-90, its negative peak). window is the first PH1 rise of the
* 192-cycle decoding window: 33, or 225 after an overload.
.param vin_mv=100 over_mv={vin_mv} over_start=60 over_cycles=50 sine_mv=0 sine_period=512 sine_phase=-90 window=33
.param vicm=0.9 rsource=1000 tclk_s=3.906u

* simulator settings, chosen against a tight run on the loop's decisions
* chgtol stays at its default: at 1e-13 the truncation-error test cannot see a latch node
* of a few fF, and a latch could land in its other state within one long step.
* Device bypass is off: at the hot, fast crossings one long step with bypassed devices
* flipped the locked latches, which no circuit path can do. Without it the run takes
* about 1.2 times as long (ff_hot, 1648 s against 1383 s, the same decisions).
.param sim_reltol=5e-4 sim_chgtol=1e-14 sim_bypass=0 sim_step=250n

* supplies and bench references
* The references and common-mode levels come through 1 kOhm with 100 pF of
* decoupling at each pin, the source that the datasheet asks for.
VDD vdd 0 {vdd}
VREFP refp_source 0 1.5
RREFP refp_source refp 1k
CREFP refp 0 100p
VREFN refn_source 0 0.3
RREFN refn_source refn 1k
CREFN refn 0 100p
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
CVCMI vcmi 0 100p
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
CVCMO vcmo 0 100p
IBIAS 0 ibias 2u

* input, through rsource a line
VINP inp_dc 0 {vicm+vin_mv*0.5m}
VINOVERP inp_over inp_dc PULSE(0 {(over_mv-vin_mv)*0.5m} {100n+(over_start-1)*tclk_s+50n} 1n 1n {over_cycles*tclk_s} 1)
VINSINEP inp_s inp_over SIN(0 {sine_mv*0.5m} {1/(sine_period*tclk_s)} 0 0 {sine_phase})
VINN inn_dc 0 {vicm-vin_mv*0.5m}
VINOVERN inn_over inn_dc PULSE(0 {-(over_mv-vin_mv)*0.5m} {100n+(over_start-1)*tclk_s+50n} 1n 1n {over_cycles*tclk_s} 1)
VINSINEN inn_s inn_over SIN(0 {-sine_mv*0.5m} {1/(sine_period*tclk_s)} 0 0 {sine_phase})
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}

* clock and reset
* RST_N rises in the gap before the 33rd PH1 rise, so that the 192-cycle
* window that follows the 32 settling cycles starts on a system-chop edge.
XPH ph1 ph2 vdd 0 phases
VRST rst_n 0 PWL(0 0 {100n+32*tclk_s-50n} 0 {100n+32*tclk_s-49n} {vdd})

* step limit while the comparator holds its decision
* The corners of this source are breakpoints every nanosecond from 12 to 70 ns after
* PH1 falls, which keeps every step there under about 0.5 ns. With steps of 2 to 3 ns
* the trapezoidal solution let the locked NAND latch jump to its other state as the
* summer's plates opened (design notes, "Locked latches that moved in one step").
VSTEP steplimit 0 PWL(
+ 0 0 {tgap+tph+12n} 0 {tgap+tph+13n} 1 {tgap+tph+14n} 0 {tgap+tph+15n} 1 {tgap+tph+16n} 0
+ {tgap+tph+17n} 1 {tgap+tph+18n} 0 {tgap+tph+19n} 1 {tgap+tph+20n} 0 {tgap+tph+21n} 1 {tgap+tph+22n} 0
+ {tgap+tph+23n} 1 {tgap+tph+24n} 0 {tgap+tph+25n} 1 {tgap+tph+26n} 0 {tgap+tph+27n} 1 {tgap+tph+28n} 0
+ {tgap+tph+29n} 1 {tgap+tph+30n} 0 {tgap+tph+31n} 1 {tgap+tph+32n} 0 {tgap+tph+33n} 1 {tgap+tph+34n} 0
+ {tgap+tph+35n} 1 {tgap+tph+36n} 0 {tgap+tph+37n} 1 {tgap+tph+38n} 0 {tgap+tph+39n} 1 {tgap+tph+40n} 0
+ {tgap+tph+41n} 1 {tgap+tph+42n} 0 {tgap+tph+43n} 1 {tgap+tph+44n} 0 {tgap+tph+45n} 1 {tgap+tph+46n} 0
+ {tgap+tph+47n} 1 {tgap+tph+48n} 0 {tgap+tph+49n} 1 {tgap+tph+50n} 0 {tgap+tph+51n} 1 {tgap+tph+52n} 0
+ {tgap+tph+53n} 1 {tgap+tph+54n} 0 {tgap+tph+55n} 1 {tgap+tph+56n} 0 {tgap+tph+57n} 1 {tgap+tph+58n} 0
+ {tgap+tph+59n} 1 {tgap+tph+60n} 0 {tgap+tph+61n} 1 {tgap+tph+62n} 0 {tgap+tph+63n} 1 {tgap+tph+64n} 0
+ {tgap+tph+65n} 1 {tgap+tph+66n} 0 {tgap+tph+67n} 1 {tgap+tph+68n} 0 {tgap+tph+69n} 1 {tgap+tph+70n} 0
+ {tclk} 0
+ ) r=0
RSTEP steplimit 0 1k

* logic in Icarus through d_cosim
ABRIDGE_IN [ph1 rst_n q] [ph1_d rst_n_d q_d] bridge_in
* One threshold and no unknown band: an input that a time step catches
* between two thresholds goes 0, X, 1, and Icarus takes each step as a
* rising edge, so PH1 would count twice.
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ALOGIC [ph1_d rst_n_d q_d] [chop_ota_d chop_sys_d dout_d] chop_logic
.model chop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chop_timing.vvp"]
ABRIDGE_OUT [chop_ota_d chop_sys_d dout_d] [chop_ota chop_sys dout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

XDUT inp inn refp refn vcmi vcmo ibias ph1 ph2 chop_ota chop_sys q vdd 0 modulator

* start from the operating point with both integrators at rest and the latch set
* Only nets that integrator1's layout labels are set there; its Cint1 plates follow
* through the switches that are on at the start.
.ic v(xdut.xint1.sump)=0.6 v(xdut.xint1.sumn)=0.6 v(xdut.x1p)=0.9 v(xdut.x1n)=0.9
.ic v(xdut.xint2.sump)=0.6 v(xdut.xint2.sumn)=0.6 v(xdut.x2p)=0.9 v(xdut.x2n)=0.9
.ic v(xdut.xint2.int_a_sum)=0.6 v(xdut.xint2.int_b_sum)=0.6 v(xdut.xint2.int_a_out)=0.9 v(xdut.xint2.int_b_out)=0.9
.ic v(xdut.d)={vdd} v(xdut.db)=0

* estimated wire loads
CWQ q 0 5f
CWX1P xdut.x1p 0 10f
CWX1N xdut.x1n 0 10f
CWX2P xdut.x2p 0 10f
CWX2N xdut.x2n 0 10f
CWUP xdut.ucp 0 10f
CWUN xdut.ucn 0 10f
CWSP xdut.sump 0 3f
CWSN xdut.sumn 0 3f

.option klu
.csparam vmid={vdd/2}
.csparam tclk={tclk_s}
.csparam window={window}
.csparam tstop={100n+(window+191)*tclk_s+300n}
.csparam sim_reltol={sim_reltol}
.csparam sim_chgtol={sim_chgtol}
.csparam sim_bypass={sim_bypass}
.csparam sim_step={sim_step}

.control
set num_threads=1
* ngspice drops trtol to 1 for any XSPICE device; the bridges here need no
* more than the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option reltol=$&sim_reltol chgtol=$&sim_chgtol bypass=$&sim_bypass
save ph1 ph2 dout xdut.chop_ota_b xdut.chop_sys_b xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.sump xdut.sumn xdut.d vdd#branch
tran 10n $&tstop 0 $&sim_step

* window: the 192 cycles from PH1 rise number window
let tstart = 100n + (window - 1)*tclk
let tstop = 100n + (window + 191)*tclk
let ivdd = 1e30
meas tran ivdd avg vdd#branch from=$&tstart to=$&tstop

* first chop edges at integrator1's ports against the PH2 fall before them
* RST_N lifts before PH1 rise 33, so CHOP_OTA first moves at rise 44 and
* CHOP_SYS at rise 128; the PH2 falls before them are numbers 43 and 127.
* The switch drivers inside integrator1 only add to these delays.
let tota = 1e30
let tsys = 1e30
let ph2ota = 1e30
let ph2sys = 1e30
meas tran tota when v(xdut.chop_ota_b)=$&vmid rise=1
meas tran tsys when v(xdut.chop_sys_b)=$&vmid rise=1
meas tran ph2ota when v(ph2)=$&vmid fall=43
meas tran ph2sys when v(ph2)=$&vmid fall=127

if ivdd > 1e29 or tota > 1e29 or tsys > 1e29 or ph2ota > 1e29 or ph2sys > 1e29
  echo "modulator bench: a measure failed, no figures printed"
else
  let supply_ua = -ivdd*1e6
  let chop_delay_ns = min(tota - ph2ota, tsys - ph2sys)*1e9
  echo "supply_ua = $&supply_ua"
  echo "chop_delay_ns = $&chop_delay_ns"
end
wrdata modulator_dout.txt v(ph1) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) v(xdut.d)
.endc
.end
