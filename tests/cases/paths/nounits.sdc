# Constraints without units

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
