# ==============================================================================
# run_tests.tcl: tests of the measurement code outside ngspice
# ==============================================================================

set here [file dirname [info script]]
source [file join $here .. benches noise_measure.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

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
