# times in ps, loads in fF; the flow reads clk_period for synthesis
current_design pll_ctrl

set clk_period 2500
# the band search runs the ring up to 11.9 GHz at ff, so div_clk reaches 743 MHz
set div_period 1250
set port_delay 500

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [lsearch -inline -all -not -exact [all_inputs -no_clocks] [get_ports rst_n]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_input_delay $port_delay -clock ref_clk $inputs
set_output_delay $port_delay -clock ref_clk [all_outputs]
set_load 2.0 [all_outputs]

# rst_n clears at once and is released into ref_clk through reset_sync; the div_clk counter takes the
# release unsynchronised on purpose, because its first step from zero moves one bit
set_false_path -from [get_ports rst_n]

# the gray count is sampled by the ref_clk synchroniser at any phase, so only the spread of its bits
# is bounded, to one div_clk period, and hold has no meaning across the crossing
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
