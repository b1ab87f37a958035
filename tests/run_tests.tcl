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

# autozero gates' share
# Known answer: 36 lines of 10 uV add to 60 uV in power.
set gate_lines [string repeat "noise gate.x.idid: 1e-5\n" 36]
check "gate lines add in power" {abs([noise_measure::gate_share $gate_lines] - 60e-6) < 1e-12}
fails "a missing gate line fails" {noise_measure::gate_share [string repeat "noise gate.x.idid: 1e-5\n" 35]}
fails "an empty gate value fails" {noise_measure::gate_share "$gate_lines noise gate.y.idid: \n"}
fails "a negative gate value fails" {noise_measure::gate_share [string map {"idid: 1e-5\nnoise" "idid: -1e-5\nnoise"} $gate_lines]}

# estimate
# Known answer: 336 uV at the output is 84 uV at the column. Of 222 uV on the
# inputs, 50 uV come from the gates, so the rest is 292.0 uV at the column.
# kT/C of 1.35 pF on both sides at 300 K is 78.3 uV on the inputs, of which
# the deck holds 50 uV, so 60.3 uV (81.4 uV at the column) are added and the
# kT/C term is 105.75 uV, 321.7 uV in all.
set terms [noise_measure::estimate 336e-6 222e-6 50e-6 300.0]
check "amplify term over the gain" {abs([dict get $terms amplify] - 84e-6) < 1e-9}
check "autozero term without the gates" {abs([dict get $terms autozero] - 292.0e-6) < 0.1e-6}
check "kT/C added for what the gates leave out" {abs([dict get $terms added] - 81.41e-6) < 0.1e-6}
check "kT/C term of both sides" {abs([dict get $terms ktc] - 105.75e-6) < 0.1e-6}
check "total in power" {abs([dict get $terms total] - 321.72e-6) < 0.1e-6}
set swapped [noise_measure::estimate 222e-6 336e-6 50e-6 300.0]
check "terms are not interchangeable" {abs([dict get $swapped total] - [dict get $terms total]) > 50e-6}

# gates above kT/C
# Known answer: 100 uV of gate noise exceeds the 78.3 uV of kT/C, so nothing
# is added and the kT/C term is the gates' 135 uV at the column.
set held [noise_measure::estimate 336e-6 222e-6 100e-6 300.0]
check "no kT/C added above the gates' share" {[dict get $held added] == 0}
check "kT/C term is the gates' share" {abs([dict get $held ktc] - 135e-6) < 1e-9}
fails "negative total fails" {noise_measure::estimate -1e-6 1e-6 0 300.0}
fails "zero kelvin fails" {noise_measure::estimate 1e-6 1e-6 0 0}
fails "gates above the total fail" {noise_measure::estimate 1e-6 1e-6 2e-6 300.0}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
