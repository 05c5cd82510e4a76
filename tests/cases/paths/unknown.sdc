# Constraints with a command the deck cannot follow

set_units -time ns -capacitance pF
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_max_delay 1.0 -to [get_ports dout]
