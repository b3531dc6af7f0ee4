current_design sar_cal

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# comp is read a whole clock after strobe falls, and the outputs drive analog blocks with no
# clocked register, so the common 20% port budget is ample.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {comp en}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {code[*] round strobe done}]

# en clears the logic at once and its rise passes a two-flop synchroniser, so it has no timing
# against clk.
set_false_path -from [get_ports en]
