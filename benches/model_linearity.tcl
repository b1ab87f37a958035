# ==============================================================================
# model_linearity.tcl: 64-level full-scale sweeps of the fitted model
# ==============================================================================

# levels a gain, and the column full scale of each gain
set LEVELS       64
set FULL_SCALES  {4 0.4 1 1.0}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/model_linearity.tcl RUN_FOLDER RECORD"
    exit 2
}
lassign $argv run record
set root [file dirname [file dirname [file normalize [info script]]]]
set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}

# fitted parameters of the model run
set path [file join $run model.plusargs]
if {![file exists $path]} {
    puts stderr "linearity: no model run in $run (no model.plusargs)"
    exit 1
}
set file [open $path]
set plusargs [regexp -all -inline {\S+} [read $file]]
close $file
if {[llength $plusargs] == 0} {
    puts stderr "linearity: $path is empty"
    exit 1
}
foreach argument $plusargs {
    if {![regexp "^\\+\[a-z_0-9\]+=$number\$" $argument]} {
        puts stderr "linearity: unreadable parameter $argument in $path"
        exit 1
    }
}

# column reset level of the run
# The sweep starts from the reset level of the run's own column, read from
# its waveform at 3.59 us, the end of the first PHR after INIT release.
set folder [file dirname $record]
file mkdir $folder
set reset {}
if {[catch {
    set table [open [file join $run column.dat]]
    gets $table
    while {[gets $table line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] >= 3.59e-6} {
            set reset [lindex $fields 1]
            break
        }
    }
    close $table
    if {$reset eq {} || ![regexp "^$number\$" $reset]} {
        error "no column level at 3.59 us in [file join $run column.dat]"
    }
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

if {[catch {
    exec iverilog -g2012 -o [file join $folder linearity.vvp] \
        $root/model/zap_model.sv $root/model/zap_linearity.sv 2>@1
    set output [exec vvp -n [file join $folder linearity.vvp] +levels=$LEVELS \
        +full_scale_4=[dict get $FULL_SCALES 4] +full_scale_1=[dict get $FULL_SCALES 1] \
        +reset=$reset {*}$plusargs 2>@1]
} message]} {
    puts stderr "linearity: Icarus run failed: $message"
    exit 1
}

# sweep lines, both gains in order
foreach gain [dict keys $FULL_SCALES] {
    set steps($gain) {}
    set outputs($gain) {}
}
foreach line [split $output "\n"] {
    if {![regexp {^level} $line]} {
        continue
    }
    if {![regexp "^level\\s+(\\d+)\\s+(\\d+)\\s+($number)\\s+($number)\\s*\$" $line \
        -> gain index step - - out]} {
        puts stderr "linearity: unreadable line: $line"
        exit 1
    }
    if {![dict exists $FULL_SCALES $gain] || $index != [llength $steps($gain)]} {
        puts stderr "linearity: level $index of gain $gain out of order"
        exit 1
    }
    lappend steps($gain) $step
    lappend outputs($gain) $out
}

set lines {}
lappend lines "zap_model full-scale sweeps, parameters from [file normalize $path]"
lappend lines [format "column reset level %.4f V, %d levels a gain" $reset $LEVELS]
dict for {gain full_scale} $FULL_SCALES {
    if {[llength $steps($gain)] != $LEVELS} {
        puts stderr "linearity: [llength $steps($gain)] levels read at gain $gain, not $LEVELS"
        exit 1
    }

    # endpoint line and integral nonlinearity
    set first_step [lindex $steps($gain) 0]
    set first_out  [lindex $outputs($gain) 0]
    set slope [expr {([lindex $outputs($gain) end] - $first_out)
        / ([lindex $steps($gain) end] - $first_step)}]
    set span [expr {$gain * $full_scale}]
    set worst 0.0
    set worst_index 0
    lappend lines ""
    lappend lines [format "gain %d, column steps to %.3f V" $gain $full_scale]
    lappend lines [format "%5s  %9s  %10s  %10s  %9s  %9s" level "step V" "output V" \
        "ideal V" "error mV" "INL mV"]
    set index 0
    foreach step $steps($gain) out $outputs($gain) {
        set ideal [expr {$gain * $step}]
        set inl [expr {$out - ($first_out + $slope * ($step - $first_step))}]
        if {abs($inl) > abs($worst)} {
            set worst $inl
            set worst_index $index
        }
        lappend lines [format "%5d  %9.6f  %10.6f  %10.6f  %9.4f  %9.4f" $index \
            $step $out $ideal [expr {($out - $ideal) * 1e3}] [expr {$inl * 1e3}]]
        incr index
    }
    lappend lines [format "gain %d: endpoint gain %.6f, %.4f %% against Cs/Cf, offset %.4f mV, from the model" \
        $gain $slope [expr {100.0 * ($slope / $gain - 1.0)}] [expr {$first_out * 1e3}]]
    lappend lines [format "gain %d: worst integral nonlinearity %.4f mV at level %d, %.5f %% of the %.1f V full scale, from the model" \
        $gain [expr {$worst * 1e3}] $worst_index [expr {100 * abs($worst) / $span}] $span]
}

set out [open $record w]
puts $out [join $lines "\n"]
close $out
puts [join $lines "\n"]
