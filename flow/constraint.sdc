current_design fm_ctrl

# virtual clock
# the decoder has no clock. its input-to-output paths are timed against 10 ns,
# 1 % of the 1 us wake-up limit, so its settling adds nothing to the wake-up time.
set period 10.0
create_clock -name virtual -period $period

# host side
# pd and trim are driven from outside the macro. 2 ns is left for their driver
# and the route to the macro's pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock virtual -max 2.0 [all_inputs]
set_input_delay -clock virtual -min 0.0 [all_inputs]

# analog side
# each bank gate is about 100 fF and each of pdb and pdx about 200 fF of analog gates.
# 2 ns is kept for those gates to cross their threshold, and nothing downstream
# samples the outputs, so the hold requirement is zero.
set_load 0.1 [get_ports {gc[*] gs[*]}]
set_load 0.2 [get_ports {pdb pdx}]
set_output_delay -clock virtual -max 2.0 [all_outputs]
set_output_delay -clock virtual -min 0.0 [all_outputs]

# 5 % derate on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
