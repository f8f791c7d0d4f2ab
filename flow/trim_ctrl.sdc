current_design trim_ctrl

# virtual clock of the later calibration register
create_clock -name trim_clock -period 100

# trim word from that register, taps to the analog cell's switch drivers
set_input_delay -max 20 -clock trim_clock [all_inputs]
set_input_delay -min 0 -clock trim_clock [all_inputs]
set_output_delay -max 20 -clock trim_clock [all_outputs]
set_output_delay -min 0 -clock trim_clock [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# each tap drives one small inverter in the analog cell, and the rest is margin for the wire to it
set_load 0.02 [all_outputs]

# the specification's 5% derate at both corners: late paths 5% slower for setup, early paths 5%
# faster for hold
set_timing_derate -late 1.05
set_timing_derate -early 0.95
