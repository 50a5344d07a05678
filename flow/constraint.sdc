# SAR sequencer constraints

# Keep this literal line, from which the flow reads the period for synthesis
set clk_period 10.0

# Conversion and strobe clocks
create_clock -name CLKC -period $clk_period [get_ports clkc]
create_clock -name CLKS -period $clk_period [get_ports clks]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
# The platform has no derate file, so the flow applies only this one.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Host and comparator inputs on CLKC
# The host's reset is timed like its other inputs, and its release into the
# CLKS registers by the crossing bound below.
set clkc_inputs [get_ports {rst_n start cal comp}]
set_input_delay -clock CLKC -max 2.0 $clkc_inputs
set_input_delay -clock CLKC -min 0.1 $clkc_inputs

# Strobe outputs on CLKS
set clks_outputs [get_ports {arm cals}]
set_output_delay -clock CLKS -max 2.0 $clks_outputs
set_output_delay -clock CLKS -min 0.0 $clks_outputs

# Conversion outputs on CLKC
set clkc_outputs [get_ports {srst xfer dbit den drst latch raw[*] done error}]
set_output_delay -clock CLKC -max 2.0 $clkc_outputs
set_output_delay -clock CLKC -min 0.0 $clkc_outputs

# Crossings between CLKC and CLKS
# The two clocks are unrelated. The request and the capture flag cross through
# two-flop synchronisers, CAL is held steady until the request is through, and
# the host's reset is released into the CLKS registers. Bound each crossing to
# one period of data delay, so that a change arrives at most one edge late, and
# drop its hold check, which means nothing between unrelated clocks. Clock
# groups would leave these paths unbounded. The bounds name the clocks, not the
# registers, so they hold whatever the registers are called.
set_max_delay -ignore_clock_latency -from [get_clocks CLKC] -to [get_clocks CLKS] $clk_period
set_max_delay -ignore_clock_latency -from [get_clocks CLKS] -to [get_clocks CLKC] $clk_period
set_false_path -hold -from [get_clocks CLKC] -to [get_clocks CLKS]
set_false_path -hold -from [get_clocks CLKS] -to [get_clocks CLKC]
