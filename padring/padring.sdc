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

# port budgets, from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -max 4.0 $outputs

# shift_in and wide_in carry the board's copies of shift_out and slow_out, which have no clock of their own, into
# two-register synchronisers; the bound keeps the path from the pad to the first stage short
set_max_delay -ignore_clock_latency 20 -from [get_ports {shift_in wide_in}]
set_false_path -hold -from [get_ports {shift_in wide_in}]

# the kit's Liberty gives each analog pad an abstract arc of 1000 ns from pad to pad, which no signal of this chip
# takes, since nothing drives padres from the core side
set_disable_timing -from pad -to pad [get_cells {pad_shift_out pad_slow_out pad_held_out pad_shift_in pad_wide_in pad_iovdd_core pad_poc}]
