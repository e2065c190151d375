###############################################################################
###############################################################################
current_design aaf_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name code_budget -period 20.0000 
set_input_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {code0}]
set_input_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {code0}]
set_input_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {code1}]
set_input_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {code1}]
set_input_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {en}]
set_input_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {rdy}]
set_input_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {rdy}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {ena}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {ena}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {enb}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {enb}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {pc}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {pc}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {pcb}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {pcb}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {sw1}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {sw1}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {sw2}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {sw2}]
set_output_delay 0.0000 -clock [get_clocks {code_budget}] -min -add_delay [get_ports {sw4}]
set_output_delay 8.0000 -clock [get_clocks {code_budget}] -max -add_delay [get_ports {sw4}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {ena}]
set_load -pin_load 0.0100 [get_ports {enb}]
set_load -pin_load 0.0100 [get_ports {pc}]
set_load -pin_load 0.0100 [get_ports {pcb}]
set_load -pin_load 0.0100 [get_ports {sw1}]
set_load -pin_load 0.0100 [get_ports {sw2}]
set_load -pin_load 0.0100 [get_ports {sw4}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code0}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code1}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rdy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
