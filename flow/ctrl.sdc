# ==============================================================================
# ctrl.sdc: ctrl clocks, budgets and derate
# ==============================================================================

set tsck_period 50.0

# clocks
# ROWCLK is 1 MHz, high 400 ns in PHA. TSCK runs at 20 MHz. TLD is timed as
# a clock whose rising edge lies half a TSCK period after a TSCK rising edge,
# which is the loading rule of the chain.
create_clock -name rowclk -period 1000.0 -waveform {0.0 400.0} [get_ports rowclk]
create_clock -name tsck -period $tsck_period -waveform [list 0.0 [expr {$tsck_period / 2}]] [get_ports tsck]
create_clock -name tld -period $tsck_period -waveform [list [expr {$tsck_period / 2}] $tsck_period] [get_ports tld]
set_clock_groups -asynchronous -group {rowclk} -group {tsck tld}
set_clock_uncertainty 0.2 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# asynchronous inputs
# EN enters through the two-flop synchroniser and RST_N is released with
# the chain clocks stopped, so neither has a timed path.
set_false_path -from [get_ports {en rst_n}]

# chain and row budgets
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {rowclk en rst_n tsck tsi tld}]
set_input_delay -clock tsck -max 10.0 [get_ports tsi]
set_input_delay -clock tsck -min 0.0 [get_ports tsi]
set_output_delay -clock tsck -max 10.0 [get_ports tso]
set_output_delay -clock tsck -min 0.0 [get_ports tso]
set_output_delay -clock tld -max 10.0 [get_ports {trim[*]}]
set_output_delay -clock tld -min 0.0 [get_ports {trim[*]}]
set_output_delay -clock rowclk -max 50.0 [get_ports {init rdy}]
set_output_delay -clock rowclk -min 0.0 [get_ports {init rdy}]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
