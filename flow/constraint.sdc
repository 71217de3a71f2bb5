# Constraints of the logic

# PH1 at 256 kHz, high for 1.853 us
set clk_period 3906.25
set ph1_high 1853.125
create_clock -name ph1 -period $clk_period -waveform [list 0 $ph1_high] [get_ports ph1]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# Q moves only after PH1 falls and has settled 20 ns later (25 ns allowed
# here). We count it from the rising edge, because the flow recreates the
# clock without its waveform at global routing, and a delay from the falling
# edge would then move by 100 ns.
set_input_delay -clock ph1 -max [expr $ph1_high + 25.0] [get_ports q]
set_input_delay -clock ph1 -min $ph1_high [get_ports q]

# microcontroller, within a quarter period of PH1 rising
set_input_delay -clock ph1 -max 976 [get_ports {rst_n channel[*]}]
set_input_delay -clock ph1 -min 0 [get_ports {rst_n channel[*]}]

# CHOP_SYS must be at its pin within 8 ns of PH1 rising at the PH1 pin,
# because integrator2 floats Cint2 only until about 10 ns into PH1. CHOP_OTA
# and SEL are held to the same bound. The output delay sets it, so a miss
# shows as negative setup slack.
set switch_outputs [get_ports {chop_sys chop_ota sel[*]}]
set_output_delay -clock ph1 -max [expr $clk_period - 8.0] $switch_outputs
set_output_delay -clock ph1 -min 0 $switch_outputs

# microcontroller, half a period
set mcu_outputs [get_ports {dout sinc3_word[*] sinc3_strobe}]
set_output_delay -clock ph1 -max 1953 $mcu_outputs
set_output_delay -clock ph1 -min 0 $mcu_outputs
