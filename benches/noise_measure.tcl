# ==============================================================================
# noise_measure.tcl: noise totals and the input-referred estimate
# ==============================================================================

namespace eval noise_measure {
    namespace export read_value gate_share estimate
}

# CDS stage
# Cs is four 0.25 pF units a side, and Cf one unit in gain 4 and four in
# gain 1. The OTA input and the wiring add about 0.1 pF to each input node.
set noise_measure::C_SAMPLE    1.0e-12
set noise_measure::C_PARASITIC 0.1e-12
set noise_measure::BOLTZMANN   1.380649e-23

# value lines
# The deck prints "noise NAME: VALUE" once per quantity. ngspice reports the
# integrated noise of .noise (onoise_total) as an rms value in volts, so it is
# used as it is and never square-rooted.
proc noise_measure::values_of {text pattern} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp "^\\s*noise $pattern" $line]} {
            continue
        }
        if {![regexp {^\s*noise \S+:\s+(\S+)\s*$} $line -> value]
            || ![regexp "^$number\$" $value]} {
            error "unreadable noise line: $line"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

proc noise_measure::read_value {text name} {
    set values [values_of $text "[string map {. \\.} $name]:"]
    if {[llength $values] != 1} {
        error "expected one noise line for $name, found [llength $values]"
    }
    return [lindex $values 0]
}

# autozero gates' share
# The deck prints one line for each of the nine noise sources of the four
# gates, and their powers add.
set noise_measure::GATE_LINES 36

proc noise_measure::gate_share {text {name gate}} {
    variable GATE_LINES
    set values [values_of $text "$name\\."]
    if {[llength $values] != $GATE_LINES} {
        error "expected $GATE_LINES noise lines of the autozero gates, found [llength $values]"
    }
    set power 0.0
    foreach value $values {
        if {$value < 0} {
            error "negative noise total of an autozero gate: $value"
        }
        set power [expr {$power + $value**2}]
    }
    return [expr {sqrt($power)}]
}

# input-referred estimate
# Three terms add in power, all referred to the column in volts rms: the
# amplify-phase output noise over the gain, the rest of the reset-phase noise
# on the OTA inputs, and the autozero gates' kT/C, both frozen by the sample
# and scaled by (Cs + Cf + Cp) / Cs, with Cf = Cs / gain. The reset-phase
# .noise already holds the gates' share, so kT/C of the input capacitors on
# both sides is added only where it exceeds that share.
proc noise_measure::estimate {gain amplify_v autozero_v gates_v kelvin} {
    variable C_SAMPLE
    variable C_PARASITIC
    variable BOLTZMANN
    if {$gain <= 0} {
        error "the gain must be above 0"
    }
    if {$amplify_v < 0 || $autozero_v < 0 || $gates_v < 0 || $kelvin <= 0} {
        error "noise totals must be positive and the temperature above 0 K"
    }
    if {$gates_v > $autozero_v} {
        error "the autozero gates' share exceeds the reset-phase total"
    }
    set c_input [expr {$C_SAMPLE * (1.0 + 1.0 / $gain) + $C_PARASITIC}]
    set scale   [expr {$c_input / $C_SAMPLE}]
    set ktc_in  [expr {sqrt(2.0 * $BOLTZMANN * $kelvin / $c_input)}]
    set added   [expr {sqrt(max(0.0, $ktc_in**2 - $gates_v**2))}]

    set amplify  [expr {$amplify_v / $gain}]
    set autozero [expr {sqrt($autozero_v**2 - $gates_v**2) * $scale}]
    set ktc      [expr {sqrt($gates_v**2 + $added**2) * $scale}]
    set total    [expr {sqrt($amplify**2 + $autozero**2 + $ktc**2)}]
    return [dict create amplify $amplify autozero $autozero ktc $ktc \
        gates [expr {$gates_v * $scale}] added [expr {$added * $scale}] total $total]
}
