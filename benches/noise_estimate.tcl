# ==============================================================================
# noise_estimate.tcl: input-referred noise estimate from the noise deck
# ==============================================================================

source [file join [file dirname [info script]] noise_measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise_estimate: SIGNOFF_DIR is not set"
    exit 2
}
set path [file join $env(SIGNOFF_DIR) run.log]
if {[catch {
    set file [open $path]
    set text [read $file]
    close $file
    set amplify  [noise_measure::read_value $text amplify]
    set autozero [noise_measure::read_value $text autozero]
    set gates    [noise_measure::gate_share $text]
    set kelvin   [noise_measure::read_value $text kelvin]
    set terms    [noise_measure::estimate $amplify $autozero $gates $kelvin]
} message]} {
    puts stderr "noise_estimate: $message"
    exit 1
}

set uv [dict map {name value} $terms {format %.1f [expr {$value * 1e6}]}]
puts "in_uv = [dict get $uv total]"
puts "estimate: amplify phase [dict get $uv amplify] uV, autozero sample\
    [dict get $uv autozero] uV, kT/C [dict get $uv ktc] uV"
puts "kT/C: [dict get $uv gates] uV of the autozero gates held by the reset-phase\
    .noise, [dict get $uv added] uV added for the rest of the sampled kT/C"
