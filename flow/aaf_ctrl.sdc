#------------------------------------------------------------------------------
# aaf_ctrl.sdc       code-to-switch budget on a virtual clock
#------------------------------------------------------------------------------
current_design aaf_ctrl

# budget
set budget_ns        20.0
set input_share_ns   8.0
set output_share_ns  8.0

# The decoder is combinational, so a virtual clock of the 20 ns code-to-switch
# budget carries it. The input and output delays take 8 ns each, which leaves
# 4 ns for the gates. Min delays are 0, so hold slack is the shortest path.
create_clock -name code_budget -period $budget_ns

set_input_delay  -max $input_share_ns  -clock code_budget [all_inputs]
set_input_delay  -min 0.0              -clock code_budget [all_inputs]
set_output_delay -max $output_share_ns -clock code_budget [all_outputs]
set_output_delay -min 0.0              -clock code_budget [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load         0.01                          [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
