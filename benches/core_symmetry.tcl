# ==============================================================================
# core_symmetry.tcl: partner-net balance of the extracted ota and cmfb
# ==============================================================================

source [file join [file dirname [info script]] symmetry_measure.tcl]

set SIDES {
    ota  {{INP INN} {FOLDP FOLDN} {GATEP GATEN} {SINKP SINKN} {YP YN} {XP XN}
          {OUTP OUTN}}
    cmfb {{OUTP OUTN} {ROP RON} {RCP RCN}}
}

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "core_symmetry: SIGNOFF_NETLIST is not set"
    exit 2
}
if {[catch {
    set file [open $env(SIGNOFF_NETLIST)]
    set text [read $file]
    close $file
    set worst {}
    foreach {cell sides} $SIDES {
        set results [symmetry_measure::compare \
            [symmetry_measure::read_capacitors $text $cell] $sides]
        foreach result [lrange $results 0 2] {
            lassign $result percent what a b value_a value_b
            puts [format "%-5s %-8s %-14s %-14s %7.2f fF %7.2f fF %6.2f %%" $cell $what $a $b \
                [expr {$value_a * 1e15}] [expr {$value_b * 1e15}] $percent]
        }
        lappend worst [lindex $results 0 0]
    }
} message]} {
    puts stderr "core_symmetry: $message"
    exit 1
}
puts "imbalance_pct = [format %.2f [tcl::mathfunc::max {*}$worst]]"
