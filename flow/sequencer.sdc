current_design sequencer

# clock
create_clock -name clk -period 50 [get_ports clk]

# the bench drives clk and en through buf_2 cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]

# loads
# clamp reaches the clamps, the driver switches and the cmfb sense switches of
# both otas, well under 0.4 pF with wiring; the other outputs a few switch gates each
set_load 0.4 [get_ports clamp]
set_load 0.05 [get_ports {pd pd_b fc clamp_b rst rst_b ready}]
set_output_delay 0 -clock clk [all_outputs]

# en is asynchronous to clk and only sync[0] samples it, so its paths to the
# gate and the resets keep a bound of a quarter period and no hold check
set_input_delay 0 -clock clk [get_ports en]
set_max_delay 12.5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
