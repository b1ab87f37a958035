# ==============================================================================
# trim_measure.tcl: current readings of the trim step deck
# ==============================================================================

namespace eval trim_measure {
    namespace export read_currents write_tester_file
}

# current lines
# The deck prints one line "trim_code CODE AMPS" per code, AMPS being the mean
# current of the VDDO source, negative when drawn, and one line "trim_boost
# CODE AMPS" with the current of the boost bias line. Every expected code must
# appear exactly once under the tag read.
proc trim_measure::read_currents {text codes {tag trim_code}} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[lindex [split [string trim $line]] 0] ne $tag} {
            continue
        }
        if {![regexp {^\s*\S+\s+([0-9]+)\s+(\S+)\s*$} $line -> code value]
            || ![regexp $number $value]} {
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

# tester file
# Written as a production tester writes it, the current drawn from VDDO as a
# positive number, so the bench hands the trim procedure the same input.
proc trim_measure::write_tester_file {path currents heading} {
    set file [open $path w]
    puts $file "# $heading"
    puts $file "# code  I(VDDO) drawn (A)"
    foreach code [lsort -integer [dict keys $currents]] {
        puts $file [format "%-5d %.6e" $code [expr {-[dict get $currents $code]}]]
    }
    close $file
}
