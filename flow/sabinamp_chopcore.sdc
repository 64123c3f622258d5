# ----------------------------------------------------------------------------
# sabinamp_chopcore.sdc    timing constraints of the chopper clock core
# ----------------------------------------------------------------------------

current_design sabinamp_chopcore

# Clocks
# 1.2 MHz is the fastest clk, so the period carries about 40 % margin.
set clk_period 600
create_clock -name clk -period $clk_period [get_ports clk]

# The gate's output is the master of every flop. A combinational generated
# clock keeps the gate's enable out of the clock latency.
create_generated_clock -name gated_clk -combinational \
    -source [get_ports clk] [get_pins gate/X]

# The real clk edges (10 ns) lie beyond the Liberty tables, so the table's
# last slew is used here and the transistor bench covers the rest.
set_input_transition 2.5 [get_ports clk]
set_input_transition 0.5 [get_ports resetn]

# resetn is asynchronous. It asserts reset and the gate's enable together,
# and the two-flop synchroniser releases the divider.
set_input_delay 0 -clock clk [get_ports resetn]
set_false_path -from [get_ports resetn]

# Outputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {phase strobe}]
set_load 0.005 [get_ports {phase strobe}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
