# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator is clocked by its phases, so they leave as clocks forwarded from clk rather
# than as data. OpenSTA infers no gating check at their gates, so the half period that each
# enable is given before its gate opens is not timed here.
create_generated_clock -name az_a -source [get_ports clk] -combinational [get_ports az_a]
create_generated_clock -name az_b -source [get_ports clk] -combinational [get_ports az_b]
create_generated_clock -name lat_a -source [get_ports clk] -combinational -invert [get_ports lat_a]
create_generated_clock -name lat_b -source [get_ports clk] -combinational -invert [get_ports lat_b]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n start fine load code_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# The comparator decides at the falling edge and settles within 3 ns, so the decision has
# the rest of the low phase to reach the next-code registers.
set_input_delay {*}$outside -clock_fall -max 3.0 [get_ports lower]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports lower]

set_output_delay {*}$outside -max 2.0 [get_ports {busy done}]
set_output_delay {*}$outside -min 0.0 [get_ports {busy done}]

# The code reaches the DAC within 2 ns of the edge, so that the DAC still settles to half an LSB
# within the 5 ns that it is given.
set_output_delay {*}$outside -max 8.0 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]
