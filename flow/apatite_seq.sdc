# ------------------------------------------------------------------------------
# apatite_seq.sdc  Timing constraints of the sequencer
# ------------------------------------------------------------------------------

set period     10000.0
set port_share 0.2

# ------------------------------------------------------------------------------
# Clock and environment
# ------------------------------------------------------------------------------

create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# 1 ns edges
set_input_transition 1.0 [all_inputs]

# switch logic of the filter and the wire to it
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# A fifth of the period on each side of the block, counted from the ideal clock
# before the tree is built and from the mean arrival at the registers after it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay  {*}$outside -max [expr {$port_share * $period}] [get_ports RST_N]
set_input_delay  {*}$outside -min 0.0                            [get_ports RST_N]
set_output_delay {*}$outside -max [expr {$port_share * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                            [all_outputs]
