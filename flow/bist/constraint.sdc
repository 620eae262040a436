current_design limnand_bist

set clk_period 20.0
set system_inputs [get_ports {sys_addr[*] sys_din[*] sys_ren sys_wen}]
set result_outputs [get_ports {done code_low[*] code_high[*] code_mid[*] clipped hole none}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO WINDOW
# Setup and hold of each input group from the Limnand datasheet, section Timing, table of
# setup and hold. TEST and BIST_CODE are not latched and get the widest window, SLEEP's
# setup with the common hold. DOUT arrives within the access time of 8 ns.
set_output_delay -clock clk -max 0.2 [get_ports {addr[*]}]
set_output_delay -clock clk -min -0.6 [get_ports {addr[*]}]
set_output_delay -clock clk -max 0.0 [get_ports {din[*]}]
set_output_delay -clock clk -min -0.6 [get_ports {din[*]}]
set_output_delay -clock clk -max 0.3 [get_ports ren]
set_output_delay -clock clk -min -0.6 [get_ports ren]
set_output_delay -clock clk -max 0.4 [get_ports wen]
set_output_delay -clock clk -min -0.6 [get_ports wen]
set_output_delay -clock clk -max 1.1 [get_ports {test bist_code[*]}]
set_output_delay -clock clk -min -0.6 [get_ports {test bist_code[*]}]
set_input_delay -clock clk -max 8.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {dout[*]}]

# SYSTEM SIDE
# The system launches its own macro inputs at the falling edge, as the sequencer does, and
# they reach the macro through the takeover mux.
set_input_delay -clock clk -clock_fall -max 2.0 $system_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $system_inputs
set_input_delay -clock clk -max 4.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {start rst_n}]
set_output_delay -clock clk -max 4.0 $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
