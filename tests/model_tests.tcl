# ==============================================================================
# model_tests.tcl: tests of the model fits, readers and zap_model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model_measure.tcl]
source [file join $here harness.tcl]

proc case_path {name} {
    global here
    return [file join $here cases $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# waveform tables
set table [model_measure::read_table [case_path model_waveform.dat]]
set times [model_measure::column $table time]
set col [model_measure::column $table v(col)]
check "reads every row" {[llength $times] == 5}
check "column names ignore case" {[model_measure::column $table V(COL)] eq $col}
check "value between samples" {[near [model_measure::value_at $times $col 1.5e-9] 1.7 1e-12]}
check "value on a falling edge" {[near [model_measure::value_at $times $col 0.25e-9] 1.875 1e-12]}
check "value on a rising edge" {[near [model_measure::value_at $times $col 3.5e-9] 1.65 1e-12]}
fails "missing column fails" {model_measure::column $table v(outp)}
fails "time outside the waveform fails" {model_measure::value_at $times $col 5e-9}
fails "missing file fails" {model_measure::read_table [case_path model_none.dat]}
fails "garbled number fails" {model_measure::read_table [case_path model_waveform_garbled.dat]}
fails "short row fails" {model_measure::read_table [case_path model_waveform_short.dat]}
fails "time running back fails" {model_measure::read_table [case_path model_waveform_backwards.dat]}

# static transfer
# Known answer: outputs made with A = 2000 and 5 mV of offset give A = 2000
# back at every level, and A = 1000 gives half of it.
proc outputs_for {steps open voff} {
    set closed [expr {4.0 / (1.0 + 1.0 / ($open * 0.185))}]
    set result {}
    foreach step $steps {
        lappend result [expr {$closed * $step + $voff}]
    }
    return $result
}
set steps {0.05 0.2 0.4}
set points [model_measure::static_transfer $steps [outputs_for $steps 2000 0.005] \
    0.005 4.0 0.185 0.015 1e6]
check "three levels kept" {[llength $points] == 3}
check "A = 2000 at full scale" {[near [lindex $points end 1] 2000 0.5]}
check "A = 2000 at the lowest level" {[near [lindex $points 0 1] 2000 0.5]}
set halved [model_measure::static_transfer $steps [outputs_for $steps 1000 0.005] \
    0.005 4.0 0.185 0.015 1e6]
check "A = 1000 told apart" {[near [lindex $halved end 1] 1000 0.5]}
set reversed [model_measure::static_transfer [lreverse $steps] \
    [lreverse [outputs_for $steps 2000 0.005]] 0.005 4.0 0.185 0.015 1e6]
check "same table in reversed order" {$reversed eq $points}
check "output levels rise" {[lindex $points 0 0] < [lindex $points end 0]}
set small [model_measure::static_transfer {0.01 0.2 0.4} [outputs_for {0.01 0.2 0.4} 2000 0] \
    0.0 4.0 0.185 0.015 1e6]
check "level below the smallest step left out" {[llength $small] == 2}
set exact [model_measure::static_transfer $steps [outputs_for $steps 1e12 0] 0.0 4.0 0.185 0.015 1e6]
check "gain of 4 held at the ceiling" {[lindex $exact 0 1] == 1e6}
fails "wrong output sign fails" {model_measure::static_transfer $steps {-0.2 -0.8 -1.6} \
    0.0 4.0 0.185 0.015 1e6}
fails "one level fails" {model_measure::static_transfer {0.4} {1.59} 0.0 4.0 0.185 0.015 1e6}

# model equations in Tcl
# A falling from 2000 to 500 over the swing; each level comes back exactly.
set low  [expr {4.0 / (1.0 + 1.0 / (2000 * 0.185)) * 0.1 + 0.002}]
set high [expr {4.0 / (1.0 + 1.0 / (500 * 0.185)) * 0.4 + 0.002}]
set falling [model_measure::static_transfer {0.1 0.4} [list $low $high] 0.002 4.0 0.185 0.015 1e6]
check "A falls with the output" {[lindex $falling 0 1] > 3 * [lindex $falling 1 1]}
check "low level reproduced" {[near [model_measure::settled_output $falling 0.1 0.002 4.0 0.185] $low 1e-7]}
check "high level reproduced" {[near [model_measure::settled_output $falling 0.4 0.002 4.0 0.185] $high 1e-7]}
check "A interpolated in 1/A" {[near [model_measure::open_loop_gain $falling \
    [expr {($low + $high) / 2}]] 800 0.5]}

# line through the levels
# Known answer: slope 3.99 and intercept -2 mV, in both orders.
set line [model_measure::fit_line {0.1 0.2 0.4} {0.397 0.796 1.594}]
check "slope of the line" {[near [lindex $line 0] 3.99 1e-9]}
check "intercept of the line" {[near [lindex $line 1] -0.002 1e-9]}
check "same line in reversed order" {[near [lindex [model_measure::fit_line {0.4 0.2 0.1} {1.594 0.796 0.397}] 1] -0.002 1e-9]}
fails "equal levels fail" {model_measure::fit_line {0.2 0.2} {0.8 0.8}}

# open-loop gain from the slope
check "A = 1000 is 60 dB" {[near [model_measure::open_loop_db $steps \
    [outputs_for $steps 1000 0.01] 4.0 0.185 1e6] 60.0 0.01]}
check "A = 100 is 40 dB" {[near [model_measure::open_loop_db [lreverse $steps] \
    [lreverse [outputs_for $steps 100 -0.01]] 4.0 0.185 1e6] 40.0 0.01]}
check "gain of 4 gives the ceiling" {[near [model_measure::open_loop_db $steps \
    {0.2 0.8 1.6} 4.0 0.185 1e6] 120.0 1e-9]}
fails "negative slope fails" {model_measure::open_loop_db $steps {1.6 0.8 0.2} 4.0 0.185 1e6}
fails "one level fails" {model_measure::open_loop_db {0.4} {1.6} 4.0 0.185 1e6}

# slew rate
# Known answer: 20 V/us for 50 ns, then flat, on a 1 ns grid.
set ramp_times {}
set rising {}
set falling_ramp {}
for {set i 0} {$i <= 200} {incr i} {
    set t [expr {$i * 1e-9}]
    set v [expr {$i < 50 ? 20e6 * $t : 1.0}]
    lappend ramp_times $t
    lappend rising $v
    lappend falling_ramp [expr {1.0 - $v}]
}
check "rising ramp 20 V/us" {[near [model_measure::slew_rate $ramp_times $rising 0 200e-9 4e-9] 20e6 1e3]}
check "falling ramp 20 V/us" {[near [model_measure::slew_rate $ramp_times $falling_ramp 0 200e-9 4e-9] 20e6 1e3]}
fails "flat waveform fails" {model_measure::slew_rate $ramp_times [lrepeat 201 1.0] 0 200e-9 4e-9}

# wake-up time
# Known answer: 1 - exp(-t / 100 ns) after an edge at 100 ns is within 1 mV
# of its value at 2 us from 100 ns ln(1000), 691 ns, on a 10 ns grid.
set wake_times {}
set wake_values {}
for {set i 0} {$i <= 200} {incr i} {
    set t [expr {$i * 10e-9}]
    lappend wake_times $t
    lappend wake_values [expr {$t < 100e-9 ? 0.0 : 1.0 - exp(-($t - 100e-9) / 100e-9)}]
}
check "wake-up 691 ns" {[near [model_measure::wake_time $wake_times $wake_values 100e-9 2e-6 1e-3 200e-9] 691e-9 10e-9]}
fails "unsettled waveform fails" {model_measure::wake_time $wake_times $wake_values 100e-9 2e-6 1e-9 200e-9}

# second-order fit
# Known answer: a response made by the model's own steps at 15 MHz and a
# damping of 0.7, then 1.5, is found again within 2 %.
set fit_times {}
set targets {}
for {set i 0} {$i <= 300} {incr i} {
    lappend fit_times [expr {$i * 1e-9}]
    lappend targets [expr {$i < 10 ? 0.0 : 0.04}]
}
foreach damping {0.7 1.5} {
    set natural [expr {2 * acos(-1) * 15e6}]
    set made [model_measure::second_order $fit_times $targets $natural $damping 1e9 0.1e-9]
    set fit [model_measure::fit_second_order $fit_times $targets $made 1e9 0.1e-9]
    check "natural frequency at damping $damping" {[near [dict get $fit natural] $natural [expr {0.02 * $natural}]]}
    check "damping $damping" {[near [dict get $fit damping] $damping [expr {0.02 * $damping}]]}
}
set slewed [model_measure::second_order $fit_times $targets $natural 0.7 2e6 0.1e-9]
check "slew limit holds the rise" {[lindex $slewed 20] < 0.0201}
fails "short response fails" {model_measure::fit_second_order {0 1e-9} {0 1} {0 1} 1e9 0.1e-9}

# model output lines
set file [open [case_path model_replay.log]]
set replay [read $file]
close $file
set ends [model_measure::read_pha_ends $replay]
check "three PHA ends" {[llength $ends] == 3}
check "PHA end time and output" {[lindex $ends 1] eq {3998.0 1.492003}}
fails "garbled PHA end fails" {model_measure::read_pha_ends "pha_end 3998.0 nan"}
fails "no PHA end fails" {model_measure::read_pha_ends "replayed 4011 samples"}

# zap_model in Icarus
# Defaults: 0.4 V of column step gives 4 / (1 + 1 / (5623 * 0.185)) times
# 0.4 V, 1.59846 V, with OUTP above OUTN.
set build [file join $root build model_tests]
file mkdir $build
exec iverilog -g2012 -o [file join $build model_check.vvp] \
    [file join $root model zap_model.sv] [case_path model_check.sv]
proc model_run {args} {
    global build
    set text [exec vvp -n [file join $build model_check.vvp] {*}$args]
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) (.*)$} $line -> name rest]} {
            dict set values $name $rest
        }
    }
    return $values
}
set nominal [model_run]
check "held at VCM in power-down" {[dict get $nominal powered_down] eq "1.500000 1.500000"}
check "held at VCM before the wake time" {[dict get $nominal early] eq "1.500000 1.500000"}
check "settled at the nominal gain" {[near [lindex [dict get $nominal settled] 0] 1.59846 2e-5]}
check "output common mode at VCM" {[near [lindex [dict get $nominal settled] 1] 1.5 1e-9]}
check "slew limits the first 10 ns" {[dict get $nominal edge] <= 0.54 + 1e-6}
check "held at VCM under INIT" {[dict get $nominal initialised] eq "1.500000 1.500000"}
set halved [model_run +gain=2]
check "gain 2 halves the output" {[near [lindex [dict get $halved settled] 0] 0.79923 2e-5]}
set offset [model_run +voff=0.01 +vcm=1.65]
check "offset adds to the output" {[near [lindex [dict get $offset settled] 0] 1.60846 2e-5]}
check "common mode from plusarg" {[near [lindex [dict get $offset settled] 1] 1.65 1e-9]}
set table [model_run +transfer_points=2 +transfer_level0=0 +transfer_gain0=1000 \
    +transfer_level1=1.6 +transfer_gain1=100]
check "table A sets the gain" {[near [lindex [dict get $table settled] 0] 1.52136 1e-4]}
set late [model_run +wake=3000]
check "wake time holds the row" {[near [lindex [dict get $late settled] 0] 0.0 1e-12]}
fails "missing table point fails" {model_run +transfer_points=2 +transfer_level0=0 +transfer_gain0=1000}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
