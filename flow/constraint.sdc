set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports CLK]

# START and RSTN come from logic on CLK, which also reads DONE and CODE
set_input_delay $io_delay -clock clk [get_ports {START RSTN}]
set_output_delay $io_delay -clock clk [get_ports {DONE CODE[*] CMPEN TRIM[*]}]

# CMPOUT is asynchronous and enters through the two-flip-flop synchroniser. STORED is the code of the
# non-volatile store, which holds still while the engine runs.
set_false_path -from [get_ports {CMPOUT STORED[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
