current_design padring

# clock
set clk_period 40
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# the board: drivers on every input and 10 pF on every output
set inputs [get_ports {clk rst_n shift_in wide_in}]
set outputs [get_ports {status shift_out slow_out held_out}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 10 $outputs

# port budgets: the input and status against the clock at its pad, the analog outputs from the mean clock arrival at the registers,
# since sign-off sees the slices and not a pad at the analog outputs
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_input_delay -clock clk -max 4.0 [get_ports rst_n]
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set analog_outputs [get_ports {shift_out slow_out held_out}]
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 4.0 $analog_outputs
set_output_delay -clock clk -min 0.0 [get_ports status]
set_output_delay -clock clk -max 4.0 [get_ports status]

# shift_in and wide_in carry the board's copies of shift_out and slow_out, which have no clock of their own, into
# two-register synchronisers; the bound keeps the path from the pad to the first stage short
set_max_delay -ignore_clock_latency 20 -from [get_ports {shift_in wide_in}]
set_false_path -hold -from [get_ports {shift_in wide_in}]

# sign-off times the analog pads by the project's own Liberty, whose one arc runs from pad to padres; the flow still
# reads the kit's sg13g2_io Liberty with its abstract arc from pad to pad
