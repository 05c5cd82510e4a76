# LVF register constraints

# Name the units so that OpenSTA warns when the library's differ
set_units -time ns -capacitance pF

# Clock at 500 MHz with the transition of the shift register's clock
create_clock -name clk -period 2.0 -waveform {0.0 1.0} [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]

# Drive the inputs with a fixed ramp
set_input_transition 0.05 [get_ports {rst_n set_n se si din}]
set_input_delay 0.2 -clock clk [get_ports {rst_n set_n se si din}]

# Load each output differently, so each register is held at its own point between the load indices
set_load 0.004 [get_ports q_dfrbp_1]
set_load 0.02 [get_ports q_dfrbp_2]
set_load 0.05 [get_ports q_sdfrbpq_1]
set_load 0.12 [get_ports q_sdfbbp_1]
set_load 0.03 [get_ports q_dllrq_1]
set_output_delay 0.2 -clock clk [get_ports {q_dfrbp_1 q_dfrbp_2 q_sdfrbpq_1 q_sdfbbp_1 q_dllrq_1}]
