# Wake-up sequencer, timed at the flow's slow and fast corners
current_design nyadel_seq

# clock from the sequencer's clock gate
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_4 -pin GCLK [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# wake-up inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en porb}]

# EN and PORB are asynchronous and only reach the flops' resets. Their release needs no recovery or
# removal check because every flop but the synchroniser's first stage then already has its reset value at D.
set_false_path -from [get_ports {en porb}]

# RST and READY drive analog switches with no clock behind them, so they get a load but no output delay.
set_load 0.05 [get_ports {rst ready}]
