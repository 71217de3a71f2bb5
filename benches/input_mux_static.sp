input multiplexer, static: on-resistance over the common-mode range and off-channel leakage
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/input_mux.spice
.include cells/inverter.spice
.include cells/tgate_lvt.spice

* The DC sweeps run on this copy alone. In one deck with the switching copies
* and their sampling loads every DC point also solved those, and took about
* three times as long.

* supplies and static select lines through kit buffers
VDD vdd 0 {vdd}
VSON sel_on_source 0 {vdd}
VSOFF sel_off_source 0 0
XBSON sel_on_source 0 0 vdd vdd sel_on sky130_fd_sc_hd__buf_2
XBSOFF sel_off_source 0 0 vdd vdd sel_off sky130_fd_sc_hd__buf_2

* static copy for leakage and on-resistance, channel 0 selected
* Every line is driven through 10 kOhm. The off channels' P lines sit at 1.5 V
* and their N lines at 0.3 V, so the off gates leak in opposite senses on the
* two sides. IRP and IRN push 1 uA back through the selected switches for
* the on-resistance and are zero for the leakage.
VSEL sel_level 0 0.9
VDIFF selp_level sel_level 0
VOFFP offp_level 0 1.5
VOFFN offn_level 0 0.3
RS0P selp_level s0p 10k
RS0N sel_level s0n 10k
RS1P offp_level s1p 10k
RS1N offn_level s1n 10k
RS2P offp_level s2p 10k
RS2N offn_level s2n 10k
RS3P offp_level s3p 10k
RS3N offn_level s3n 10k
XS s0p s0n s1p s1n s2p s2n s3p s3n sp sn sel_on sel_off sel_off sel_off vdd 0 input_mux
IRP 0 sp 0
IRN 0 sn 0

.control
set num_threads=1

* leakage
* The selected channel sits at 0.3, 0.9 and 1.5 V with no differential input.
* Then it carries +200 mV at 0.9 V, and the off channels move from its own
* levels (index 2) to 1.5 and 0.3 V (index 1).
dc VSEL 0.3 1.5 0.6
let leak_levels = vecmax(abs(v(sp) - v(sn)))*1e6
echo "note: leakage error $&leak_levels uV at worst with the selected channel at 0.3, 0.9 and 1.5 V"
set leak_worst = "$&leak_levels"
alter VSEL dc = 0.8
alter VDIFF dc = 0.2
dc VOFFP 1.0 1.5 0.5 VOFFN 0.3 0.8 0.5
let out = v(sp) - v(sn)
let leak_signal = abs(out[1] - out[2])*1e6
echo "note: leakage error $&leak_signal uV with +200 mV selected at 0.9 V"
if leak_signal > $leak_worst
  set leak_worst = "$&leak_signal"
end
echo "leakage_error_uv = $leak_worst"

* on-resistance
alter VDIFF dc = 0
alter VOFFP dc = 1.5
alter VOFFN dc = 0.3
alter IRP dc = 1u
alter IRN dc = 1u
dc VSEL 0.3 1.5 0.01
let ron_p = (v(sp) - v(s0p))/1u/1e3
let ron_n = (v(sn) - v(s0n))/1u/1e3
let ron_p_max = vecmax(ron_p)
let ron_n_max = vecmax(ron_n)
let ron = ron_p_max
if ron_n_max > ron
  let ron = ron_n_max
end
echo "note: worst on-resistance $&ron_p_max kOhm on the P line, $&ron_n_max kOhm on the N line"
echo "ron_kohm = $&ron"
.endc
.end
