current_design altzin_cal

# BENCH CLOCK
set clk_period 50000
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ENVIRONMENT
# Every port leaves a fifth of the period to the circuits outside, far more
# than the comparator's decision or the clock generator's gates take.
set budget [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The comparator decides on the falling CLK edge, so DEC is launched there.
set_input_delay -clock clk -clock_fall -max $budget [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dec]

# EN only clears the enable synchroniser, whose second stage absorbs a
# metastable release. Its removal check is false, and its recovery keeps a
# bound from the port.
set_max_delay $budget -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
# The clock generator gates CLK with CMP, so no output may move before the
# CLK edge at the pin (-min 0). CMP falls on the falling edge and is judged
# against both.
set_output_delay -clock clk -max $budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max $budget -add_delay [get_ports cmp]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [get_ports cmp]
