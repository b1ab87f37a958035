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
    set kelvin [noise_measure::read_value $text kelvin]
} message]} {
    puts stderr "noise_estimate: $message"
    exit 1
}

# each gain
# A gain whose lines are missing prints no figure, and the other gain's
# figure still stands.
set failed 0
foreach {gain name label} {4 {} {} 1 _gain1 { in gain 1}} {
    if {[catch {
        set amplify  [noise_measure::read_value $text amplify$name]
        set autozero [noise_measure::read_value $text autozero$name]
        set gates    [noise_measure::gate_share $text gate$name]
        set terms    [noise_measure::estimate $gain $amplify $autozero $gates $kelvin]
    } message]} {
        puts stderr "noise_estimate: gain $gain: $message"
        set failed 1
        continue
    }
    set uv [dict map {key value} $terms {format %.1f [expr {$value * 1e6}]}]
    puts "in${name}_uv = [dict get $uv total]"
    puts "estimate$label: amplify phase [dict get $uv amplify] uV, autozero sample\
        [dict get $uv autozero] uV, kT/C [dict get $uv ktc] uV"
    puts "kT/C$label: [dict get $uv gates] uV of the autozero gates held by the\
        reset-phase .noise, [dict get $uv added] uV added for the rest of the sampled kT/C"
}
exit $failed
