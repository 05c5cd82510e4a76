# Gated shift register constraints

# Name the units so that OpenSTA warns when the library's differ
set_units -time ns -capacitance pF

# Clock at 500 MHz, propagated through the clock gate
# Ramp the clock port with an input transition, because OpenSTA ignores set_clock_transition on a propagated clock.
create_clock -name clk -period 2.0 -waveform {0.0 1.0} [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.05 [get_ports clk]

# Drive the inputs with a fixed ramp
# The library holds no combinational cell to name as a driving cell, so the inputs get a transition instead.
set_input_transition 0.05 [get_ports {din rst_n en}]
set_input_delay 0.2 -clock clk [get_ports {din rst_n en}]

# Load the output
set_load 0.01 [get_ports dout]
set_output_delay 0.2 -clock clk [get_ports dout]
