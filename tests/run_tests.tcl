# ==============================================================================
# run_tests.tcl: tests of the measurement code outside ngspice
# ==============================================================================

set here [file dirname [info script]]
source [file join $here .. benches trim_measure.tcl]
source [file join $here .. benches noise_measure.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc read_case {name} {
    global here
    set file [open [file join $here cases $name]]
    set text [read $file]
    close $file
    return $text
}

# current lines
set codes {0 1 2 3}
set text [read_case trim_four_codes.log]
set raw [trim_measure::read_currents $text $codes]
check "reads every code" {[dict size $raw] == 4}
check "reads code 2 value" {abs([dict get $raw 2] + 6.75e-05) < 1e-12}
fails "missing code fails" {trim_measure::read_currents $text {0 1 2 3 4}}
fails "garbled value fails" {trim_measure::read_currents [read_case trim_garbled.log] $codes}
fails "repeated code fails" {trim_measure::read_currents "$text\ntrim_code 1 -7e-05" $codes}
fails "empty log fails" {trim_measure::read_currents "" $codes}

# output share of I(VDDO)
# With n = 8, 72 uA drawn from VDDO is 64 uA in the output devices.
check "output share, n = 8" {abs([trim_measure::output_current -72e-6 8] - 64e-6) < 1e-12}
check "output share is positive" {[trim_measure::output_current -72e-6 8] > 0}
fails "zero copy ratio fails" {trim_measure::output_current -72e-6 0}

# code choice
# Known answer: IQ = 40 uA + 4 uA per code, nominal 64 uA, so code 6. A factor
# of 2 in the nominal would give another code.
set line [dict create]
foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    dict set line $code [expr {40e-6 + 4e-6 * $code}]
}
check "picks code 6" {[trim_measure::pick_code $line 64e-6] == 6}
check "nominal doubled picks another code" {[trim_measure::pick_code $line 128e-6] == 15}
set reversed [dict create]
foreach code [lreverse [dict keys $line]] {
    dict set reversed $code [dict get $line $code]
}
check "same pick in reversed order" {[trim_measure::pick_code $reversed 64e-6] == 6}
set unequal [dict create 3 61e-6 9 66e-6]
set unequal_reversed [dict create 9 66e-6 3 61e-6]
check "nearer of two, one order" {[trim_measure::pick_code $unequal 64e-6] == 9}
check "nearer of two, other order" {[trim_measure::pick_code $unequal_reversed 64e-6] == 9}
fails "no currents fails" {trim_measure::pick_code [dict create] 64e-6}

# percent error
check "10 % high" {abs([trim_measure::percent_error 70.4e-6 64e-6] - 10.0) < 1e-9}
check "sign of a low current" {[trim_measure::percent_error 60e-6 64e-6] < 0}
fails "zero nominal fails" {trim_measure::percent_error 1e-6 0}

# noise totals
# Known answer: a 1 kohm, 1 pF low-pass in ngspice's .noise integrates to
# sqrt(kT/C), 64.4 uV at 300.15 K. Its square root, 8.0 mV, or its square
# would land far outside 2 %.
set rc_log [exec ngspice -b [file join $here cases noise_rc.sp] 2>@1]
set rc_total [noise_measure::read_value $rc_log rc]
set kelvin [noise_measure::read_value $rc_log kelvin]
set ktc [expr {sqrt(1.380649e-23 * $kelvin / 1e-12)}]
check "RC total is sqrt(kT/C) within 2 %" {abs($rc_total / $ktc - 1) < 0.02}
fails "missing noise line fails" {noise_measure::read_value $rc_log amplify}
fails "garbled noise line fails" {noise_measure::read_value "noise rc: nan" rc}
fails "repeated noise line fails" {noise_measure::read_value "noise rc: 1e-6\nnoise rc: 2e-6" rc}

# estimate
# Known answer: 336 uV at the output is 84 uV at the column, 222 uV on the
# inputs is 300 uV at the column, and kT/C of 1.35 pF on both sides at 300 K
# is 105.8 uV there, 328.7 uV in all.
set terms [noise_measure::estimate 336e-6 222e-6 300.0]
check "amplify term over the gain" {abs([dict get $terms amplify] - 84e-6) < 1e-9}
check "autozero term scaled to the column" {abs([dict get $terms autozero] - 299.7e-6) < 1e-9}
check "kT/C term of both sides" {abs([dict get $terms ktc] - 105.75e-6) < 0.1e-6}
check "total in power" {abs([dict get $terms total] - 328.72e-6) < 0.1e-6}
set swapped [noise_measure::estimate 222e-6 336e-6 300.0]
check "terms are not interchangeable" {abs([dict get $swapped total] - [dict get $terms total]) > 50e-6}
fails "negative total fails" {noise_measure::estimate -1e-6 1e-6 300.0}
fails "zero kelvin fails" {noise_measure::estimate 1e-6 1e-6 0}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
