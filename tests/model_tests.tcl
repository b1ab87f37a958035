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
# Known answer: outputs made with a closed-loop gain of 3.996 and 5 mV of
# offset give 3.996 back at every level, and 3.992 is told apart.
proc outputs_for {steps closed voff} {
    set result {}
    foreach step $steps {
        lappend result [expr {$closed * $step + $voff}]
    }
    return $result
}
set steps {0.05 0.2 0.4}
set points [model_measure::static_transfer $steps [outputs_for $steps 3.996 0.005] 0.005 0.015]
check "three levels kept" {[llength $points] == 3}
check "gain 3.996 at full scale" {[near [lindex $points end 1] 3.996 1e-9]}
check "gain 3.996 at the lowest level" {[near [lindex $points 0 1] 3.996 1e-9]}
set lower [model_measure::static_transfer $steps [outputs_for $steps 3.992 0.005] 0.005 0.015]
check "gain 3.992 told apart" {[near [lindex $lower end 1] 3.992 1e-9]}
set reversed [model_measure::static_transfer [lreverse $steps] \
    [lreverse [outputs_for $steps 3.996 0.005]] 0.005 0.015]
check "same table in reversed order" {$reversed eq $points}
check "output levels rise" {[lindex $points 0 0] < [lindex $points end 0]}
set small [model_measure::static_transfer {0.01 0.2 0.4} [outputs_for {0.01 0.2 0.4} 3.996 0] 0.0 0.015]
check "level below the smallest step left out" {[llength $small] == 2}
set above [model_measure::static_transfer $steps [outputs_for $steps 4.0002 0] 0.0 0.015]
check "gain above Cs/Cf kept, no ceiling" {[near [lindex $above 0 1] 4.0002 1e-9]}
fails "wrong output sign fails" {model_measure::static_transfer $steps {-0.2 -0.8 -1.6} 0.0 0.015}
fails "one level fails" {model_measure::static_transfer {0.4} {1.59} 0.0 0.015}

# gain-1 table
# Known answer: 0.9995 with -0.3 mV of offset over 1 V of column step.
set steps_1 {0.1 0.5 1.0}
set points_1 [model_measure::static_transfer $steps_1 [outputs_for $steps_1 0.9995 -0.0003] \
    -0.0003 0.015]
check "gain 0.9995 at every gain-1 level" {[near [lindex $points_1 0 1] 0.9995 1e-9]
    && [near [lindex $points_1 end 1] 0.9995 1e-9]}
check "gain-1 level reproduced" {[near [model_measure::settled_output $points_1 0.5 -0.0003] \
    [expr {0.9995 * 0.5 - 0.0003}] 1e-9]}

# gain error against Cs/Cf
check "gain 1 error -0.05 %" {[near [lindex [model_measure::gain_errors $points_1 1.0] 0] -0.05 1e-6]}
check "gain 4 error -0.1 %" {[near [lindex [model_measure::gain_errors $points 4.0] 0] -0.1 1e-6]}
check "gain 4 error +0.005 %" {[near [lindex [model_measure::gain_errors $above 4.0] 0] 0.005 1e-6]}
check "gain 4 error against a ratio of 1 is a factor of 4 off" {[near [lindex \
    [model_measure::gain_errors $points 1.0] 0] 299.6 1e-6]}
check "one error a level" {[llength [model_measure::gain_errors $points 4.0]] == 3}
fails "zero ratio fails" {model_measure::gain_errors $points 0}

# model equations in Tcl
# Gain falling from 3.998 to 3.99 over the swing; each level comes back
# exactly, and the gain between them is linear in the output.
set low  [expr {3.998 * 0.1 + 0.002}]
set high [expr {3.99 * 0.4 + 0.002}]
set falling [model_measure::static_transfer {0.1 0.4} [list $low $high] 0.002 0.015]
check "gain falls with the output" {[lindex $falling 0 1] > [lindex $falling 1 1]}
check "low level reproduced" {[near [model_measure::settled_output $falling 0.1 0.002] $low 1e-9]}
check "high level reproduced" {[near [model_measure::settled_output $falling 0.4 0.002] $high 1e-9]}
check "gain interpolated linearly" {[near [model_measure::gain_at $falling \
    [expr {($low + $high) / 2}]] 3.994 1e-9]}
check "gain held beyond the table" {[model_measure::gain_at $falling 2.0] == [lindex $falling 1 1]}
fails "empty table fails" {model_measure::gain_at {} 0.5}

# line through the levels
# Known answer: slope 3.99 and intercept -2 mV, in both orders.
set line [model_measure::fit_line {0.1 0.2 0.4} {0.397 0.796 1.594}]
check "slope of the line" {[near [lindex $line 0] 3.99 1e-9]}
check "intercept of the line" {[near [lindex $line 1] -0.002 1e-9]}
check "same line in reversed order" {[near [lindex [model_measure::fit_line {0.4 0.2 0.1} {1.594 0.796 0.397}] 1] -0.002 1e-9]}
fails "equal levels fail" {model_measure::fit_line {0.2 0.2} {0.8 0.8}}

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
# 0.4 V, 1.59846 V, with OUTP above OUTN, and 1 / (1 + 1 / (5623 * 0.43))
# times 0.4 V, 0.39983 V, in gain 1.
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
check "GAIN high settles at gain 1" {[near [lindex [dict get $nominal settled_high] 0] 0.39983 2e-5]}
check "GAIN held through PHA" {[near [dict get $nominal held_setting] 0.39983 2e-5]}
check "held at VCM under INIT" {[dict get $nominal initialised] eq "1.500000 1.500000"}
set halved [model_run +gain_4=2 +gain_1=0.5]
check "gain 2 halves the output" {[near [lindex [dict get $halved settled] 0] 0.8 2e-5]}
check "gain 0.5 halves the gain-1 output" {[near [lindex [dict get $halved settled_high] 0] 0.2 2e-5]}
set offset [model_run +voff_4=0.01 +voff_1=0.002 +vcm=1.65]
check "offset adds to the output" {[near [lindex [dict get $offset settled] 0] 1.60846 2e-5]}
check "gain-1 offset adds to its output" {[near [lindex [dict get $offset settled_high] 0] 0.40183 2e-5]}
check "common mode from plusarg" {[near [lindex [dict get $offset settled] 1] 1.65 1e-9]}

# fitted tables
# Gain 4 falls from 3.99 at 0 V to 3.97 at 1.6 V, so 0.4 V settles where
# L = 0.4 (3.99 - 0.0125 L), at 1.58806 V. Gain 1 falls from 0.999 at 0 V
# to 0.995 at 1 V, so 0.4 V settles at 0.398962 V.
set tables {+transfer_points_4=2 +transfer_level_4_0=0 +transfer_gain_4_0=3.99
    +transfer_level_4_1=1.6 +transfer_gain_4_1=3.97
    +transfer_points_1=2 +transfer_level_1_0=0 +transfer_gain_1_0=0.999
    +transfer_level_1_1=1.0 +transfer_gain_1_1=0.995}
set table [model_run {*}$tables]
check "gain-4 table sets the gain" {[near [lindex [dict get $table settled] 0] 1.58806 2e-5]}
check "gain-1 table sets the gain" {[near [lindex [dict get $table settled_high] 0] 0.398962 2e-5]}
set late [model_run +wake=3000]
check "wake time holds the row" {[near [lindex [dict get $late settled] 0] 0.0 1e-12]}
fails "missing gain-1 crossover fails" {model_run +crossover_4=8}
fails "missing gain-4 offset fails" {model_run +voff_1=0.001}
fails "missing gain-1 table fails" {model_run {*}[lrange $tables 0 4]}
fails "missing table point fails" {model_run {*}[lrange $tables 0 3] {*}[lrange $tables 5 end]}
fails "falling table levels fail" {model_run {*}[lreplace $tables 3 3 +transfer_level_4_1=-0.1]}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
