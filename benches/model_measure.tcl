# ==============================================================================
# model_measure.tcl: model fits and readers of waveform and model output
# ==============================================================================

namespace eval model_measure {
    namespace export read_table column value_at static_transfer gain_at \
        settled_output gain_errors fit_line slew_rate wake_time second_order \
        fit_second_order read_pha_ends
    variable number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
}

# wrdata tables
# One header line of vector names, then one row of numbers per time step, all
# rows as long as the header and time rising. The result holds the names and
# one list per column.
proc model_measure::read_table {path} {
    variable number
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] "\n"]
    close $file
    if {[llength $lines] < 3} {
        error "waveform file $path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "waveform file $path has no header line"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set previous {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line $row of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                error "line $row of $path is not numeric: $line"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne {} && $time <= $previous} {
            error "time does not rise at line $row of $path"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [expr {double([lindex $fields $i])}]
        }
    }
    return [dict create names $names columns $columns]
}

proc model_measure::column {table name} {
    set index [lsearch -exact -nocase [dict get $table names] $name]
    if {$index < 0} {
        error "no column $name in the waveform"
    }
    return [lindex [dict get $table columns] $index]
}

# value at a time, linear between samples
proc model_measure::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "times and values differ in length"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# static transfer
# Each level pairs a column step (Vrst - Vsig) with the settled differential
# output, and its closed-loop gain is taken against the zero-step intercept
# voff, so an offset drift while PHA is held does not enter it. Levels closer
# than min_step to the reset level carry too little output to resolve the
# gain and are left out. The result is a list of {output gain}, output rising.
proc model_measure::static_transfer {steps outputs voff min_step} {
    if {[llength $steps] != [llength $outputs]} {
        error "steps and outputs differ in length"
    }
    set points {}
    foreach step $steps output $outputs {
        if {abs($step) < $min_step} {
            continue
        }
        set closed [expr {($output - $voff) / $step}]
        if {$closed <= 0} {
            error "output $output V has the wrong sign for a step of $step V"
        }
        lappend points [list $output $closed]
    }
    if {[llength $points] < 2} {
        error "fewer than two levels for the static transfer"
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points [expr {$i - 1}] 0]} {
            error "two levels give the same output"
        }
    }
    return $points
}

# closed-loop gain at an output level, as the model interpolates it
proc model_measure::gain_at {points level} {
    if {[llength $points] == 0} {
        error "empty static transfer"
    }
    if {$level <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$level >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 g0
        lassign [lindex $points $i] x1 g1
        if {$level <= $x1} {
            set fraction [expr {($level - $x0) / ($x1 - $x0)}]
            return [expr {(1.0 - $fraction) * $g0 + $fraction * $g1}]
        }
    }
}

# settled output of the model for a column step
proc model_measure::settled_output {points step voff} {
    set level [expr {[lindex $points 0 1] * $step + $voff}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set level [expr {[gain_at $points $level] * $step + $voff}]
    }
    return $level
}

# gain error of each level against the capacitor ratio, percent
proc model_measure::gain_errors {points ratio} {
    if {$ratio <= 0} {
        error "capacitor ratio $ratio is not positive"
    }
    set errors {}
    foreach point $points {
        lappend errors [expr {100.0 * ([lindex $point 1] / $ratio - 1.0)}]
    }
    return $errors
}

# least-squares line of output against step, {slope intercept}
proc model_measure::fit_line {steps outputs} {
    set count [llength $steps]
    if {$count < 2 || $count != [llength $outputs]} {
        error "need two or more levels of equal length for a line"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $steps y $outputs {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $steps y $outputs {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0} {
        error "all levels are the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# largest rate of change over a window, V/s
proc model_measure::slew_rate {times values from to span} {
    set best 0.0
    set count [llength $times]
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set t0 [lindex $times $i]
        if {$t0 < $from || $t0 + $span > $to} {
            continue
        }
        if {$j < $i} {
            set j $i
        }
        while {$j < $count - 1 && [lindex $times $j] < $t0 + $span} {
            incr j
        }
        set rate [expr {abs([lindex $values $j] - [lindex $values $i])
            / ([lindex $times $j] - $t0)}]
        if {$rate > $best} {
            set best $rate
        }
    }
    if {$best == 0} {
        error "no change between $from and $to"
    }
    return $best
}

# time after an edge at which a waveform last enters its final band
# It must then stay in the band for the hold time before the final instant.
proc model_measure::wake_time {times values edge final tolerance hold} {
    set last {}
    foreach t $times v $values {
        if {$t < $edge || $t > $final} {
            continue
        }
        if {abs($v - [value_at $times $values $final]) > $tolerance} {
            set last $t
        }
    }
    if {$last eq {}} {
        return 0.0
    }
    if {$last > $final - $hold} {
        error "waveform is not within $tolerance V of its final value for $hold s"
    }
    return [expr {$last - $edge}]
}

# second-order response with a slew limit, as the model steps it
# The targets are sampled at the times given and held between samples, and the
# response starts at rest on its first target. Units are seconds and volts.
proc model_measure::second_order {times targets natural damping slew step} {
    set level [lindex $targets 0]
    set rate 0.0
    set now [lindex $times 0]
    set result {}
    foreach t $times target $targets {
        while {$now < $t - 0.5 * $step} {
            set rate [expr {$rate + $step * ($natural * $natural * ($target - $level)
                - 2.0 * $damping * $natural * $rate)}]
            if {$rate > $slew} {
                set rate $slew
            } elseif {$rate < -$slew} {
                set rate [expr {-$slew}]
            }
            set level [expr {$level + $step * $rate}]
            set now [expr {$now + $step}]
        }
        lappend result $level
    }
    return $result
}

proc model_measure::misfit {times targets outputs natural damping slew step} {
    set sum 0.0
    foreach model [second_order $times $targets $natural $damping $slew $step] \
        output $outputs {
        set sum [expr {$sum + ($model - $output) ** 2}]
    }
    return [expr {sqrt($sum / [llength $outputs])}]
}

# natural frequency and damping of a closed-loop step
# A coarse grid over both, then a pattern search whose steps shrink when no
# move helps. Diagonal moves follow the valley of an overdamped loop. The
# targets carry the column waveform, so the line's own time constant is left
# in the input and not in the loop.
proc model_measure::fit_second_order {times targets outputs slew step} {
    if {[llength $times] < 10 || [llength $times] != [llength $targets]
        || [llength $times] != [llength $outputs]} {
        error "step response too short or of unequal lengths"
    }
    set best {}
    foreach damping {0.3 0.45 0.6 0.8 1.0 1.3 1.7 2.2 3.0} {
        foreach megahertz {2 3 4 6 8 11 15 20 28 40} {
            set natural [expr {2 * acos(-1) * $megahertz * 1e6}]
            set cost [misfit $times $targets $outputs $natural $damping $slew $step]
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $natural $damping]
            }
        }
    }
    lassign $best cost natural damping
    set factor 1.25
    for {set round 0} {$round < 40} {incr round} {
        set inverse [expr {1 / $factor}]
        set improved 0
        foreach {scale_n scale_d} [list $factor 1 $inverse 1 1 $factor 1 $inverse \
            $factor $factor $inverse $inverse $factor $inverse $inverse $factor] {
            set trial_n [expr {$natural * $scale_n}]
            set trial_d [expr {$damping * $scale_d}]
            set trial [misfit $times $targets $outputs $trial_n $trial_d $slew $step]
            if {$trial < $cost} {
                set cost $trial
                set natural $trial_n
                set damping $trial_d
                set improved 1
            }
        }
        if {!$improved} {
            set factor [expr {sqrt($factor)}]
        }
    }
    return [dict create natural $natural damping $damping residual $cost \
        crossover [expr {$natural / (2.0 * $damping) / (2 * acos(-1))}]]
}

# model output lines
# Lines "pha_end TIME_NS OUTPUT_V" from zap_replay. Any other line starting
# with pha_end is garbled.
proc model_measure::read_pha_ends {text} {
    variable number
    set ends {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*pha_end} $line]} {
            continue
        }
        if {![regexp "^\\s*pha_end\\s+($number)\\s+($number)\\s*\$" $line \
            -> time - - output]} {
            error "unreadable model line: $line"
        }
        lappend ends [list [expr {double($time)}] [expr {double($output)}]]
    }
    if {[llength $ends] == 0} {
        error "no PHA end in the model output"
    }
    return $ends
}
