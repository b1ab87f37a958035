# ==============================================================================
# noise_measure.tcl: noise totals and the input-referred estimate
# ==============================================================================

namespace eval noise_measure {
    namespace export read_value estimate
}

# CDS stage
set noise_measure::GAIN     4.0
set noise_measure::C_INPUT  1.35e-12
set noise_measure::C_SAMPLE 1.0e-12
set noise_measure::BOLTZMANN 1.380649e-23

# value lines
# The deck prints "noise NAME: VALUE" once per quantity. ngspice reports the
# integrated noise of .noise (onoise_total) as an rms value in volts, so it is
# used as it is and never square-rooted.
proc noise_measure::read_value {text name} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp "^\\s*noise [string map {. \\.} $name]:" $line]} {
            continue
        }
        if {![regexp {^\s*noise \S+:\s+(\S+)\s*$} $line -> value]
            || ![regexp "^$number\$" $value]} {
            error "unreadable noise line: $line"
        }
        lappend values $value
    }
    if {[llength $values] != 1} {
        error "expected one noise line for $name, found [llength $values]"
    }
    return [expr {double([lindex $values 0])}]
}

# input-referred estimate
# Three terms add in power, all referred to the column in volts rms: the
# amplify-phase output noise over the gain, the reset-phase noise on the OTA
# inputs frozen by the autozero sample and scaled by (Cs + Cf + Cp) / Cs, and
# kT/C of that sample on both sides.
proc noise_measure::estimate {amplify_v autozero_v kelvin} {
    variable GAIN
    variable C_INPUT
    variable C_SAMPLE
    variable BOLTZMANN
    if {$amplify_v < 0 || $autozero_v < 0 || $kelvin <= 0} {
        error "noise totals must be positive and the temperature above 0 K"
    }
    set scale [expr {$C_INPUT / $C_SAMPLE}]
    set amplify  [expr {$amplify_v / $GAIN}]
    set autozero [expr {$autozero_v * $scale}]
    set ktc      [expr {sqrt(2.0 * $BOLTZMANN * $kelvin / $C_INPUT) * $scale}]
    set total    [expr {sqrt($amplify**2 + $autozero**2 + $ktc**2)}]
    return [dict create amplify $amplify autozero $autozero ktc $ktc total $total]
}
