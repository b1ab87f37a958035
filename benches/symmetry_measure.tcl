# ==============================================================================
# symmetry_measure.tcl: wiring capacitance balance of partner nets
# ==============================================================================

namespace eval symmetry_measure {
    namespace export read_capacitors compare

    # a coupling difference up to this many farads is within the balance
    variable floor 1e-15
}

# capacitors of one subcircuit
# Returns a dict from "A B" (names upper-case, in sorted order) to the summed
# capacitance in farads. A capacitor line must carry two nodes and a plain
# number; anything else in a C line fails, as does a missing subcircuit or
# one without capacitors.
proc symmetry_measure::read_capacitors {text cell} {
    set number {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set pairs [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {![regexp -nocase {^\s*C} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![regexp $number [lindex $words 3]]} {
            error "unreadable capacitor line: $line"
        }
        lassign $words name a b value
        set key [lsort [list [string toupper $a] [string toupper $b]]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $value}]
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    if {[dict size $pairs] == 0} {
        error "subcircuit $cell has no capacitors"
    }
    return $pairs
}

proc symmetry_measure::total {pairs net} {
    set sum 0.0
    dict for {key value} $pairs {
        if {$net in $key} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc symmetry_measure::coupling {pairs a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
}

# balance of partner nets
# sides is a list of {P N} pairs. Each pair's total capacitance is compared,
# and each coupling of a P net to an N net with the coupling of their
# partners (FOLDP to GATEN against FOLDN to GATEP). A coupling difference
# within the floor counts as balanced. Returns a list of
# {percent what A B value_a value_b}, worst first.
proc symmetry_measure::compare {pairs sides} {
    variable floor
    set results {}
    foreach side $sides {
        lassign $side p n
        set a [total $pairs $p]
        set b [total $pairs $n]
        if {$a <= 0 || $b <= 0} {
            error "no capacitance on $p or $n"
        }
        lappend results [list [expr {200.0 * abs($a - $b) / ($a + $b)}] total $p $n $a $b]
    }
    foreach side $sides {
        lassign $side p n
        foreach other $sides {
            lassign $other other_p other_n
            if {$other_p eq $p} continue
            set a [coupling $pairs $p $other_n]
            set b [coupling $pairs $n $other_p]
            if {abs($a - $b) <= $floor} {
                set percent 0.0
            } else {
                set percent [expr {200.0 * abs($a - $b) / ($a + $b)}]
            }
            lappend results [list $percent coupling "$p-$other_n" "$n-$other_p" $a $b]
        }
    }
    return [lsort -real -decreasing -index 0 $results]
}
