# Sequencer constraints

current_design tidbuf_seq

# Screen clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Tester edges
# The tester drives CLK, TEST and RST_N through 50 Ohm with 1 ns edges.
set_input_transition 1.0 [all_inputs]

# Tester window for TEST and RST_N
# The tester moves TEST and RST_N mid-cycle, within 10 ns of the half period.
set_input_delay -clock clk -max 60 [get_ports {test rst_n}]
set_input_delay -clock clk -min 40 [get_ports {test rst_n}]

# Comparator decision
# DECISION follows the strobe of edge 40 and is sampled at edge 41. The
# comparator resolves 2 mV in about 20 ns at ss_hot, so 80 ns leaves a wide
# margin, and it cannot move sooner than the strobe's own clock-to-output.
set_input_delay -clock clk -max 80 [get_ports decision]
set_input_delay -clock clk -min 1 [get_ports decision]

# Strobe buffer and tester outputs
set_output_delay -clock clk -max 10 [get_ports strobe]
set_output_delay -clock clk -min 0 [get_ports strobe]
set_output_delay -clock clk -max 50 [get_ports {pass done}]
set_output_delay -clock clk -min 0 [get_ports {pass done}]
set_load 0.01 [get_ports strobe]
set_load 0.05 [get_ports {pass done}]
