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

# Known answer: gain-1 lines are counted apart from the gain-4 ones.
set both_gains "$gate_lines[string repeat "noise gate_gain1.x.idid: 2e-5\n" 36]"
check "gain-4 gate lines apart from gain 1" {abs([noise_measure::gate_share $both_gains] - 60e-6) < 1e-12}
check "gain-1 gate lines apart from gain 4" {abs([noise_measure::gate_share $both_gains gate_gain1] - 120e-6) < 1e-12}

# estimate
# Known answer: 336 uV at the output is 84 uV at the column. Of 222 uV on the
# inputs, 50 uV come from the gates, so the rest is 292.0 uV at the column.
# kT/C of 1.35 pF on both sides at 300 K is 78.3 uV on the inputs, of which
# the deck holds 50 uV, so 60.3 uV (81.4 uV at the column) are added and the
# kT/C term is 105.75 uV, 321.7 uV in all.
set terms [noise_measure::estimate 4 336e-6 222e-6 50e-6 300.0]
check "amplify term over the gain" {abs([dict get $terms amplify] - 84e-6) < 1e-9}
check "autozero term without the gates" {abs([dict get $terms autozero] - 292.0e-6) < 0.1e-6}
check "kT/C added for what the gates leave out" {abs([dict get $terms added] - 81.41e-6) < 0.1e-6}
check "kT/C term of both sides" {abs([dict get $terms ktc] - 105.75e-6) < 0.1e-6}
check "total in power" {abs([dict get $terms total] - 321.72e-6) < 0.1e-6}
set swapped [noise_measure::estimate 4 222e-6 336e-6 50e-6 300.0]
check "terms are not interchangeable" {abs([dict get $swapped total] - [dict get $terms total]) > 50e-6}

# gates above kT/C
# Known answer: 100 uV of gate noise exceeds the 78.3 uV of kT/C, so nothing
# is added and the kT/C term is the gates' 135 uV at the column.
set held [noise_measure::estimate 4 336e-6 222e-6 100e-6 300.0]
check "no kT/C added above the gates' share" {[dict get $held added] == 0}
check "kT/C term is the gates' share" {abs([dict get $held ktc] - 135e-6) < 1e-9}
fails "negative total fails" {noise_measure::estimate 4 -1e-6 1e-6 0 300.0}
fails "zero kelvin fails" {noise_measure::estimate 4 1e-6 1e-6 0 0}
fails "gates above the total fail" {noise_measure::estimate 4 1e-6 1e-6 2e-6 300.0}
fails "a gain of zero fails" {noise_measure::estimate 0 1e-6 1e-6 0 300.0}

# estimate in gain 1
# Known answer: Cf is four units, so each input node holds 2.1 pF and the
# reset-phase terms are scaled by 2.1. The totals above give 336 uV for the
# amplify phase and 454.2 uV for the autozero sample. kT/C of 2.1 pF on both
# sides at 300 K is 62.8 uV on the inputs, of which the deck holds 50 uV, so
# the kT/C term is 131.9 uV and the total 580.2 uV.
set gain1 [noise_measure::estimate 1 336e-6 222e-6 50e-6 300.0]
check "gain-1 amplify term is the output noise" {abs([dict get $gain1 amplify] - 336e-6) < 1e-9}
check "gain-1 autozero term scaled by 2.1" {abs([dict get $gain1 autozero] - 454.22e-6) < 0.1e-6}
check "gain-1 kT/C term of 2.1 pF" {abs([dict get $gain1 ktc] - 131.90e-6) < 0.1e-6}
check "gain-1 total in power" {abs([dict get $gain1 total] - 580.18e-6) < 0.1e-6}

# estimate script
# Known answer: gate lines that add to 50 uV give the figures of the cases
# above. With the gain-1 lines missing the gain-4 figure still stands, and
# the script fails.
proc run_estimate {log} {
    global here env
    set folder [file join /tmp noise_estimate_[pid]]
    file mkdir $folder
    set file [open [file join $folder run.log] w]
    puts -nonewline $file $log
    close $file
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $here .. benches noise_estimate.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    file delete -force $folder
    return [list $status $output]
}

set gain4_log "noise amplify: 336e-6\nnoise autozero: 222e-6\n[string repeat "noise gate.x.idid: 8.333333333e-6\n" 36]"
set gain1_log "noise amplify_gain1: 336e-6\nnoise autozero_gain1: 222e-6\n[string repeat "noise gate_gain1.x.idid: 8.333333333e-6\n" 36]"
lassign [run_estimate "$gain4_log${gain1_log}noise kelvin: 300.0\n"] status output
check "script prints both gains" {$status == 0 && [string match "*in_uv = 321.7\n*" $output]
    && [string match "*in_gain1_uv = 580.2\n*" $output]}
lassign [run_estimate "${gain4_log}noise kelvin: 300.0\n"] status output
check "a missing gain 1 keeps the gain-4 figure and fails" {$status != 0
    && [string match "*in_uv = 321.7\n*" $output] && ![string match "*in_gain1_uv*" $output]}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
