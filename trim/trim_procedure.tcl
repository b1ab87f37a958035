# ==============================================================================
# trim_procedure.tcl: production trim code from measured I(VDDO)
# ==============================================================================

namespace eval trim_procedure {
    namespace export read_file read_text output_share pick choose_file \
        percent_error main
}

# output stage
# Nominal IQ is both output stages together at IB,nom = 5.7 uA, 32 uA per side.
# COPY_RATIO is n, output PMOS to its copy, and VDDO feeds both.
set trim_procedure::IQ_NOMINAL  64e-6
set trim_procedure::COPY_RATIO  10
set trim_procedure::CODE_FIRST  0
set trim_procedure::CODE_LAST   15
set trim_procedure::CURRENT_MIN 1e-6
set trim_procedure::CURRENT_MAX 1e-3

# tester file
# One line per code, "CODE CURRENT_A", the current drawn from VDDO as a
# positive number in amperes. Blank lines and lines starting with # are
# skipped. Every code from CODE_FIRST to CODE_LAST must appear exactly once.
# A number is accepted only as a plain decimal or exponent, because Tcl's own
# number check takes nan and inf.
proc trim_procedure::read_text {text {source input}} {
    variable CODE_FIRST
    variable CODE_LAST
    variable CURRENT_MIN
    variable CURRENT_MAX
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set currents [dict create]
    set line_number 0

    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$source, line $line_number"
        set fields [split [regsub -all {\s+} $line " "] " "]
        if {[llength $fields] != 2} {
            error "$where: expected CODE CURRENT_A, read \"$line\""
        }
        lassign $fields code value
        if {![regexp {^[0-9]+$} $code]} {
            error "$where: code \"$code\" is not a whole number"
        }
        if {![regexp $number $value]} {
            error "$where: current \"$value\" is not a number"
        }
        set code [scan $code %d]
        set value [expr {double($value)}]

        if {$code < $CODE_FIRST || $code > $CODE_LAST} {
            error "$where: code $code outside $CODE_FIRST to $CODE_LAST"
        }
        if {$value < $CURRENT_MIN || $value > $CURRENT_MAX} {
            error "$where: current [format %g [expr {$value * 1e6}]] uA outside\
                [format %g [expr {$CURRENT_MIN * 1e6}]] to\
                [format %g [expr {$CURRENT_MAX * 1e6}]] uA"
        }
        if {[dict exists $currents $code]} {
            error "$where: code $code measured twice"
        }
        dict set currents $code $value
    }

    if {[dict size $currents] == 0} {
        error "$source: no measurement lines"
    }
    set missing {}
    for {set code $CODE_FIRST} {$code <= $CODE_LAST} {incr code} {
        if {![dict exists $currents $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "$source: no current for code [join $missing {, }]"
    }
    return $currents
}

proc trim_procedure::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot open $path"
    }
    set text [read $channel]
    close $channel
    return [read_text $text $path]
}

# output-stage share of I(VDDO)
# The copies carry one n-th of each output PMOS from the same supply, so the
# output devices carry n / (n + 1) of it.
proc trim_procedure::output_share {vddo_current {ratio {}}} {
    variable COPY_RATIO
    if {$ratio eq {}} {
        set ratio $COPY_RATIO
    }
    if {$ratio <= 0} {
        error "copy ratio must be positive"
    }
    return [expr {$vddo_current * $ratio / ($ratio + 1.0)}]
}

# code nearest nominal
# A tie goes to the lower code.
proc trim_procedure::pick {currents {nominal {}} {ratio {}}} {
    variable IQ_NOMINAL
    if {$nominal eq {}} {
        set nominal $IQ_NOMINAL
    }
    if {[dict size $currents] == 0} {
        error "no currents to pick from"
    }
    set best {}
    foreach code [lsort -integer [dict keys $currents]] {
        set iq [output_share [dict get $currents $code] $ratio]
        set distance [expr {abs($iq - $nominal)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

proc trim_procedure::choose_file {path {nominal {}} {ratio {}}} {
    return [pick [read_file $path] $nominal $ratio]
}

proc trim_procedure::percent_error {value {nominal {}}} {
    variable IQ_NOMINAL
    if {$nominal eq {}} {
        set nominal $IQ_NOMINAL
    }
    if {$nominal == 0} {
        error "nominal current is zero"
    }
    return [expr {100.0 * ($value - $nominal) / $nominal}]
}

# command line
proc trim_procedure::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh trim_procedure.tcl FILE"
        return 2
    }
    if {[catch {choose_file [lindex $arguments 0]} result]} {
        puts stderr "trim_procedure: $result"
        return 1
    }
    puts $result
    return 0
}

if {[info exists argv0]
    && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [trim_procedure::main $argv]
}
