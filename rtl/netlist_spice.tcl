# ==============================================================================
# netlist_spice.tcl: mapped ctrl Verilog typed out as SPICE
# ==============================================================================

namespace eval netlist_spice {
    namespace export read_pin_orders read_mapped write_subckt

    variable PORTS {ROWCLK EN RST_N TSCK TSI TLD INIT TRIM0 TRIM1 TRIM2 TRIM3 RDY TSO}
    variable SUPPLIES {VDD VDDD VSS VSS}
    variable OPEN_PINS {Q_N}
}

# cell pin orders
proc netlist_spice::read_pin_orders {text} {
    set orders [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set orders $cell [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $orders] == 0} {
        error "no .subckt lines in the cell library"
    }
    return $orders
}

# Verilog bit name to SPICE node
# Port bits become capitals without brackets (trim[2] is TRIM2), so they match
# the fixed subcircuit ports.
proc netlist_spice::node {name ports} {
    set name [string trim [string trimleft $name \\]]
    set plain [string map {[ "" ] ""} $name]
    if {[lsearch -exact $ports $name] >= 0} {
        return [string toupper $plain]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $name]} {
        error "net '$name' is not a plain name or bit"
    }
    return [string map {[ _ ] "" $ _} $name]
}

# module, ports and cells
proc netlist_spice::read_mapped {text} {
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all -line {//.*$} $text ""]
    set modules [regexp -all -inline {\mmodule\s+\S+\s*\(} $text]
    if {[llength $modules] != 1} {
        error "expected one module, found [llength $modules]"
    }
    if {[regexp {\massign\M} $text]} {
        error "assign statement in the mapped netlist"
    }
    if {[regexp {'[bhdo]|\{} $text]} {
        error "constant or concatenation in the mapped netlist"
    }

    # port bits
    set ports {}
    foreach {-> direction range name} [regexp -all -inline \
            {\m(input|output|inout)\s+(\[\d+:\d+\]\s*)?([A-Za-z_]\w*)\s*;} $text] {
        if {$direction eq "inout"} {
            error "inout port $name"
        }
        if {[regexp {\[(\d+):(\d+)\]} $range -> high low]} {
            for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                lappend ports "$name\[$bit\]"
            }
        } else {
            lappend ports $name
        }
    }
    if {[llength $ports] == 0} {
        error "no ports in the mapped netlist"
    }

    # cell instances
    set cells {}
    set body [lindex [regexp -inline {\)\s*;(.*)\mendmodule\M} $text] 1]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|wire)\M} $statement]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance pins]} {
            error "unread statement: [string range $statement 0 60]"
        }
        set connections [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $pins] {
            if {$net eq ""} {
                continue
            }
            dict set connections $pin [node $net $ports]
        }
        lappend cells [list [string trimleft $cell \\] \
            [string map {\\ "" [ _ ] ""} $instance] $connections]
    }
    if {[llength $cells] == 0} {
        error "no cell instances in the mapped netlist"
    }
    return [dict create ports $ports cells $cells]
}

# subcircuit text
proc netlist_spice::write_subckt {name design orders generator} {
    variable PORTS
    variable SUPPLIES
    variable OPEN_PINS

    set found [lsort [lmap port [dict get $design ports] {node $port [dict get $design ports]}]]
    if {$found ne [lsort $PORTS]} {
        error "ports [join $found] differ from [join $PORTS]"
    }

    set lines [list "* [string repeat = 78]" \
        "* $name.spice: $generator, do not edit" \
        "* [string repeat = 78]" "" \
        [wrap ".subckt $name [join $PORTS] VDDD VSS"] ""]
    set seen [dict create]
    foreach entry [dict get $design cells] {
        lassign $entry cell instance connections
        if {![dict exists $orders $cell]} {
            error "cell $cell is not in the cell library"
        }
        set key [string tolower $instance]
        if {[dict exists $seen $key]} {
            error "instance name $instance repeats"
        }
        dict set seen $key 1
        set nodes {}
        foreach pin [dict get $orders $cell] {
            if {[dict exists $SUPPLIES $pin]} {
                lappend nodes [dict get $SUPPLIES $pin]
            } elseif {[dict exists $connections $pin]} {
                lappend nodes [dict get $connections $pin]
            } elseif {$pin in $OPEN_PINS} {
                lappend nodes "open_${instance}_$pin"
            } else {
                error "pin $pin of $instance ($cell) is not connected"
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $orders $cell]} {
                error "$cell has no pin $pin (instance $instance)"
            }
        }
        lappend lines [wrap "X$instance [join $nodes] $cell"]
    }
    lappend lines "" ".ends $name"
    return [join $lines \n]\n
}

# continuation lines under 80 columns
proc netlist_spice::wrap {line} {
    set out {}
    set current ""
    foreach word [split $line " "] {
        if {$current ne "" && [string length "$current $word"] > 78} {
            lappend out $current
            set current "+ $word"
        } elseif {$current eq ""} {
            set current $word
        } else {
            append current " $word"
        }
    }
    lappend out $current
    return [join $out \n]
}

# command line: mapped Verilog, cell library, output
if {[info exists argv0] && [file tail $argv0] eq "netlist_spice.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh netlist_spice.tcl MAPPED.v CELLS.spice OUT.spice"
        exit 2
    }
    lassign $argv mapped library output
    if {[catch {
        set file [open $library]
        set orders [netlist_spice::read_pin_orders [read $file]]
        close $file
        set file [open $mapped]
        set design [netlist_spice::read_mapped [read $file]]
        close $file
        set text [netlist_spice::write_subckt ctrl $design $orders \
            "generated by rtl/netlist_spice.tcl from rtl/ctrl.sv"]
    } message]} {
        puts stderr "netlist_spice: $message"
        exit 1
    }
    set file [open $output w]
    puts -nonewline $file $text
    close $file
}
