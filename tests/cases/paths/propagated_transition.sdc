# Constraints with a clock transition on a propagated clock

set_units -time ns -capacitance pF
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]
