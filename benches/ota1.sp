ota1 loop gain, DC gain and bias in the first integrator's configuration
.include cells/ota1.spice
.include cells/bias.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice

* supplies and references
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k
VREFP refp 0 1.5
VREFN refn 0 0.3
VU u_source 0 0.9
RUP u_source u_line_p 1k
RUN u_source u_line_n 1k
IBIAS 0 nbias 2u
XBIAS nbias 0 bias

* static phases and chop states, set by alter for each configuration
VPH1 ph1 0 0
VPH1B ph1b 0 {vdd}
VPH2 ph2 0 {vdd}
VPH2B ph2b 0 0
VCHOP chop 0 0
VCHOPB chopb 0 {vdd}
VSTRAIGHT straight 0 {vdd}
VSTRAIGHTB straightb 0 0
VD d 0 {vdd}
VDB db 0 0

* amplifier, its outputs broken by the Tian probes
XDUT sump sumn ota_outp ota_outn vcmo nbias chop chopb ph1 ph1b ph2 ph2b cmfb vdd 0 ota1
VPROBEP outp ota_outp dc 0 ac 0
IPROBEP 0 outp dc 0 ac 0
VPROBEN outn ota_outn dc 0 ac 0
IPROBEN 0 outn dc 0 ac 0

* system input chopper, straight state
XSYSP u_line_p ucp straight straightb vdd 0 tgate_lvt wn=4 wp=8
XSYSN u_line_n ucn straight straightb vdd 0 tgate_lvt wn=4 wp=8

* Cs, cross-coupled
XSTOPP1 cs_top_p ucp ph1 ph1b vdd 0 tgate_lvt wn=2 wp=4
XSTOPP2 cs_top_p ucn ph2 ph2b vdd 0 tgate_lvt wn=2 wp=4
XSTOPN1 cs_top_n ucn ph1 ph1b vdd 0 tgate_lvt wn=2 wp=4
XSTOPN2 cs_top_n ucp ph2 ph2b vdd 0 tgate_lvt wn=2 wp=4
XSBOTP1 cs_bot_p vcmi ph1 ph1b vdd 0 tgate_lvt wn=2 wp=4
XSBOTP2 cs_bot_p sumn ph2 ph2b vdd 0 tgate_lvt wn=2 wp=4
XSBOTN1 cs_bot_n vcmi ph1 ph1b vdd 0 tgate_lvt wn=2 wp=4
XSBOTN2 cs_bot_n sump ph2 ph2b vdd 0 tgate_lvt wn=2 wp=4
XCSP cs_top_p cs_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=4
XCSN cs_top_n cs_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=4

* Cref, D high
XRTOPP1 ref_top_p vcmo ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XRTOPP2 ref_top_p ref_mid_p ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XRMIDP1 ref_mid_p refp d db vdd 0 tgate_lvt wn=1 wp=2
XRMIDP2 ref_mid_p refn db d vdd 0 tgate_lvt wn=1 wp=2
XRTOPN1 ref_top_n vcmo ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XRTOPN2 ref_top_n ref_mid_n ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XRMIDN1 ref_mid_n refn d db vdd 0 tgate_lvt wn=1 wp=2
XRMIDN2 ref_mid_n refp db d vdd 0 tgate_lvt wn=1 wp=2
XRBOTP1 ref_bot_p vcmi ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XRBOTP2 ref_bot_p sumn ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XRBOTN1 ref_bot_n vcmi ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XRBOTN2 ref_bot_n sump ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XCREFP ref_top_p ref_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=2
XCREFN ref_top_n ref_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=2

* Cint1 between its two choppers, straight state
XISA int_a_sum sumn straight straightb vdd 0 tgate_lvt wn=2 wp=4
XISAX int_a_sum sump straightb straight vdd 0 tgate_lvt wn=2 wp=4
XISB int_b_sum sump straight straightb vdd 0 tgate_lvt wn=2 wp=4
XISBX int_b_sum sumn straightb straight vdd 0 tgate_lvt wn=2 wp=4
XIOA int_a_out outp straight straightb vdd 0 tgate_lvt wn=3 wp=6
XIOAX int_a_out outn straightb straight vdd 0 tgate_lvt wn=3 wp=6
XIOB int_b_out outn straight straightb vdd 0 tgate_lvt wn=3 wp=6
XIOBX int_b_out outp straightb straight vdd 0 tgate_lvt wn=3 wp=6
XCINTA int_a_sum int_a_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=8
XCINTB int_b_sum int_b_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=8

* Cs2 of the second integrator
XS2TOPP cs2_top_p outp ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2TOPN cs2_top_n outn ph1 ph1b vdd 0 tgate_lvt wn=1 wp=2
XS2VCMOP cs2_top_p vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2VCMON cs2_top_n vcmo ph2 ph2b vdd 0 tgate_lvt wn=1 wp=2
XS2BOTP cs2_bot_p vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2BOTN cs2_bot_n vcmi ph1 ph1b vdd 0 tgate wn=1 wp=2
XS2SUMP cs2_bot_p vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XS2SUMN cs2_bot_n vcmi ph2 ph2b vdd 0 tgate wn=1 wp=2
XCS2P cs2_top_p cs2_bot_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2N cs2_top_n cs2_bot_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* summer x1 branch, 200 fF into the comparator side with the u and x2 branches behind it
XSUMTOPP outp sum_top_p ph1 ph1b vdd 0 tgate_lvt
XSUMTOPN outn sum_top_n ph1 ph1b vdd 0 tgate_lvt
XSUMSHORT sum_top_p sum_top_n ph2 ph2b vdd 0 tgate_lvt
XCSUMP sum_top_p sum_bot_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSUMN sum_top_n sum_bot_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRESTP sum_bot_p vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRESTN sum_bot_n vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
RSUMP sum_bot_p vcmi 1e12
RSUMN sum_bot_n vcmi 1e12

* wire loads: 10 fF on each output, 5 fF on each summing node, 3 fF on each Cint plate line
CWOUTP outp 0 10f
CWOUTN outn 0 10f
CWSUMP sump 0 5f
CWSUMN sumn 0 5f
CWIAS int_a_sum 0 3f
CWIBS int_b_sum 0 3f
CWIAO int_a_out 0 3f
CWIBO int_b_out 0 3f

* DC paths, open at AC
* Each 1e12 H inductor closes a loop at DC only. The summing nodes take VCMI plus or minus half
* the differential output, so that the differential loop is closed while their common mode stays
* at VCMI, as the charge on Cs holds it. A path from the output common mode would latch the OTA
* with its pair cut off. cmfb takes ota1's reference cmref plus the output's common-mode error,
* the level that the switched-capacitor CMFB settles to.
BDCP hold_p 0 V = v(vcmi) - 0.5*(v(outp) - v(outn))
VOFFSET shift_p hold_p 0
LDCP shift_p sump 1e12
BDCN hold_n 0 V = v(vcmi) + 0.5*(v(outp) - v(outn))
LDCN hold_n sumn 1e12
BCM cm_hold 0 V = max(0, min(v(vdd), v(xdut.cmref) + 0.5*(v(outp)+v(outn)) - v(vcmo)))
LDCCM cm_hold cmfb 1e12

* forcing capacitors for the common-mode loop, made large by alter in their own run only
CFORCECM cmfb force_cm 1e-18
VFORCECM force_cm 0 dc 0 ac 0
CFORCEP outp force_out 1e-18
CFORCEN outn force_out 1e-18
VFORCEOUT force_out 0 dc 0 ac 0
IINJECTP 0 outp dc 0 ac 0
IINJECTN 0 outn dc 0 ac 0
IINJECTCM 0 cmfb dc 0 ac 0

* tail replica
* An 8/1 pfet at the fixed tail's bias (a 2/2 nfet copy of NBIAS into an 8/1
* diode, as inside ota1), on its own supply, with its drain on a swept source.
* It gives the Vsd at which the tail current falls 1 % below its value at the
* tail's own Vsd, because no device parameter can be read on a layout.
VREPVDD rep_vdd 0 {vdd}
XREPN rep_pb nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPD rep_pb rep_pb rep_vdd rep_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREPT rep_drain rep_pb rep_vdd rep_vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VREPDRAIN rep_drain 0 0

.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* DC gain in both chop states, from the DC transfer of an offset in the DC path
set gain = 1000
foreach state 0 1
  if $state eq 1
    alter VCHOP dc = $vdd_level
    alter VCHOPB dc = 0
  else
    alter VCHOP dc = 0
    alter VCHOPB dc = $vdd_level
  end
  tf v(ota_outp, ota_outn) VOFFSET
  let out_tf = transfer_function
  set out_tf = "$&out_tf"
  tf v(sump, sumn) VOFFSET
  let adc = db(abs($out_tf/transfer_function))
  echo "note: chop state $state, DC gain $&adc dB"
  let best = $gain
  if adc < best
    set gain = "$&adc"
  end
end
alter VCHOP dc = 0
alter VCHOPB dc = $vdd_level

set dm_margin = 1000
set cm_margin = 1000
foreach phase 2 1
  if $phase eq 1
    alter VPH1 dc = $vdd_level
    alter VPH1B dc = 0
    alter VPH2 dc = 0
    alter VPH2B dc = $vdd_level
  else
    alter VPH1 dc = 0
    alter VPH1B dc = $vdd_level
    alter VPH2 dc = $vdd_level
    alter VPH2B dc = 0
  end

  * differential loop by Tian's method at the outputs
  alter VPROBEP acmag = 1
  alter VPROBEN acmag = 1
  alter VPROBEN acphase = 180
  ac dec 20 1k 1g
  set voltage_run = $curplot
  let vv = v(outp)
  let iv = -i(VPROBEP)
  alter VPROBEP acmag = 0
  alter VPROBEN acmag = 0
  alter IPROBEP acmag = 1
  alter IPROBEN acmag = 1
  alter IPROBEN acphase = 180
  ac dec 20 1k 1g
  alter IPROBEP acmag = 0
  alter IPROBEN acmag = 0
  let vi = v(outp)
  let ii = -i(VPROBEP)
  let t = -1/(1 - 1/(2*(-{$voltage_run}.iv*vi + {$voltage_run}.vv*ii) + {$voltage_run}.vv - ii))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac dm_crossover when tdb=0 fall=1
  meas ac dm_phase find tph at=$&dm_crossover
  * The unwrapped phase can start a turn off, as it does on the extracted netlist, so the
  * phase at crossover is taken into (-360, 0] before the margin.
  let pm = 180 + dm_phase - 360*(floor(dm_phase/360) + 1)
  let fc = dm_crossover/1e6
  set ugf_ph{$phase} = "$&fc"
  let best = $dm_margin
  if pm < best
    set dm_margin = "$&pm"
  end
  let t_low = tdb[0]
  echo "note: phase $phase, loop gain at 1 kHz $&t_low dB, dm crossover $&fc MHz, margin $&pm"

  * common-mode loop
  * The CMFB acts inside ota1, so no port can break it. Its return ratio follows from four
  * runs at the cmfb node g and the outputs o: H1 = vo/vg with g forced, H2 = vg/vo with
  * o forced, and the responses of vg to a current into o and into g, with the loop closed.
  alter CFORCECM = 1
  alter VFORCECM acmag = 1
  ac dec 20 1k 1g
  set force_g_run = $curplot
  let h1 = 0.5*(v(outp) + v(outn))/v(cmfb)
  alter CFORCECM = 1e-18
  alter VFORCECM acmag = 0
  alter CFORCEP = 1
  alter CFORCEN = 1
  alter VFORCEOUT acmag = 1
  ac dec 20 1k 1g
  set force_o_run = $curplot
  let h2 = v(cmfb)/(0.5*(v(outp) + v(outn)))
  alter CFORCEP = 1e-18
  alter CFORCEN = 1e-18
  alter VFORCEOUT acmag = 0
  alter IINJECTP acmag = 0.5
  alter IINJECTN acmag = 0.5
  ac dec 20 1k 1g
  set inject_o_run = $curplot
  let zgo = v(cmfb)
  alter IINJECTP acmag = 0
  alter IINJECTN acmag = 0
  alter IINJECTCM acmag = 1
  ac dec 20 1k 1g
  alter IINJECTCM acmag = 0
  let zgg = v(cmfb)
  let tcm = ({$inject_o_run}.zgo - {$force_g_run}.h1*zgg)/(zgg/{$force_o_run}.h2 - {$inject_o_run}.zgo)
  let tcmdb = db(tcm)
  let tcmph = 180/pi*cph(tcm)
  meas ac cm_crossover when tcmdb=0 fall=1
  meas ac cm_phase find tcmph at=$&cm_crossover
  let pmcm = 180 + cm_phase - 360*(floor(cm_phase/360) + 1)
  let best = $cm_margin
  if pmcm < best
    set cm_margin = "$&pmcm"
  end
  let fcm = cm_crossover/1e6
  let tcm_low = tcmdb[0]
  echo "note: phase $phase, cm loop gain at 1 kHz $&tcm_low dB, cm crossover $&fcm MHz, margin $&pmcm"
end

* bias in the integrating phase
alter VPH1 dc = 0
alter VPH1B dc = $vdd_level
alter VPH2 dc = $vdd_level
alter VPH2B dc = 0
op
let ota_ua = -i(VDD)*1e6
set ota_ua = "$&ota_ua"
let tail_vsd = v(vdd) - v(xdut.tail)
set tail_vsd = "$&tail_vsd"
echo "note: pair source $&v(xdut.tail) V, tail Vsd $&tail_vsd V, output common mode $&v(outp) V, cmfb $&v(cmfb) V, NBIAS $&v(nbias) V, cmref $&v(xdut.cmref) V"

* replica current at the tail's Vsd, then the Vsd 1 % below it by bisection
* Each op makes a new plot, so the bisection keeps its bounds in variables.
let drain = $vdd_level - $tail_vsd
alter VREPDRAIN dc = $&drain
op
let replica_at_tail = abs(i(VREPDRAIN))
set replica_at_tail = "$&replica_at_tail"
set knee_low = 0
set knee_high = $tail_vsd
repeat 12
  let vsd_try = 0.5*($knee_low + $knee_high)
  set vsd_try = "$&vsd_try"
  let drain = $vdd_level - $vsd_try
  alter VREPDRAIN dc = $&drain
  op
  let replica = abs(i(VREPDRAIN))
  if replica < 0.99*$replica_at_tail
    set knee_low = $vsd_try
  else
    set knee_high = $vsd_try
  end
end
let tail_vsd_mv = $tail_vsd*1e3
let tail_knee_mv = 0.5*($knee_low + $knee_high)*1e3
let tail_margin_mv = tail_vsd_mv - tail_knee_mv
if tail_knee_mv < 1 or tail_margin_mv < 1
  echo "note: the replica's 1 % point lies outside 0 to the tail's Vsd"
end
echo "note: replica $replica_at_tail A at the tail's Vsd, 1 % lower at Vsd $&tail_knee_mv mV"
echo "gain_db = $gain"
echo "dm_phase_margin_deg = $dm_margin"
echo "cm_phase_margin_deg = $cm_margin"
echo "ugf_ph1_mhz = $ugf_ph1"
echo "ugf_ph2_mhz = $ugf_ph2"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_knee_mv = $&tail_knee_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "ota1_ua = $ota_ua"
.endc
.end
