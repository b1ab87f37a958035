# ==============================================================================
# draw.tcl: Magic layout of the drawn core, ota and cmfb
# ==============================================================================

# Every device is drawn by the kit's generator as single-finger units, so a
# matched or ratioed group is an ordering of identical units in one row. Each
# row has one channel below it and one above. Sources and drains drop on
# Metal1 into the channel below, gates rise on Metal1 into the channel above,
# and each net gets one straight Metal2 track in every channel it reaches.
# Nets that reach more than one channel, and every port, get one Metal3 riser
# in a column right of the rows. Nothing is routed around anything.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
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
# Units of a row
# ------------------------------------------------------------------------------

# Each entry is {name kind w l drain gate source}, with kind n, p or tie.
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

proc row_width {units} {
    global GAP TIE_GAP
    set width 0.0
    set previous ""
    foreach unit $units {
        set kind [lindex $unit 1]
        if {$previous ne ""} {
            set width [expr {$width + ($previous eq "tie" || $kind eq "tie" ? $TIE_GAP : $GAP)}]
        }
        set previous $kind
        set width [expr {$width + [unit_width $unit]}]
    }
    return $width
}

# place one row; returns its pins as {net x1 x2 y side}, side being the
# direction in which the stub leaves the pin
proc place_row {units x0 y0 well facing} {
    global GAP TIE_GAP NWELL_X NWELL_Y
    set along  [expr {$facing eq "down" ? "down" : "up"}]
    set across [expr {$facing eq "down" ? "up" : "down"}]
    set pins {}
    set x $x0
    set previous ""
    foreach unit $units {
        lassign $unit name kind w l drain gate source
        if {$previous ne "" && ($previous eq "tie" || $kind eq "tie")} {
            set x [expr {$x + $TIE_GAP}]
        } elseif {$previous ne ""} {
            set x [expr {$x + $GAP}]
        }
        set previous $kind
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
            set x [expr {$x + 0.46}]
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
        lappend pins [list $drain [expr {$x + 0.02}] [expr {$x + 0.28}] $y_stripe $along]
        lappend pins [list $source [expr {$x + $l + 0.40}] [expr {$x + $l + 0.66}] \
            $y_stripe $along]
        set centre [expr {$x + 0.34 + $l / 2.0}]
        lappend pins [list $gate [expr {$centre - 0.13}] [expr {$centre + 0.13}] \
            [expr {$y0 + $y_gate}] $across]
        set x [expr {$x + $l + 0.68}]
    }
    return [list $pins $x]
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

# first free x for a vertical Metal3 line from y1 to y2, nearest the target
proc free_x {target y1 y2 taken} {
    global PITCH
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step + 1) / 2 * $PITCH * ($step % 2 ? 1 : -1)}]
        set x [grid [expr {$target + $offset}]]
        set clear 1
        foreach used $taken {
            lassign $used ux uy1 uy2
            if {abs($ux - $x) < $PITCH - 0.01 && $y1 < $uy2 + 0.5 && $uy1 < $y2 + 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} { return $x }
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
        set below $index
        set above [expr {$index + 1}]
        foreach unit $units {
            lassign $unit name type w l drain gate source
            set along [list $drain $source]
            set across [expr {$type eq "tie" ? {} : [list $gate]}]
            if {$facing eq "down"} {
                set falling $along
                set rising $across
            } else {
                set falling $across
                set rising $along
            }
            foreach net $falling {
                if {$net ne "" && $net ni $upper($below)} { lappend upper($below) $net }
            }
            foreach net $rising {
                if {$net ne "" && $net ni $lower($above)} { lappend lower($above) $net }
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

    # width of the widest row or of the capacitor row
    set right 0.0
    foreach row $rows {
        set right [expr {max($right, [row_width [lindex $row 2]])}]
    }
    set cap_width [expr {-$CAP_GAP}]
    foreach cap $caps {
        set cap_width [expr {$cap_width + [lindex $cap 1] + 1.2 + $CAP_GAP}]
    }
    set right [expr {max($right, $cap_width)}]

    # rows and channels, bottom up, each row centred
    set y 0.0
    set all_pins {}
    set tracks {}
    for {set index 0} {$index <= $count} {incr index} {
        set base [expr {$y + $CLEAR}]
        set position 0
        foreach net $lower($index) {
            lappend tracks [list $index $net [expr {$base + $position * $PITCH}] up]
            incr position
        }
        if {[llength $lower($index)] > 0 && [llength $upper($index)] > 0} {
            incr position
        }
        foreach net [lreverse $upper($index)] {
            lappend tracks [list $index $net [expr {$base + $position * $PITCH}] down]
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
        set x0 [expr {($right - [row_width $units]) / 2.0}]
        lassign [place_row $units $x0 $y $well $facing] pins row_right
        puts [format "row %d of %s at x %.2f y %.2f, %d units" $index $cell $x0 $y [llength $units]]
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - $NWELL_X}] [expr {$y - $NWELL_Y}] \
                [expr {$row_right + $NWELL_X}] [expr {$y + $top}]
        }
        foreach pin $pins { lappend all_pins [concat $index $pin] }
        set y [expr {$y + $top}]
    }
    set cap_base [expr {$y + $CAP_GAP}]

    # stubs from pins to tracks
    set extent [dict create]
    set pin_x [dict create]
    foreach pin $all_pins {
        lassign $pin row net x1 x2 y_pin side
        set channel [expr {$side eq "down" ? $row : $row + 1}]
        set y_track [track_y $tracks $channel $net $side]
        if {$side eq "down"} {
            rect metal1 $x1 [expr {$y_track - $TRACK / 2}] $x2 $y_pin
        } else {
            rect metal1 $x1 $y_pin $x2 [expr {$y_track + $TRACK / 2}]
        }
        rect via1 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
        dict lappend extent "$channel $net $side" $x1 $x2
        dict lappend pin_x $net [expr {($x1 + $x2) / 2.0}]
    }

    # capacitors above the last channel, each joined to its tracks by a stack
    # of vias at one corner of its plate
    set x [expr {($right - $cap_width) / 2.0}]
    set taken {}
    foreach cap $caps {
        lassign $cap name side top bottom
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
        box [grid $x]um [grid $cap_base]um [grid $x]um [grid $cap_base]um
        magic::gencell sg13g2::cap_cmim $name {*}$params
        set plate [expr {$side + 1.2}]
        foreach {net end} [list $bottom bottom $top top] {
            set y_track [track_y $tracks $count $net down]
            if {$end eq "bottom"} {
                set x_via [expr {$x + 0.8}]
                rect metal5 [expr {$x_via - 0.25}] [expr {$y_track - 0.25}] \
                    [expr {$x_via + 0.25}] $cap_base
            } else {
                set x_via [expr {$x + $plate - 1.2}]
                set y_top [expr {$y_track + 1.2}]
                rect metal6 [expr {$x_via - 0.82}] [expr {$y_top - 0.82}] \
                    [expr {$x_via + 0.82}] [expr {$cap_base + $plate / 2.0}]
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
            dict lappend extent "$count $net down" [expr {$x_via - 0.15}] [expr {$x_via + 0.15}]
            dict lappend pin_x $net $x_via
            lappend taken [list $x_via [expr {$y_track - 0.25}] [expr {$y_track + 0.25}]]
        }
        set x [expr {$x + $plate + $CAP_GAP}]
    }

    # one riser for each net that reaches two channels or is a port, near the
    # middle of its pins, so that its tracks stay short
    set reach [dict create]
    foreach track $tracks {
        lassign $track channel net y_track
        dict lappend reach $net $y_track
    }
    set risers [dict create]
    set order {}
    dict for {net ys} $reach {
        if {[llength $ys] > 1 || $net in $ports} {
            lappend order [list $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
        }
    }
    foreach entry [lsort -real -decreasing -index 1 $order] {
        set net [lindex $entry 0]
        set ys [dict get $reach $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $TRACK / 2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $TRACK / 2, $y1 + 1.0)}]
        set xs [lsort -real [dict get $pin_x $net]]
        set target [lindex $xs [expr {[llength $xs] / 2}]]
        set x_riser [free_x $target $y1 $y2 $taken]
        dict set risers $net [list $x_riser $y1 $y2]
        lappend taken [list $x_riser $y1 $y2]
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
        if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
        rect metal2 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
    }
    dict for {net riser} $risers {
        lassign $riser x_riser y1 y2
        rect metal3 [expr {$x_riser - $TRACK / 2}] $y1 [expr {$x_riser + $TRACK / 2}] $y2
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

# device NAME KIND W L DRAIN GATE SOURCE gives one unit finger; a row order
# names devices once per finger, with tie and dummy for substrate or well ties
# and for dummy fingers of the neighbouring unit's size. A trailing slash
# puts the drain on the right, for the mirrored half of a row.
proc device {name kind w l drain gate source} {
    global devices
    dict set devices $name [list $kind $w $l $drain $gate $source]
}

# unit, tie and dummy names run on through the cell, since the generator
# edits an existing instance of the same name instead of adding one
proc row {kind well rail order {facing down}} {
    global devices spare count
    set units {}
    set length [llength $order]
    for {set index 0} {$index < $length} {incr index} {
        set token [lindex $order $index]
        if {$token eq "tie"} {
            lappend units [list T[incr spare] tie 1.0 0 $rail "" ""]
            continue
        }
        if {$token eq "dummy"} {
            set step [expr {$index == 0 || [lindex $order [expr {$index - 1}]] eq "tie" ? 1 : -1}]
            set neighbour [string trimright [lindex $order [expr {$index + $step}]] /]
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
    return [list $kind $well $units $facing]
}

# ------------------------------------------------------------------------------
# cmfb
# ------------------------------------------------------------------------------

set devices [dict create]
set count [dict create]
set spare 0
foreach side {P N} {
    device MAO${side}N n 0.6 0.45 RO$side PHR   VCM
    device MAC${side}N n 0.3 0.45 RC$side PHR   VCMREF
    device MRO${side}N n 0.6 0.45 RO$side PHA   OUT$side
    device MRC${side}N n 0.3 0.45 RC$side PHA   VCTRL
    device MIO${side}N n 0.6 0.45 RO$side INIT  VCM
    device MIC${side}N n 0.6 0.45 RC$side INIT  VCMREF
    device MAO${side}P p 1.2 0.40 RO$side PHRB  VCM
    device MAC${side}P p 1.2 0.40 RC$side PHRB  VCMREF
    device MRO${side}P p 1.2 0.40 RO$side PHAB  OUT$side
    device MRC${side}P p 1.2 0.40 RC$side PHAB  VCTRL
    device MIO${side}P p 1.2 0.40 RO$side INITB VCM
    device MIC${side}P p 1.2 0.40 RC$side INITB VCMREF
}
device MIVN n 0.3 0.45 VCTRL INIT  VCMREF
device MIVP p 1.2 0.40 VCTRL INITB VCMREF

# both sides mirrored about the wake switch of VCTRL
set cmfb_rows [list \
    [row n "" VSS {tie dummy MAOPN MACPN MROPN MRCPN MIOPN MICPN MIVN
        MICNN MIONN MRCNN MRONN MACNN MAONN dummy tie}] \
    [row p VDDA VDDA {tie dummy MAOPP MACPP MROPP MRCPP MIOPP MICPP MIVP
        MICNP MIONP MRCNP MRONP MACNP MAONP dummy tie}]]

# sense and refresh capacitors of two units each, mirrored
set cmfb_caps {
    {CSP1 4.03 VCTRL OUTP}
    {CRP1 4.03 RCP   ROP}
    {CSP2 4.03 VCTRL OUTP}
    {CRP2 4.03 RCP   ROP}
    {CRN2 4.03 RCN   RON}
    {CSN2 4.03 VCTRL OUTN}
    {CRN1 4.03 RCN   RON}
    {CSN1 4.03 VCTRL OUTN}
}
draw_cell cmfb $cmfb_rows $cmfb_caps \
    {OUTP OUTN VCM VCMREF VCTRL PHA PHAB PHR PHRB INIT INITB VDDA VSS}

# ------------------------------------------------------------------------------
# ota
# ------------------------------------------------------------------------------

set devices [dict create]
set count [dict create]

# bias diodes
device MNB   n 3.0 2.0 IBN   IBN   VSS
device MNCB  n 0.5 2.6 IBNC  IBNC  VSS
device MPB   p 2.0 1.0 IBP   IBP   VDDA
device MPCB  p 0.6 1.1 IBPC  IBPC  VDDA
device MSTB  p 2.0 1.0 IBST  IBST  VDDA

# input pair, escape pair and tail
device MTAIL n 3.0 2.0 TAIL  IBN   VSS
device MINP  n 5.0 0.5 FOLDP INP   TAIL
device MINN  n 5.0 0.5 FOLDN INN   TAIL
device MESP  n 5.0 0.5 FOLDP IBN   TAIL
device MESN  n 5.0 0.5 FOLDN IBN   TAIL

# folding sources, cascodes and sinks
device MFSP  p 2.0 1.0 FOLDP IBP   VDDA
device MFSN  p 2.0 1.0 FOLDN IBP   VDDA
device MPCP  p 5.0 0.5 GATEP IBPC  FOLDP
device MPCN  p 5.0 0.5 GATEN IBPC  FOLDN
device MNCP  n 5.0 0.5 GATEP IBNC  SINKP
device MNCN  n 5.0 0.5 GATEN IBNC  SINKN
device MNSP  n 3.0 2.0 SINKP IBN   VSS
device MNSN  n 3.0 2.0 SINKN IBN   VSS

# common-mode control and replica
device MCTL  n 6.0 2.0 CMD    VCTRL  VSS
device MREP  n 6.7 2.0 VCMREF VCMREF VSS
device MCMD  p 2.0 1.0 CMD    CMD    VDDA
device MCMP  p 2.0 1.0 FOLDP  CMD    VDDA
device MCMN  p 2.0 1.0 FOLDN  CMD    VDDA
device MRPS  p 2.0 1.0 VCMREF IBP    VDDA

# output stages
set out_nmos_w 0.53
foreach {side other} {P N N P} {
    device MOP$side p 1.4 0.6 OUT$side GATE$side VDDO
    device MCP$side p 1.4 0.6 X$other  GATE$side VDDO
    device MON$side n $out_nmos_w 1.0 OUT$side Y$side VSS
    device MB$side  n $out_nmos_w 1.0 X$side   Y$side VSS
    device MF$side  n 1.6 0.5 Y$side   IBNC  X$side
    device MIB$side p 2.0 1.0 Y$side   IBST  VDDA
}
device MOFFN0 n 0.5 0.45 YP    ENB_H VSS
device MOFFN1 n 0.5 0.45 YN    ENB_H VSS
device MOFFO0 p 0.5 0.40 GATEP EN_H  VDDO
device MOFFO1 p 0.5 0.40 GATEN EN_H  VDDO

proc repeat {count args} {
    set tokens {}
    for {set index 0} {$index < $count} {incr index} {
        lappend tokens {*}$args
    }
    return $tokens
}

# Rows from the bottom: NMOS bias, input pair in two rows, output NMOS, NMOS
# cascodes, PMOS cascodes, output PMOS and PMOS sources. Facing rows pair up
# so that the cascode drains and the output PMOS gates, which make GATEP and
# GATEN, share two adjacent channels and those nodes stay short.

# NMOS bias row: tail on the outside, sinks interdigitated about the diode
set bias_row [concat tie dummy [repeat 7 MTAIL] tie \
    [repeat 4 MNSP MNSN] MNB MNB/ [repeat 4 MNSN/ MNSP/] \
    tie [repeat 7 MTAIL/] dummy tie]

# input pair in common centroid, BAAB under ABBA, escape pair beside it
set input_low  {tie dummy MESN MESP MINN MINP MINP/ MINN/ MESP/ MESN/ dummy tie}
set input_high {tie dummy MESP MESN MINP MINN MINN/ MINP/ MESN/ MESP/ dummy tie}

# output NMOS of each side with its FVF device in the middle, sides mirrored,
# FVF followers and parking devices at the ends
set output_n [concat tie dummy MOFFN0 MFP [repeat 6 MONP] [repeat 3 MBP MONP] MBP \
    [repeat 6 MONP] tie [repeat 6 MONN/] MBN/ [repeat 3 MONN/ MBN/] [repeat 6 MONN/] \
    MFN/ MOFFN1/ dummy tie]

# NMOS cascodes interdigitated, control device around its replica
set cascode_n [concat tie dummy [repeat 3 MNCP MNCN] [repeat 3 MNCN/ MNCP/] dummy tie \
    dummy MNCB dummy tie dummy MCTL MREP MCTL/ dummy tie]

# PMOS cascodes interdigitated about their bias diode, FVF bias sources split
# symmetrically about the centre
set cascode_p [concat tie dummy MIBP MSTB MIBN tie [repeat 6 MPCP MPCN] tie MPCB tie \
    [repeat 6 MPCN/ MPCP/] tie MIBN/ MSTB/ MIBP/ dummy tie]

# output PMOS of each side with its copy in the middle, sides mirrored
set output_p [concat tie dummy MOFFO0 [repeat 5 MOPP] MCPP [repeat 5 MOPP] \
    tie [repeat 5 MOPN/] MCPN/ [repeat 5 MOPN/] MOFFO1/ dummy tie]

# PMOS sources: folding sources in common centroid about their diode, CMFB
# adders split symmetrically about the centre
set sources [concat tie dummy MCMP MCMN MCMD tie \
    [repeat 6 MFSP MFSN] MFSP tie MPB MRPS MPB/ tie MFSN/ [repeat 6 MFSP/ MFSN/] \
    tie MCMD/ MCMN/ MCMP/ dummy tie]

set ota_rows [list \
    [row n ""   VSS  $bias_row   up] \
    [row n ""   VSS  $input_low  down] \
    [row n ""   VSS  $input_high up] \
    [row n ""   VSS  $output_n   down] \
    [row n ""   VSS  $cascode_n  up] \
    [row p VDDA VDDA $cascode_p  down] \
    [row p VDDO VDDO $output_p   up] \
    [row p VDDA VDDA $sources    down]]

# compensation capacitors, mirrored
set ota_caps {
    {CCFP 12.9 FOLDP OUTP}
    {CCSP 26.3 SINKP OUTP}
    {CCSN 26.3 SINKN OUTN}
    {CCFN 12.9 FOLDN OUTN}
}
draw_cell ota $ota_rows $ota_caps \
    {INP INN OUTP OUTN VCTRL VCMREF IBN IBNC IBP IBPC IBST EN_H ENB_H VDDA VDDO VSS}

quit -noprompt
