# ==============================================================================
# symmetry_tests.tcl: known-answer tests of the partner-net balance
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches symmetry_measure.tcl]
source [file join $here harness.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# reading
set pairs [symmetry_measure::read_capacitors [read_case symmetry_small.spice] ota]
check "capacitors summed by node pair" {[near [dict get $pairs {FOLDP VSS}] 51e-15]}
check "node names upper-case, pair sorted" {[dict exists $pairs {FOLDN INP}] && ![dict exists $pairs {INP FOLDN}]}
check "devices are not capacitors" {[dict size $pairs] == 6}
check "other subcircuit left out" {![dict exists $pairs {OUTN OUTP}]}
fails "missing subcircuit fails" {symmetry_measure::read_capacitors [read_case symmetry_small.spice] bias}
fails "four-value capacitor line fails" {symmetry_measure::read_capacitors [read_case symmetry_garbled.spice] ota}
fails "nan capacitance fails" {symmetry_measure::read_capacitors [read_case symmetry_nan.spice] ota}
fails "subcircuit without capacitors fails" {symmetry_measure::read_capacitors ".subckt ota A B\nX1 A B r\n.ends\n" ota}
fails "empty text fails" {symmetry_measure::read_capacitors "" ota}

# Known answer: FOLDP carries 51 + 4 fF, FOLDN 46 + 1 fF, 15.69 % apart; INP
# 10 + 1 fF against INN 10.2 + 4 fF, 25.40 % apart; FOLDP to INN is 4 fF
# against 1 fF from FOLDN to INP, 120 %. A factor of 2 or a swapped side
# lands far from each.
set results [symmetry_measure::compare $pairs {{INP INN} {FOLDP FOLDN}}]
proc find {results what a} {
    foreach result $results {
        if {[lindex $result 1] eq $what && [lindex $result 2] eq $a} {
            return [lindex $result 0]
        }
    }
    error "no $what $a"
}
check "total of FOLDP against FOLDN" {abs([find $results total FOLDP] - 15.686) < 0.01}
check "total of INP against INN" {abs([find $results total INP] - 25.397) < 0.01}
check "coupling of FOLDP to INN against FOLDN to INP" {abs([find $results coupling FOLDP-INN] - 120.0) < 0.01}
check "worst first" {[lindex $results 0 0] == [tcl::mathfunc::max {*}[lmap result $results {lindex $result 0}]]}
check "worst is the coupling" {[lindex $results 0 1] eq "coupling"}

# worst in both orders
set reversed [symmetry_measure::compare $pairs {{FOLDP FOLDN} {INP INN}}]
check "same worst with the pairs reversed" {[near [lindex $reversed 0 0] [lindex $results 0 0]]}
set swapped [symmetry_measure::compare $pairs {{FOLDN FOLDP} {INN INP}}]
check "same worst with P and N exchanged" {[near [lindex $swapped 0 0] [lindex $results 0 0]]}

# the 1 fF floor
set floor [symmetry_measure::compare [dict create {A VSS} 10e-15 {B VSS} 10e-15 \
    {C VSS} 10e-15 {D VSS} 10e-15 {A D} 1.5e-15 {B C} 0.6e-15] {{A B} {C D}}]
check "coupling difference of 0.9 fF is within the floor" {[find $floor coupling A-D] == 0.0}
set beyond [symmetry_measure::compare [dict create {A VSS} 10e-15 {B VSS} 10e-15 \
    {C VSS} 10e-15 {D VSS} 10e-15 {A D} 1.7e-15 {B C} 0.6e-15] {{A B} {C D}}]
check "coupling difference of 1.1 fF counts" {abs([find $beyond coupling A-D] - 95.652) < 0.01}
fails "net without capacitance fails" {symmetry_measure::compare $pairs {{INP XP}}}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
