# ==============================================================================
# trim_measure.tcl: quiescent-current readings and code choice
# ==============================================================================

namespace eval trim_measure {
    namespace export read_currents pick_code percent_error output_current
}

# supply current lines
# The deck prints one line "trim_code CODE AMPS" per code, AMPS being the mean
# current drawn from VDDO. Every expected code must appear exactly once.
proc trim_measure::read_currents {text codes} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*trim_code\s} $line]} {
            continue
        }
        set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
        if {![regexp {^\s*trim_code\s+(\d+)\s+(\S+)\s*$} $line -> code value]
            || ![regexp "^$number\$" $value]} {
            error "unreadable current line: $line"
        }
        set code [scan $code %d]
        if {[dict exists $found $code]} {
            error "code $code read twice"
        }
        dict set found $code $value
    }
    foreach code $codes {
        if {![dict exists $found $code]} {
            error "no current for code $code"
        }
    }
    return $found
}

# output-stage share of I(VDDO)
# VDDO also feeds the PMOS copies, one n-th of each output PMOS, so the output
# devices carry n / (n + 1) of it.
proc trim_measure::output_current {vddo_current ratio} {
    if {$ratio <= 0} {
        error "copy ratio must be positive"
    }
    return [expr {-$vddo_current * $ratio / ($ratio + 1.0)}]
}

# code nearest the nominal current
proc trim_measure::pick_code {currents nominal} {
    if {[dict size $currents] == 0} {
        error "no currents to pick from"
    }
    set best {}
    foreach code [lsort -integer [dict keys $currents]] {
        set distance [expr {abs([dict get $currents $code] - $nominal)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

proc trim_measure::percent_error {value nominal} {
    if {$nominal == 0} {
        error "nominal current is zero"
    }
    return [expr {100.0 * ($value - $nominal) / $nominal}]
}
