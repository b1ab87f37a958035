# ==============================================================================
# draw.tcl: Magic layout of the drawn core, ota and cmfb
# ==============================================================================

# Every device is drawn by the kit's generator as single-finger units, so a
# matched or ratioed group is an ordering of identical units in one row. Each
# row has one channel below it and one above. Sources and drains drop on
# Metal1 into the channel below, gates rise on Metal1 into the channel above,
# and each net gets one straight Metal2 track in every channel it reaches.
# Nets that reach more than one channel, and every port, get one Metal3 riser
# near the middle of their pins. Nothing is routed around anything.
#
# Sizes and finger counts come from the netlists that xschem writes of the
# schematics, so this script holds only placement, matching and wires. Each
# row is written as its left half, and the right half is its mirror image
# with every P device and net exchanged for its N partner, so the two sides
# of the amplifier see the same wires. Tracks and risers of partner nets are
# placed as mirror images too.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set netlist_dir [file normalize \
    [expr {[info exists env(NETLIST_DIR)] ? $env(NETLIST_DIR) : "build/cells"}]]
file delete -force $out
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

set GAP        0.30
set TIE_GAP    0.60
set PITCH      0.80
set TRACK      0.30
set CLEAR      0.60
set NWELL_X    0.62
set NWELL_Y    0.44
set CAP_GAP    2.00

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

# a length as xschem writes it (2.0u or 20.7e-6), in um
proc microns {text} {
    if {[regexp {^([-+0-9.eE]+)u$} $text -> number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $text]} {
        return [expr {$text * 1e6}]
    }
    error "unreadable length $text"
}

# parts of one subcircuit: name {kind w l count}, w being the total width of
# a transistor over its fingers and count its fingers
proc read_netlist {path cell} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text " " text
    set inside 0
    set parts [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        set params [dict create]
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        switch -- $model {
            sg13_hv_nmos - sg13_hv_pmos {
                dict set parts $name [list [expr {$model eq "sg13_hv_nmos" ? "n" : "p"}] \
                    [microns [dict get $params w]] [microns [dict get $params l]] \
                    [dict get $params ng]]
            }
            cap_cmim {
                dict set parts $name [list cap [microns [dict get $params w]] \
                    [microns [dict get $params l]] 1]
            }
            default {
                error "$cell: part $name of model $model cannot be drawn"
            }
        }
    }
    if {[dict size $parts] == 0} {
        error "no subcircuit $cell in $path"
    }
    return $parts
}

# ------------------------------------------------------------------------------
# Units of a row
# ------------------------------------------------------------------------------

# Each unit is {name kind w l drain gate source}, with kind n, p or tie.
# A unit's core origin is the lower-left corner of the NMOS generator's box,
# and a PMOS box sits NWELL_X left and NWELL_Y below it. In a row facing down
# the gate contact is on top, sources and drains leave downwards and gates
# upwards; a row facing up has the contact below and the opposite exits.
proc unit_width {unit} {
    lassign $unit name kind w l
    if {$kind eq "tie"} { return 0.46 }
    return [expr {$l + 0.68}]
}

# lowest and highest drawn point of a unit above the core origin, well aside
proc unit_span {unit facing} {
    lassign $unit name kind w l
    if {$kind eq "tie"} { return [list 0.18 [expr {$w + 0.18}]] }
    if {$facing eq "down"} { return [list 0.0 [expr {$w + 0.48}]] }
    if {$kind eq "n"} { return [list 0.07 [expr {$w + 0.55}]] }
    return [list -0.12 [expr {$w + 0.37}]]
}

# core origin of each unit of a row starting at x0
proc unit_positions {units x0} {
    global GAP TIE_GAP
    set positions {}
    set x $x0
    set previous ""
    foreach unit $units {
        set kind [lindex $unit 1]
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "tie" || $kind eq "tie" ? $TIE_GAP : $GAP)}]
        }
        set previous $kind
        lappend positions $x
        set x [expr {$x + [unit_width $unit]}]
    }
    return $positions
}

proc row_width {units} {
    set positions [unit_positions $units 0.0]
    return [expr {[lindex $positions end] + [unit_width [lindex $units end]]}]
}

# pins of a unit at x as {net x1 x2 way}; sources, drains and ties leave
# along the row's facing, gates across it
proc unit_pins {unit x} {
    lassign $unit name kind w l drain gate source
    if {$kind eq "tie"} {
        return [list [list $drain [expr {$x + 0.10}] [expr {$x + 0.36}] along]]
    }
    set centre [expr {$x + 0.34 + $l / 2.0}]
    return [list \
        [list $drain [expr {$x + 0.02}] [expr {$x + 0.28}] along] \
        [list $source [expr {$x + $l + 0.40}] [expr {$x + $l + 0.66}] along] \
        [list $gate [expr {$centre - 0.13}] [expr {$centre + 0.13}] across]]
}

# channel that a pin's stub reaches, below the row (its own index) or above
proc pin_channel {index facing way} {
    set down [expr {($facing eq "down") == ($way eq "along")}]
    return [list [expr {$down ? $index : $index + 1}] [expr {$down ? "down" : "up"}]]
}

# place one row; returns its pins as {net x1 x2 y side}, side being the
# direction in which the stub leaves the pin
proc place_row {units x0 y0 well facing} {
    global NWELL_X NWELL_Y
    set pins {}
    foreach unit $units x [unit_positions $units $x0] {
        lassign $unit name kind w l drain gate source
        set along [expr {$facing eq "down" ? "down" : "up"}]
        set across [expr {$facing eq "down" ? "up" : "down"}]
        if {$kind eq "tie"} {
            set diffusion [expr {$well eq "" ? "hvpsubdiff" : "hvnsubdiff"}]
            set contact   [expr {$well eq "" ? "hvpsubdiffcont" : "hvnsubdiffcont"}]
            rect $diffusion [expr {$x + 0.08}] [expr {$y0 + 0.18}] \
                [expr {$x + 0.38}] [expr {$y0 + 0.18 + $w}]
            rect $contact [expr {$x + 0.15}] [expr {$y0 + 0.25}] \
                [expr {$x + 0.31}] [expr {$y0 + 0.11 + $w}]
            rect metal1 [expr {$x + 0.10}] [expr {$y0 + 0.25}] \
                [expr {$x + 0.36}] [expr {$y0 + 0.11 + $w}]
            set y_pin [expr {$along eq "down" ? $y0 + 0.25 : $y0 + 0.11 + $w}]
            lappend pins [list $drain [expr {$x + 0.10}] [expr {$x + 0.36}] $y_pin $along]
            continue
        }
        set model [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set top [expr {$facing eq "down"}]
        set params [dict merge [sg13g2::${model}_defaults] [list w $w l $l \
            nf 1 guard 0 botc [expr {!$top}] topc $top viasrc 0 viadrn 0 viagate 0]]
        if {$kind eq "n"} {
            box [grid $x]um [grid $y0]um [grid $x]um [grid $y0]um
        } else {
            box [grid [expr {$x - $NWELL_X}]]um [grid [expr {$y0 - $NWELL_Y}]]um \
                [grid [expr {$x - $NWELL_X}]]um [grid [expr {$y0 - $NWELL_Y}]]um
        }
        magic::gencell sg13g2::$model $name {*}$params

        # stripes and gate pad, which the generator moves with the contact
        if {$facing eq "down"} {
            set y_bottom 0.25
            set y_top    [expr {$w + 0.11}]
            set y_gate   [expr {$w + 0.32}]
        } elseif {$kind eq "n"} {
            set y_bottom 0.44
            set y_top    [expr {$w + 0.30}]
            set y_gate   0.23
        } else {
            set y_bottom 0.25
            set y_top    [expr {$w + 0.11}]
            set y_gate   0.04
        }
        set y_stripe [expr {$y0 + ($facing eq "down" ? $y_bottom : $y_top)}]
        foreach pin [unit_pins $unit $x] {
            lassign $pin net x1 x2 way
            if {$way eq "along"} {
                lappend pins [list $net $x1 $x2 $y_stripe $along]
            } else {
                lappend pins [list $net $x1 $x2 [expr {$y0 + $y_gate}] $across]
            }
        }
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# a channel holds a net twice when it reaches it from below and from above;
# side is the direction of the stubs that land on the track
proc track_y {tracks channel net side} {
    foreach track $tracks {
        if {[lindex $track 0] == $channel && [lindex $track 1] eq $net
            && [lindex $track 3] eq $side} {
            return [lindex $track 2]
        }
    }
    error "no track for $net in channel $channel from $side"
}

proc partner {net} {
    global net_partners
    if {[dict exists $net_partners $net]} {
        return [dict get $net_partners $net]
    }
    return ""
}

# Each taken line is {x y1 y2 mirrored}. A riser of a net without a partner
# keeps two pitches from a mirrored one, so that it couples to neither side.
proc riser_clear {x y1 y2 taken mirrored} {
    global PITCH
    foreach used $taken {
        lassign $used ux uy1 uy2 umirrored
        set space [expr {$umirrored == $mirrored ? $PITCH : 2 * $PITCH}]
        if {abs($ux - $x) < $space - 0.01 && $y1 < $uy2 + 0.5 && $uy1 < $y2 + 0.5} {
            return 0
        }
    }
    return 1
}

# first free x for a vertical Metal3 line from y1 to y2, nearest the target;
# with a centre, the line and its mirror image about the centre are both
# free and a pitch apart
proc free_x {target y1 y2 taken {centre ""}} {
    global PITCH
    set mirrored [expr {$centre ne ""}]
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step + 1) / 2 * $PITCH / 2 * ($step % 2 ? 1 : -1)}]
        set x [grid [expr {$target + $offset}]]
        if {![riser_clear $x $y1 $y2 $taken $mirrored]} continue
        if {!$mirrored} { return $x }
        set mirror [grid [expr {2 * $centre - $x}]]
        if {abs($x - $mirror) >= $PITCH && [riser_clear $mirror $y1 $y2 $taken 1]} {
            return $x
        }
    }
    error "no room for a riser near x $target"
}

# rows: list of {kind well units facing}, bottom first; kind n or p, well the
# NWell net of a p row. caps: list of {name side top bottom} above the last
# row. ports: nets to label, in the schematic's order.
proc draw_cell {cell rows caps ports} {
    global PITCH TRACK CLEAR NWELL_X NWELL_Y CAP_GAP

    load $cell -force

    # channel contents: channel i lies below row i; lower tracks take stubs
    # rising from the row below, upper tracks stubs falling from the row above
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set lower($index) {}
        set upper($index) {}
    }
    set index 0
    foreach row $rows {
        lassign $row kind well units facing
        foreach unit $units {
            foreach pin [unit_pins $unit 0] {
                lassign $pin net x1 x2 way
                if {$net eq ""} continue
                lassign [pin_channel $index $facing $way] channel side
                if {$side eq "down" && $net ni $upper($channel)} {
                    lappend upper($channel) $net
                }
                if {$side eq "up" && $net ni $lower($channel)} {
                    lappend lower($channel) $net
                }
            }
        }
        incr index
    }
    foreach cap $caps {
        lassign $cap name side top bottom
        foreach net [list $top $bottom] {
            if {$net ni $upper($count)} { lappend upper($count) $net }
        }
    }

    # width of the widest row or of the capacitor row, and the axis
    set right 0.0
    foreach row $rows {
        set right [expr {max($right, [row_width [lindex $row 2]])}]
    }
    set cap_width [expr {-$CAP_GAP}]
    foreach cap $caps {
        set cap_width [expr {$cap_width + [lindex $cap 1] + 1.2 + $CAP_GAP}]
    }
    set right [expr {max($right, $cap_width)}]
    set axis [expr {$right / 2.0}]

    # pin spans in each channel, rows centred on the axis
    set extent [dict create]
    set pin_x [dict create]
    set index 0
    foreach row $rows {
        lassign $row kind well units facing
        set x0 [expr {$axis - [row_width $units] / 2.0}]
        foreach unit $units x [unit_positions $units $x0] {
            foreach pin [unit_pins $unit $x] {
                lassign $pin net x1 x2 way
                if {$net eq ""} continue
                lassign [pin_channel $index $facing $way] channel side
                dict lappend extent "$channel $net $side" $x1 $x2
                dict lappend pin_x $net [expr {($x1 + $x2) / 2.0}]
            }
        }
        incr index
    }

    # capacitor plates, the vias of the right half at mirrored corners
    set x [expr {$axis - $cap_width / 2.0}]
    set plates {}
    foreach cap $caps {
        lassign $cap name side top bottom
        set plate [expr {$side + 1.2}]
        if {$x + $plate / 2.0 < $axis} {
            set x_bottom [expr {$x + 0.8}]
            set x_top    [expr {$x + $plate - 1.2}]
        } else {
            set x_bottom [expr {$x + $plate - 0.8}]
            set x_top    [expr {$x + 1.2}]
        }
        lappend plates [list $name $side $top $bottom $x $x_top $x_bottom]
        foreach net [list $top $bottom] x_via [list $x_top $x_bottom] {
            dict lappend extent "$count $net down" [expr {$x_via - 0.15}] [expr {$x_via + 0.15}]
            dict lappend pin_x $net $x_via
        }
        set x [expr {$x + $plate + $CAP_GAP}]
    }

    # Track slots, channel heights and risers. Partner nets whose pins lie on
    # opposite halves of a channel share one slot as mirror images, other
    # partners take adjacent slots. A riser that pulls a shared track across
    # the axis splits that slot, and the steps run again.
    set split {}
    while 1 {
        # slots
        # Nets without a partner and mirrored pairs sit at the channel's edges,
        # those rising from below at the bottom. Partners whose tracks both
        # cross the axis sit in the middle, two empty slots away from every
        # other track and in alternating order (P N, then N P), so that both
        # tracks of such a pair see the same neighbours.
        for {set index 0} {$index <= $count} {incr index} {
            set crossing {}
            foreach side {up down} {
                set nets [expr {$side eq "up" ? "lower" : "upper"}]
                set nets [set ${nets}($index)]
                set edge($side) {}
                set done {}
                foreach net $nets {
                    if {$net in $done} continue
                    set other [partner $net]
                    if {$other eq "" || $other ni $nets} {
                        lappend edge($side) [list [list $net $side]]
                        lappend done $net
                        continue
                    }
                    set span [dict get $extent "$index $net $side"]
                    set span_other [dict get $extent "$index $other $side"]
                    set low  [tcl::mathfunc::min {*}$span]
                    set high [tcl::mathfunc::max {*}$span]
                    set low_other  [tcl::mathfunc::min {*}$span_other]
                    set high_other [tcl::mathfunc::max {*}$span_other]
                    set apart [expr {($high < $axis - $PITCH && $low_other > $axis + $PITCH)
                        || ($high_other < $axis - $PITCH && $low > $axis + $PITCH)}]
                    if {$apart && "$index $net" ni $split} {
                        lappend edge($side) [list [list $net $side] [list $other $side]]
                    } else {
                        set pair [list [list [list $net $side]] [list [list $other $side]]]
                        if {[llength $crossing] % 8 == 4} {
                            set pair [lreverse $pair]
                        }
                        lappend crossing {} {} {*}$pair
                    }
                    lappend done $net $other
                }
            }
            set slots($index) $edge(up)
            if {[llength $crossing] > 0} {
                lappend slots($index) {*}$crossing {} {}
            } elseif {[llength $edge(up)] > 0 && [llength $edge(down)] > 0} {
                lappend slots($index) {}
            }
            lappend slots($index) {*}[lreverse $edge(down)]
        }

        # channels and row heights, bottom up
        set y 0.0
        set row_y {}
        set tracks {}
        for {set index 0} {$index <= $count} {incr index} {
            set base [expr {$y + $CLEAR}]
            set position 0
            foreach slot $slots($index) {
                foreach entry $slot {
                    lassign $entry net side
                    lappend tracks [list $index $net [expr {$base + $position * $PITCH}] $side]
                }
                incr position
            }
            set y [expr {$base + ($position - 1) * $PITCH + $CLEAR + 2 * $TRACK}]
            if {$index == $count} { break }

            lassign [lindex $rows $index] kind well units facing
            set bottom 0.0
            set top 0.0
            foreach unit $units {
                lassign [unit_span $unit $facing] low high
                set bottom [expr {min($bottom, $low)}]
                set top [expr {max($top, $high)}]
            }
            if {$kind eq "p"} {
                set bottom [expr {min($bottom, -$NWELL_Y)}]
                set top [expr {$top + 0.32}]
                foreach unit $units {
                    set top [expr {max($top, [lindex $unit 2] + 0.80)}]
                }
            }
            set y [expr {$y - $bottom}]
            lappend row_y $y
            set y [expr {$y + $top}]
        }
        set cap_base [expr {$y + $CAP_GAP}]

        # risers for each net that reaches two channels or is a port, near the
        # middle of its pins; partners get mirror images spanning both nets
        set reach [dict create]
        foreach track $tracks {
            lassign $track channel net y_track
            dict lappend reach $net $y_track
        }
        set order {}
        dict for {net ys} $reach {
            if {[llength $ys] > 1 || $net in $ports} {
                set other [partner $net]
                if {$other ne "" && [dict exists $reach $other]} {
                    lappend ys {*}[dict get $reach $other]
                }
                lappend order [list $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}] $ys]
            }
        }
        set risers [dict create]
        set taken {}
        foreach plate $plates {
            lassign $plate name side top bottom x x_top x_bottom
            foreach net [list $top $bottom] x_via [list $x_top $x_bottom] {
                set y_track [track_y $tracks $count $net down]
                lappend taken [list $x_via [expr {$y_track - 0.25}] [expr {$y_track + 0.25}] 1]
            }
        }
        foreach entry [lsort -real -decreasing -index 1 $order] {
            lassign $entry net span ys
            if {[dict exists $risers $net]} continue
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $TRACK / 2}]
            set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $TRACK / 2, $y1 + 1.0)}]
            set xs [lsort -real [dict get $pin_x $net]]
            set target [lindex $xs [expr {[llength $xs] / 2}]]
            set other [partner $net]
            if {$other ne "" && [dict exists $reach $other]} {
                set x_riser [free_x $target $y1 $y2 $taken $axis]
                set x_other [grid [expr {2 * $axis - $x_riser}]]
                dict set risers $other [list $x_other $y1 $y2]
                lappend taken [list $x_other $y1 $y2 1] [list $x_riser $y1 $y2 1]
            } else {
                set x_riser [free_x $target $y1 $y2 $taken]
                lappend taken [list $x_riser $y1 $y2 0]
            }
            dict set risers $net [list $x_riser $y1 $y2]
        }

        set overlaps {}
        for {set index 0} {$index <= $count} {incr index} {
            foreach slot $slots($index) {
                if {[llength $slot] != 2} continue
                set spans {}
                foreach entry $slot {
                    lassign $entry net side
                    set xs [dict get $extent "$index $net $side"]
                    if {[dict exists $risers $net]} {
                        lappend xs [lindex [dict get $risers $net] 0]
                    }
                    lappend spans [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
                }
                lassign $spans low high low_other high_other
                if {$low < $high_other + $PITCH && $low_other < $high + $PITCH} {
                    lappend overlaps "$index [lindex $slot 0 0]" "$index [lindex $slot 1 0]"
                }
            }
        }
        if {[llength $overlaps] == 0} break
        lappend split {*}$overlaps
    }

    # rows
    set all_pins {}
    set index 0
    foreach row $rows y $row_y {
        lassign $row kind well units facing
        set x0 [expr {$axis - [row_width $units] / 2.0}]
        set pins [place_row $units $x0 $y $well $facing]
        puts [format "row %d of %s at x %.2f y %.2f, %d units" $index $cell $x0 $y [llength $units]]
        if {$kind eq "p"} {
            set top 0.0
            foreach unit $units {
                set top [expr {max($top, [lindex [unit_span $unit $facing] 1])}]
            }
            set top [expr {$top + 0.32}]
            foreach unit $units {
                set top [expr {max($top, [lindex $unit 2] + 0.80)}]
            }
            rect nwell [expr {$x0 - $NWELL_X}] [expr {$y - $NWELL_Y}] \
                [expr {$x0 + [row_width $units] + $NWELL_X}] [expr {$y + $top}]
        }
        foreach pin $pins { lappend all_pins [concat $index $pin] }
        incr index
    }

    # stubs from pins to tracks
    # A stub whose partner net has its own track in the channel runs on to
    # the farther of the two tracks, so that both nets' stubs are equally
    # long and each crosses the other's track.
    foreach pin $all_pins {
        lassign $pin row net x1 x2 y_pin side
        if {$net eq ""} continue
        set channel [expr {$side eq "down" ? $row : $row + 1}]
        set y_track [track_y $tracks $channel $net $side]
        set y_end $y_track
        set other [partner $net]
        if {$other ne "" && ![catch {track_y $tracks $channel $other $side} y_other]} {
            set y_end [expr {$side eq "down" ? min($y_track, $y_other) : max($y_track, $y_other)}]
        }
        if {$side eq "down"} {
            rect metal1 $x1 [expr {$y_end - $TRACK / 2}] $x2 $y_pin
        } else {
            rect metal1 $x1 $y_pin $x2 [expr {$y_end + $TRACK / 2}]
        }
        rect via1 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
    }

    # capacitors above the last channel, each joined to its tracks by a stack
    # of vias at one corner of its plate
    foreach plate $plates {
        lassign $plate name side top bottom x x_top x_bottom
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
        box [grid $x]um [grid $cap_base]um [grid $x]um [grid $cap_base]um
        magic::gencell sg13g2::cap_cmim $name {*}$params
        set size [expr {$side + 1.2}]
        foreach {net end x_via} [list $bottom bottom $x_bottom $top top $x_top] {
            set y_track [track_y $tracks $count $net down]
            if {$end eq "bottom"} {
                rect metal5 [expr {$x_via - 0.25}] [expr {$y_track - 0.25}] \
                    [expr {$x_via + 0.25}] $cap_base
            } else {
                set y_top [expr {$y_track + 1.2}]
                rect metal6 [expr {$x_via - 0.82}] [expr {$y_top - 0.82}] \
                    [expr {$x_via + 0.82}] [expr {$cap_base + $size / 2.0}]
                centred via5 $x_via $y_top 0.62 0.62
                centred metal5 $x_via $y_top 1.0 1.0
                rect metal5 [expr {$x_via - 0.25}] [expr {$y_track - 0.25}] \
                    [expr {$x_via + 0.25}] $y_top
            }
            centred via4 $x_via $y_track 0.30 0.30
            centred metal4 $x_via $y_track 0.50 0.50
            centred via3 $x_via $y_track 0.30 0.30
            centred metal3 $x_via $y_track 0.50 0.50
            centred via2 $x_via $y_track 0.30 0.30
        }
    }

    # tracks, then risers
    foreach track $tracks {
        lassign $track channel net y_track side
        set xs [dict get $extent "$channel $net $side"]
        if {[dict exists $risers $net]} {
            set x_riser [lindex [dict get $risers $net] 0]
            lappend xs [expr {$x_riser - $TRACK / 2}] [expr {$x_riser + $TRACK / 2}]
            centred via2 $x_riser $y_track $TRACK $TRACK
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 - $x1 < 0.6} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.3}]
            set x2 [expr {$middle + 0.3}]
        }
        rect metal2 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
        puts [format "track %s channel %d y %.2f x %.2f to %.2f" $net $channel $y_track $x1 $x2]
    }
    dict for {net riser} $risers {
        lassign $riser x_riser y1 y2
        rect metal3 [expr {$x_riser - $TRACK / 2}] $y1 [expr {$x_riser + $TRACK / 2}] $y2
        puts [format "riser %s x %.2f y %.2f to %.2f" $net $x_riser $y1 $y2]
    }

    # ports on the risers
    set number 0
    foreach net $ports {
        incr number
        lassign [dict get $risers $net] x_riser y1
        set y_label [expr {$y1 + $TRACK / 2}]
        box [grid [expr {$x_riser - 0.1}]]um [grid [expr {$y_label - 0.1}]]um \
            [grid [expr {$x_riser + 0.1}]]um [grid [expr {$y_label + 0.1}]]um
        label $net c metal3
        port make $number
    }

    select top cell
    save $cell
    gds write $cell
}

# ------------------------------------------------------------------------------
# Device tables and row orders
# ------------------------------------------------------------------------------

# device NAME DRAIN GATE SOURCE names the wires of one schematic device; its
# kind, finger width, length and finger count come from the netlist. A
# finger width off Magic's 5 nm grid stops the script.
proc device {name drain gate source} {
    global devices parts
    if {![dict exists $parts $name]} {
        error "device $name is not in the schematic"
    }
    lassign [dict get $parts $name] kind w l fingers
    set unit [expr {$w / $fingers}]
    if {abs($unit - [grid $unit]) > 1e-6} {
        error "device $name: finger width $unit um is off the 5 nm grid"
    }
    dict set devices $name [list $kind [grid $unit] $l $drain $gate $source]
}

proc fingers {name} {
    global parts
    return [lindex [dict get $parts $name] 3]
}

proc half {name} {
    set count [fingers $name]
    if {$count % 2} {
        error "device $name has $count fingers, which do not split evenly"
    }
    return [expr {$count / 2}]
}

proc repeat {count args} {
    set tokens {}
    for {set index 0} {$index < $count} {incr index} {
        lappend tokens {*}$args
    }
    return $tokens
}

# Two devices of n fingers each across one half of a row, n being split
# between them, in A B B A groups so that both centroids stay near the
# group's middle; the mirrored half completes each device
proc spread {a b} {
    set total [fingers $a]
    if {[fingers $b] != $total} {
        error "$a and $b differ in finger count"
    }
    set left_a [expr {($total + 1) / 2}]
    set left_b [expr {$total / 2}]
    set tokens {}
    for {set index 0} {$index < $total} {incr index} {
        set pick [expr {$index % 4 == 0 || $index % 4 == 3 ? "a" : "b"}]
        if {($pick eq "a" && $left_a == 0) || ($pick eq "b" && $left_b == 0)} {
            set pick [expr {$pick eq "a" ? "b" : "a"}]
        }
        lappend tokens [set $pick]
        incr left_$pick -1
    }
    return $tokens
}

# the token that mirrors a left-half token on the right half: a device goes
# to its partner with drain and source exchanged, and !NAME, a single finger
# that cannot be split, to a dummy of its size
proc mirror_token {token} {
    global device_partners
    if {$token eq "tie" || $token eq "dummy"} { return $token }
    if {[string match dummy:* $token]} {
        set name [string range $token 6 end]
        if {[dict exists $device_partners $name]} {
            set name [dict get $device_partners $name]
        }
        return dummy:$name
    }
    if {[string match !* $token]} {
        return dummy:[string range $token 1 end]
    }
    set flip [string match */ $token]
    set name [string trimright $token /]
    if {[dict exists $device_partners $name]} {
        set name [dict get $device_partners $name]
    }
    return $name[expr {$flip ? "" : "/"}]
}

# A row is its left half, outer end first, a centre, and the mirror of the
# left half. Unit, tie and dummy names run on through the cell, since the
# generator edits an existing instance of the same name instead of adding
# one. A plain dummy takes the size of its neighbour in the row.
proc row {kind well rail left centre {facing down}} {
    global devices spare count
    set order $left
    lappend order {*}$centre
    foreach token [lreverse $left] {
        lappend order [mirror_token $token]
    }
    set units {}
    set length [llength $order]
    for {set index 0} {$index < $length} {incr index} {
        set token [string trimleft [lindex $order $index] !]
        if {$token eq "tie"} {
            lappend units [list T[incr spare] tie 1.0 0 $rail "" ""]
            continue
        }
        if {$token eq "dummy" || [string match dummy:* $token]} {
            if {$token eq "dummy"} {
                set step [expr {$index == 0 || [lindex $order [expr {$index - 1}]] eq "tie" ? 1 : -1}]
                set token [lindex $order [expr {$index + $step}]]
            }
            set neighbour [string trimright [string trimleft $token !] /]
            regsub {^dummy:} $neighbour {} neighbour
            lassign [dict get $devices $neighbour] type w l
            lappend units [list D[incr spare] $type $w $l $rail $rail $rail]
            continue
        }
        set flip [string match */ $token]
        set token [string trimright $token /]
        lassign [dict get $devices $token] type w l drain gate source
        if {$flip} { lassign [list $source $drain] drain source }
        dict incr count $token
        lappend units [list ${token}_[dict get $count $token] $type $w $l $drain $gate $source]
    }

    # the halves must be mirror images in size
    for {set index 0} {$index < $length / 2} {incr index} {
        set this [lrange [lindex $units $index] 1 3]
        set that [lrange [lindex $units end-$index] 1 3]
        if {$this ne $that} {
            error "row units $index and [expr {$length - 1 - $index}] differ: $this, $that"
        }
    }
    return [list $kind $well $units $facing]
}

# every finger of the schematic drawn exactly once, every capacitor at its
# schematic size
proc check_counts {cell caps} {
    global parts count
    dict for {name part} $parts {
        lassign $part kind w l fingers
        if {$kind eq "cap"} {
            set drawn [lsearch -all -index 0 $caps $name]
            if {[llength $drawn] != 1} {
                error "$cell: capacitor $name drawn [llength $drawn] times"
            }
            continue
        }
        set drawn [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$drawn != $fingers} {
            error "$cell: $name drawn with $drawn fingers, the schematic has $fingers"
        }
    }
}

# capacitor NAME gives {name side top bottom} from the schematic
proc capacitor {name top bottom} {
    global parts
    lassign [dict get $parts $name] kind w l
    if {$kind ne "cap" || abs($w - $l) > 1e-6} {
        error "capacitor $name is not a square cap_cmim"
    }
    return [list $name [grid $w] $top $bottom]
}

# ------------------------------------------------------------------------------
# cmfb
# ------------------------------------------------------------------------------

set parts [read_netlist [file join $netlist_dir cmfb.spice] cmfb]
set devices [dict create]
set count [dict create]
set spare 0
set device_partners [dict create]
set net_partners [dict create OUTP OUTN OUTN OUTP ROP RON RON ROP RCP RCN RCN RCP]
foreach side {P N} {
    foreach type {N P} {
        set gate_r [expr {$type eq "N" ? "PHR"  : "PHRB"}]
        set gate_a [expr {$type eq "N" ? "PHA"  : "PHAB"}]
        set gate_i [expr {$type eq "N" ? "INIT" : "INITB"}]
        device MAO$side$type RO$side $gate_r VCM
        device MAC$side$type RC$side $gate_r VCMREF
        device MRO$side$type RO$side $gate_a OUT$side
        device MRC$side$type RC$side $gate_a VCTRL
        device MIO$side$type RO$side $gate_i VCM
        device MIC$side$type RC$side $gate_i VCMREF
    }
}
foreach name {MAO MAC MRO MRC MIO MIC} {
    foreach type {N P} {
        dict set device_partners ${name}P$type ${name}N$type
        dict set device_partners ${name}N$type ${name}P$type
    }
}
device MIVN VCTRL INIT  VCMREF
device MIVP VCTRL INITB VCMREF

# both sides mirrored about the wake switch of VCTRL
set cmfb_rows [list \
    [row n "" VSS {tie dummy MAOPN MACPN MROPN MRCPN MIOPN MICPN} {MIVN}] \
    [row p VDDA VDDA {tie dummy MAOPP MACPP MROPP MRCPP MIOPP MICPP} {MIVP}]]

# sense and refresh capacitors of two units each, mirrored
set cmfb_caps [list \
    [capacitor CSP1 VCTRL OUTP] [capacitor CRP1 RCP ROP] \
    [capacitor CSP2 VCTRL OUTP] [capacitor CRP2 RCP ROP] \
    [capacitor CRN2 RCN RON]    [capacitor CSN2 VCTRL OUTN] \
    [capacitor CRN1 RCN RON]    [capacitor CSN1 VCTRL OUTN]]
check_counts cmfb $cmfb_caps
draw_cell cmfb $cmfb_rows $cmfb_caps \
    {OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT INITB VDDA VSS}

# ------------------------------------------------------------------------------
# ota
# ------------------------------------------------------------------------------

set parts [read_netlist [file join $netlist_dir ota.spice] ota]
set devices [dict create]
set count [dict create]
set device_partners [dict create]
set net_partners [dict create]
foreach {p n} {INP INN FOLDP FOLDN GATEP GATEN SINKP SINKN OUTP OUTN XP XN YP YN} {
    dict set net_partners $p $n
    dict set net_partners $n $p
}
foreach {p n} {MINP MINN MESP MESN MFSP MFSN MPCP MPCN MNCP MNCN MNSP MNSN MCMP MCMN
        MOPP MOPN MCPP MCPN MONP MONN MBP MBN MFP MFN MIBP MIBN MOFFN0 MOFFN1
        MOFFO0 MOFFO1} {
    dict set device_partners $p $n
    dict set device_partners $n $p
}

# bias diodes
device MNB   IBN   IBN   VSS
device MNCB  IBNC  IBNC  VSS
device MPB   IBP   IBP   VDDA
device MPCB  IBPC  IBPC  VDDA
device MSTB  IBST  IBST  VDDA

# input pair, escape pair and tail
device MTAIL TAIL  IBN   VSS
device MINP  FOLDP INP   TAIL
device MINN  FOLDN INN   TAIL
device MESP  FOLDP IBN   TAIL
device MESN  FOLDN IBN   TAIL

# folding sources, cascodes and sinks
device MFSP  FOLDP IBP   VDDA
device MFSN  FOLDN IBP   VDDA
device MPCP  GATEP IBPC  FOLDP
device MPCN  GATEN IBPC  FOLDN
device MNCP  GATEP IBNC  SINKP
device MNCN  GATEN IBNC  SINKN
device MNSP  SINKP IBN   VSS
device MNSN  SINKN IBN   VSS

# common-mode control and replica
device MCTL  CMD    VCTRL  VSS
device MREP  VCMREF VCMREF VSS
device MCMD  CMD    CMD    VDDA
device MCMP  FOLDP  CMD    VDDA
device MCMN  FOLDN  CMD    VDDA
device MRPS  VCMREF IBP    VDDA

# output stages
foreach {side other} {P N N P} {
    device MOP$side OUT$side GATE$side VDDO
    device MCP$side X$other  GATE$side VDDO
    device MON$side OUT$side Y$side    VSS
    device MB$side  X$side   Y$side    VSS
    device MF$side  Y$side   IBNC      X$side
    device MIB$side Y$side   IBST      VDDA
}
device MOFFN0 YP    ENB_H VSS
device MOFFN1 YN    ENB_H VSS
device MOFFO0 GATEP EN_H  VDDO
device MOFFO1 GATEN EN_H  VDDO

# a ratioed array of one side: the copy or FVF device in the middle,
# interleaved with output fingers, a dummy of the output device's size at
# each end
proc ratioed {output copy} {
    set copies [fingers $copy]
    set outer [expr {[fingers $output] - $copies + 1}]
    if {$outer < 0} {
        error "$output has fewer fingers than $copy"
    }
    set middle [list $copy]
    for {set index 1} {$index < $copies} {incr index} {
        lappend middle $output $copy
    }
    return [concat dummy:$output [repeat [expr {$outer / 2}] $output] $middle  [repeat [expr {$outer - $outer / 2}] $output] dummy:$output]
}

# Rows from the bottom: NMOS bias, input pair in two rows, output NMOS, NMOS
# cascodes, PMOS cascodes, output PMOS and PMOS sources. Facing rows pair up
# so that the cascode drains and the output PMOS gates, which make GATEP and
# GATEN, share two adjacent channels and those nodes stay short.

# NMOS bias row: tail on the outside, sinks about their diode
set bias_row [row n "" VSS \
    [concat tie dummy [repeat [half MTAIL] MTAIL] dummy tie dummy \
        [spread MNSP MNSN] [repeat [half MNB] MNB]] {} up]

# input pair in common centroid, BAAB under ABBA, escape pair beside it
set input_low  [row n "" VSS {tie dummy MESN MESP MINN MINP} {}]
set input_high [row n "" VSS {tie dummy MESP MESN MINP MINN} {} up]

# output NMOS of each side with its FVF device in the middle of its array
set output_n [row n "" VSS [concat tie dummy MOFFN0 MFP [ratioed MONP MBP]] {tie}]

# NMOS cascodes interdigitated, the control device about its replica
set cascode_n [row n "" VSS \
    [concat tie dummy !MNCB dummy tie dummy [spread MNCP MNCN] dummy tie \
        dummy [repeat [half MCTL] MCTL]] {MREP} up]

# PMOS cascodes about their bias diode, each side's FVF bias source beside
# half of its diode in the middle
set cascode_p [row p VDDA VDDA \
    [concat tie dummy [spread MPCP MPCN] dummy tie dummy [repeat [fingers MIBP] MIBP] \
        [repeat [half MSTB] MSTB] dummy] {tie MPCB tie}]

# output PMOS of each side with its copy in the middle of its array
set output_p [row p VDDO VDDO [concat tie dummy MOFFO0 [ratioed MOPP MCPP]] {tie} up]

# PMOS sources: folding sources about their diode and the replica source,
# which sits between ties, CMFB adders beside their diode
set sources [row p VDDA VDDA \
    [concat tie dummy [repeat [half MCMP] MCMP MCMN] \
        [repeat [half MCMD] MCMD] dummy tie dummy [spread MFSP MFSN] \
        [repeat [half MPB] MPB]] {dummy tie MRPS tie dummy}]

set ota_rows [list $bias_row $input_low $input_high $output_n $cascode_n \
    $cascode_p $output_p $sources]

# compensation capacitors, mirrored
set ota_caps [list [capacitor CCFP FOLDP OUTP] [capacitor CCSP SINKP OUTP] \
    [capacitor CCSN SINKN OUTN] [capacitor CCFN FOLDN OUTN]]
check_counts ota $ota_caps
draw_cell ota $ota_rows $ota_caps \
    {INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST EN_H ENB_H VDDA VDDO VSS}

quit -noprompt
