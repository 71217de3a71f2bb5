ota1 and switch noise in the integrating phase, both chop states
.include cells/ota1.spice
.include cells/bias.spice
.include cells/tgate.spice
.include cells/tgate_lvt.spice
.include cells/tgate_well.spice

* supplies and references
* The bench's source resistors are noiseless: their noise is the source's, not the modulator's.
VDD vdd 0 {vdd}
VVCMO vcmo_source 0 0.9
RVCMO vcmo_source vcmo 1k noisy=0
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 1k noisy=0
VREFP refp 0 1.5
VREFN refn 0 0.3
VU u_source 0 0.9
VUD u_source u_shift dc 0 ac 1
RUP u_shift u_line_p 1k noisy=0
RUN u_source u_line_n 1k noisy=0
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
XSYSP u_line_p ucp straight straightb vdd 0 tgate_well wn=16 wp=48
XSYSN u_line_n ucn straight straightb vdd 0 tgate_well wn=16 wp=48

* Cs, cross-coupled
XSTOPP1 ucp cs_top_p ph1 ph1b vdd 0 tgate_well wn=12 wp=32
XSTOPP2 ucn cs_top_p ph2 ph2b vdd 0 tgate_well wn=12 wp=32
XSTOPN1 ucn cs_top_n ph1 ph1b vdd 0 tgate_well wn=12 wp=32
XSTOPN2 ucp cs_top_n ph2 ph2b vdd 0 tgate_well wn=12 wp=32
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
* with its pair cut off. cmfb takes NBIAS plus the output's common-mode error, the level that the
* switched-capacitor CMFB settles to.
BDCP hold_p 0 V = v(vcmi) - 0.5*(v(outp) - v(outn))
VOFFSET shift_p hold_p 0
LDCP shift_p sump 1e12
BDCN hold_n 0 V = v(vcmi) + 0.5*(v(outp) - v(outn))
LDCN hold_n sumn 1e12
BCM cm_hold 0 V = max(0, min(v(vdd), v(nbias) + 0.5*(v(outp)+v(outn)) - v(vcmo)))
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

* charge left on Cs and Cref when PH2 ends, in x1 terms
* The voltage across each Cs and Cref when its bottom plate opens stays as charge, so the
* x1 error of one cycle is (Cs v(Cs) + Cref v(Cref))/Cint1, differential. The B source only
* reads the plates for the noise analysis.
BX1ERR x1_error 0 V = (2*(v(cs_bot_p) - v(cs_top_p) - v(cs_bot_n) + v(cs_top_n))
+ + (v(ref_bot_p) - v(ref_top_p) - v(ref_bot_n) + v(ref_top_n)))/4
BKELVIN kelvin 0 V = temper + 273.15

.control
set num_threads=1
op
let tk = v(kelvin)
set kelvin = "$&tk"
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
setplot const
let tk = $kelvin

let fs = 256e3
let fchop = fs/48
let osr = fs/2/600
let kb = 1.380649e-23
let cs = 2e-12
let cref = 1e-12
let cint = 4e-12
set worst_white = 0
set worst_flicker = 0

foreach state 0 1
  if $state eq 1
    alter VCHOP dc = $vdd_level
    alter VCHOPB dc = 0
  else
    alter VCHOP dc = 0
    alter VCHOPB dc = $vdd_level
  end
  noise v(x1_error) VUD dec 40 1 100g
  setplot previous
  let f = real(frequency)
  let s = onoise_spectrum^2
  let n = length(f)

  * white part: the spectrum above the inner chop frequency, and flat below it
  * flicker part: what chopping leaves in band, sum over odd k of (2/(pi k))^2 S(k fchop)
  let white = 0
  let flicker = 0
  let s_white = 0
  let k = 1
  while k < n
    let fa = f[k-1]
    let fb = f[k]
    if fb > fchop
      let white = white + 0.5*(s[k-1] + s[k])*(fb - fa)
    end
    if fa < fchop and fb >= fchop
      let s_chop = s[k-1] + (s[k] - s[k-1])*(fchop - fa)/(fb - fa)
      let white = white + s_chop*fchop
    end
    if fa < 200e3 and fb >= 200e3
      let s_white = s[k-1] + (s[k] - s[k-1])*(200e3 - fa)/(fb - fa)
    end
    let k = k + 1
  end
  let harmonic = 1
  repeat 10
    let fh = harmonic*fchop
    let k = 1
    while k < n
      if f[k-1] < fh and f[k] >= fh
        let s_h = s[k-1] + (s[k] - s[k-1])*(fh - f[k-1])/(f[k] - f[k-1])
        let excess = s_h - s_white
        if excess > 0
          let flicker = flicker + (2/(pi*harmonic))^2*excess
        end
      end
      let k = k + 1
    end
    let harmonic = harmonic + 2
  end
  let white_sample_uv = sqrt(white)*1e6
  let white_band_uv = sqrt(white/osr)*1e6
  let flicker_band_uv = sqrt(flicker*600)*1e6
  let s_low = sqrt(s[40])*1e9
  let s_hi = sqrt(s_white)*1e9
  echo "note: chop state $state, x1 error $&s_low nV/rtHz at 10 Hz, $&s_hi nV/rtHz at 200 kHz"
  echo "note: chop state $state, PH2 sample $&white_sample_uv uV, in band $&white_band_uv uV white and $&flicker_band_uv uV flicker left by the chopper"
  let best = $worst_white
  if white > best
    set worst_white = "$&white"
  end
  let best = $worst_flicker
  if flicker > best
    set worst_flicker = "$&flicker"
  end
  setplot const
end
let worst_white = $worst_white
let worst_flicker = $worst_flicker

* kT/C of the PH1 sampling on both sides, in x1 terms
let ktc_cs = 2*kb*tk*cs/cint^2
let ktc_cref = 2*kb*tk*cref/cint^2
let ph2_inband_uv = sqrt(worst_white/osr)*1e6
let flicker_inband_uv = sqrt(worst_flicker*600)*1e6
let cs_ph1_inband_uv = sqrt(ktc_cs/osr)*1e6
let cref_ph1_inband_uv = sqrt(ktc_cref/osr)*1e6
let circuit_inband_uv = sqrt((worst_white + ktc_cs + ktc_cref)/osr + worst_flicker*600)*1e6
echo "ph2_inband_uv = $&ph2_inband_uv"
echo "flicker_inband_uv = $&flicker_inband_uv"
echo "cs_ph1_inband_uv = $&cs_ph1_inband_uv"
echo "cref_ph1_inband_uv = $&cref_ph1_inband_uv"
echo "circuit_inband_uv = $&circuit_inband_uv"
.endc
.end
