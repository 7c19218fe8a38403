# the ALU has no clock: a virtual one bounds its input-to-output paths, with a share of the period
# left to the logic on each side
current_design alu4_top
set period 5.0
create_clock -name virtual -period $period
set_input_delay 0.5 -clock virtual [all_inputs]
set_output_delay 0.5 -clock virtual [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell an_buf_x4 -pin X [all_inputs]
