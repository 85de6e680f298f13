# ----------------------------------------------------------------------
# constraint.sdc  Tuning logic at 4 MHz with a 5 % derate
# ----------------------------------------------------------------------

current_design lavbiq_tune

set period 250.0

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
# rst_n, tune and ready are asynchronous and enter through synchronisers
set_false_path -from [get_ports {rst_n tune ready}]

# cmp moves after the strobe and after the comparator reset, both just
# after a clock edge, and is sampled an edge later
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports cmp]
set_input_delay -min 0.0                     -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------
# Each output drives one kit inverter or buffer in the tuned top
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0                     -clock clk [all_outputs]
set_load 0.02 [all_outputs]
