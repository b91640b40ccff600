# Tuner logic: CLK at 60 MHz, 5 % derate, asynchronous AUTO, SEL and RST_N

set clk_period 16.667
create_clock -name clk -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each output drives the hv gates of a level_up shifter and the wire to it.
set_load 0.025 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Asynchronous inputs
# AUTO and SEL pass two flip-flops inside, and RST_N clears the two of the reset's
# synchroniser at once, so none has a timing relation to CLK. Each gets an input
# delay of zero at the clock's source, which only starts its paths, and a bound of
# 2 ns from the pin to the registers in place of the setup and recovery checks, which
# keeps the wires to the first stages short. AUTO's gate into TUNE and RAMP is then
# timed like any output. The delay takes no reference pin, whose clock latency the
# bound would count.
set asynchronous [get_ports {AUTO SEL RST_N}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous -to [all_registers] 2.0
# The synchronisers' first stages take any phase: no hold or removal check.
set_false_path -hold -from $asynchronous

# Outputs
# The level shifters and the analog blocks behind them take the outputs without a clock,
# so a fifth of the period is left for the wires outside.
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
