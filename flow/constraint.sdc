current_design trim_search

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_input_transition 1.0 [get_ports {rst_n comp}]

# DERATE
# Every cell and net delay is taken 5% fast on early paths and 5% slow on late
# ones, so that each single corner also covers on-chip variation.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISION
# comp comes from the comparator's latch, which evaluates on the rising edge and
# is read on the next falling edge. Its late timeout grounds both drains some
# 200 ns into the evaluation, so even an exact tie has settled by 250 ns.
set_input_delay -clock clk -max 250 [get_ports comp]
set_input_delay -clock clk -min 0 [get_ports comp]

# RESET
# rst_n is asynchronous to clk. A release close to a falling edge can only let
# the wait count start one cycle late, because every other register holds its
# reset value through the first cycles of the wait.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Every output moves on the falling edge and must be steady at the comparator
# and the switches before the next rising edge, when the comparator evaluates.
set_output_delay -clock clk -max 250 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
