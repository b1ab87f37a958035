# ==============================================================================
# model_linearity.tcl: 64-level full-scale sweep of the fitted model
# ==============================================================================

set LEVELS      64
set FULL_SCALE  0.4
set GAIN        4.0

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
        +full_scale=$FULL_SCALE +reset=$reset {*}$plusargs 2>@1]
} message]} {
    puts stderr "linearity: Icarus run failed: $message"
    exit 1
}

set steps {}
set outputs {}
foreach line [split $output "\n"] {
    if {![regexp {^level} $line]} {
        continue
    }
    if {![regexp "^level\\s+(\\d+)\\s+($number)\\s+($number)\\s*\$" $line \
        -> index step - - out]} {
        puts stderr "linearity: unreadable line: $line"
        exit 1
    }
    if {$index != [llength $steps]} {
        puts stderr "linearity: level $index out of order"
        exit 1
    }
    lappend steps $step
    lappend outputs $out
}
if {[llength $steps] != $LEVELS} {
    puts stderr "linearity: [llength $steps] levels read, not $LEVELS"
    exit 1
}

# endpoint line and integral nonlinearity
set first_step [lindex $steps 0]
set last_step  [lindex $steps end]
set first_out  [lindex $outputs 0]
set last_out   [lindex $outputs end]
set slope [expr {($last_out - $first_out) / ($last_step - $first_step)}]
set worst 0.0
set worst_index 0
set lines {}
lappend lines "zap_model full-scale sweep, parameters from [file normalize $path]"
lappend lines [format "column reset level %.4f V, %d levels to %.3f V" $reset $LEVELS $FULL_SCALE]
lappend lines [format "%5s  %9s  %10s  %10s  %9s  %9s" level "step V" "output V" \
    "ideal V" "error mV" "INL mV"]
set index 0
foreach step $steps out $outputs {
    set ideal [expr {$GAIN * $step}]
    set inl [expr {$out - ($first_out + $slope * ($step - $first_step))}]
    if {abs($inl) > abs($worst)} {
        set worst $inl
        set worst_index $index
    }
    lappend lines [format "%5d  %9.6f  %10.6f  %10.6f  %9.4f  %9.4f" $index \
        $step $out $ideal [expr {($out - $ideal) * 1e3}] [expr {$inl * 1e3}]]
    incr index
}
lappend lines [format "endpoint gain %.6f, offset %.4f mV" $slope [expr {$first_out * 1e3}]]
lappend lines [format "worst integral nonlinearity %.4f mV at level %d, %.5f %% of the 1.6 V full scale, from the model" \
    [expr {$worst * 1e3}] $worst_index [expr {100 * abs($worst) / ($GAIN * $FULL_SCALE)}]]

set out [open $record w]
puts $out [join $lines "\n"]
close $out
puts [join $lines "\n"]
