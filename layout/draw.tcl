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
set PITCH      0.60
set TRACK      0.30
set STUB       0.26
set CLEAR      0.60
set RISER_GAP  1.00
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
# and a PMOS box sits NWELL_X left and NWELL_Y below it.
proc unit_width {unit} {
    lassign $unit name kind w l
    if {$kind eq "tie"} { return 0.46 }
    return [expr {$l + 0.68}]
}

proc unit_top {unit} {
    lassign $unit name kind w l
    if {$kind eq "tie"} { return [expr {$w + 0.18}] }
    return [expr {$w + 0.48}]
}

# place one row; returns its pins as {net x1 x2 y side}, side down or up
proc place_row {units x0 y0 well} {
    global GAP TIE_GAP NWELL_X NWELL_Y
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
            lappend pins [list $drain [expr {$x + 0.10}] [expr {$x + 0.36}] \
                [expr {$y0 + 0.25}] down]
            set x [expr {$x + 0.46}]
            continue
        }
        set model [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set params [dict merge [sg13g2::${model}_defaults] [list w $w l $l \
            nf 1 guard 0 botc 0 topc 1 viasrc 0 viadrn 0 viagate 0]]
        if {$kind eq "n"} {
            box [grid $x]um [grid $y0]um [grid $x]um [grid $y0]um
        } else {
            box [grid [expr {$x - $NWELL_X}]]um [grid [expr {$y0 - $NWELL_Y}]]um \
                [grid [expr {$x - $NWELL_X}]]um [grid [expr {$y0 - $NWELL_Y}]]um
        }
        magic::gencell sg13g2::$model $name {*}$params

        # drain stripe on the left, source on the right, gate pad on top
        lappend pins [list $drain [expr {$x + 0.02}] [expr {$x + 0.28}] \
            [expr {$y0 + 0.25}] down]
        lappend pins [list $source [expr {$x + $l + 0.40}] [expr {$x + $l + 0.66}] \
            [expr {$y0 + 0.25}] down]
        set centre [expr {$x + 0.34 + $l / 2.0}]
        lappend pins [list $gate [expr {$centre - 0.13}] [expr {$centre + 0.13}] \
            [expr {$y0 + $w + 0.32}] up]
        set x [expr {$x + $l + 0.68}]
    }
    return [list $pins $x]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# rows: list of {kind well units}, bottom first; kind n or p, well the NWell
# net of a p row. caps: list of {name side top bottom} above the last row.
# ports: nets to label, in the schematic's order.
proc draw_cell {cell rows caps ports} {
    global PITCH TRACK STUB CLEAR RISER_GAP NWELL_X NWELL_Y CAP_GAP

    load $cell -force

    # channel contents, bottom channel 0 below row 0
    set count [llength $rows]
    for {set index 0} {$index <= $count} {incr index} {
        set lower($index) {}
        set upper($index) {}
    }
    set index 0
    foreach row $rows {
        lassign $row kind well units
        foreach unit $units {
            lassign $unit name type w l drain gate source
            foreach net [list $drain $source] {
                if {$net ne "" && [lsearch -exact $upper($index) $net] < 0} {
                    lappend upper($index) $net
                }
            }
            if {$type ne "tie" && [lsearch -exact $lower([expr {$index + 1}]) $gate] < 0} {
                lappend lower([expr {$index + 1}]) $gate
            }
        }
        incr index
    }
    foreach cap $caps {
        lassign $cap name side top bottom
        foreach net [list $top $bottom] {
            if {[lsearch -exact $upper($count) $net] < 0} {
                lappend upper($count) $net
            }
        }
    }

    # rows and channels, bottom up
    set y 0.0
    set all_pins {}
    set tracks {}
    set right 0.0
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

        lassign [lindex $rows $index] kind well units
        if {$kind eq "p"} { set y [expr {$y + $NWELL_Y}] }
        lassign [place_row $units 0.0 $y $well] pins row_right
        set right [expr {max($right, $row_right)}]
        set top 0.0
        foreach unit $units { set top [expr {max($top, [unit_top $unit])}] }
        if {$kind eq "p"} {
            rect nwell [expr {-$NWELL_X}] [expr {$y - $NWELL_Y}] \
                [expr {$row_right + $NWELL_X}] [expr {$y + $top + 0.32}]
            set top [expr {$top + 0.32}]
        }
        foreach pin $pins { lappend all_pins [concat $index $pin] }
        set y [expr {$y + $top}]
    }
    set cap_base [expr {$y + $CAP_GAP}]
    set cap_right 0.0
    foreach cap $caps {
        set cap_right [expr {$cap_right + [lindex $cap 1] + 1.2 + $CAP_GAP}]
    }
    set right [expr {max($right, $cap_right)}]

    # nets that need a riser
    set reach [dict create]
    foreach track $tracks {
        lassign $track channel net
        dict lappend reach $net $channel
    }
    set risers [dict create]
    set riser_x [expr {$right + $RISER_GAP}]
    foreach net [dict keys $reach] {
        if {[llength [dict get $reach $net]] > 1 || [lsearch -exact $ports $net] >= 0} {
            dict set risers $net $riser_x
            set riser_x [expr {$riser_x + $PITCH}]
        }
    }

    # stubs from pins to tracks
    set extent [dict create]
    foreach pin $all_pins {
        lassign $pin row net x1 x2 y_pin side
        set channel [expr {$side eq "down" ? $row : $row + 1}]
        set match [lsearch -inline -index 1 [lsearch -all -inline -index 0 $tracks $channel] $net]
        set y_track [lindex $match 2]
        if {$side eq "down"} {
            rect metal1 $x1 [expr {$y_track - $TRACK / 2}] $x2 $y_pin
        } else {
            rect metal1 $x1 [expr {$y_pin}] $x2 [expr {$y_track + $TRACK / 2}]
        }
        rect via1 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
        dict lappend extent "$channel $net" $x1 $x2
    }

    # caps above the last channel
    set x 0.0
    set cap_pins {}
    foreach cap $caps {
        lassign $cap name side top bottom
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
        box [grid $x]um [grid $cap_base]um [grid $x]um [grid $cap_base]um
        magic::gencell sg13g2::cap_cmim $name {*}$params
        set plate [expr {$side + 1.2}]
        lappend cap_pins [list $bottom bottom $x $plate]
        lappend cap_pins [list $top top $x $plate]
        set x [expr {$x + $plate + $CAP_GAP}]
    }
    foreach pin $cap_pins {
        lassign $pin net plate x_cap size
        set match [lsearch -inline -index 1 [lsearch -all -inline -index 0 $tracks $count] $net]
        set y_track [lindex $match 2]
        if {$plate eq "bottom"} {
            set x_via [expr {$x_cap + 0.8}]
            rect metal5 [expr {$x_via - 0.25}] [expr {$y_track - 0.25}] \
                [expr {$x_via + 0.25}] $cap_base
        } else {
            set x_via [expr {$x_cap + $size - 1.2}]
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
        dict lappend extent "$count $net" [expr {$x_via - 0.15}] [expr {$x_via + 0.15}]
    }

    # tracks, and risers in the right column
    foreach track $tracks {
        lassign $track channel net y_track
        set xs [dict get $extent "$channel $net"]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $risers $net]} {
            set x_riser [dict get $risers $net]
            set x2 [expr {$x_riser + $TRACK / 2}]
            centred via2 $x_riser $y_track $TRACK $TRACK
        }
        if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
        rect metal2 $x1 [expr {$y_track - $TRACK / 2}] $x2 [expr {$y_track + $TRACK / 2}]
    }
    foreach net [dict keys $risers] {
        set x_riser [dict get $risers $net]
        set ys {}
        foreach track $tracks {
            lassign $track channel name y_track
            if {$name eq $net} { lappend ys $y_track }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $TRACK / 2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $TRACK / 2}]
        if {$y2 - $y1 < 1.0} { set y2 [expr {$y1 + 1.0}] }
        rect metal3 [expr {$x_riser - $TRACK / 2}] $y1 [expr {$x_riser + $TRACK / 2}] $y2
    }

    # ports on the risers
    set order 0
    foreach net $ports {
        incr order
        set x_riser [dict get $risers $net]
        set ys {}
        foreach track $tracks {
            lassign $track channel name y_track
            if {$name eq $net} { lappend ys $y_track }
        }
        set y_label [tcl::mathfunc::min {*}$ys]
        centred metal3 $x_riser $y_label $TRACK $TRACK
        box [grid [expr {$x_riser - 0.1}]]um [grid [expr {$y_label - 0.1}]]um \
            [grid [expr {$x_riser + 0.1}]]um [grid [expr {$y_label + 0.1}]]um
        label $net c metal3
        port make $order
    }

    select top cell
    puts "feedback: [feedback count]"
    feedback why
    save $cell
    gds write $cell
}

# ------------------------------------------------------------------------------
# Device tables and row orders
# ------------------------------------------------------------------------------

# device NAME KIND W L DRAIN GATE SOURCE gives one unit finger; a row order
# names devices once per finger, with tie and dummy for substrate or well ties
# and for dummy fingers of the neighbouring unit's size.
proc device {name kind w l drain gate source} {
    global devices
    dict set devices $name [list $kind $w $l $drain $gate $source]
}

# tie and dummy names run on through the cell, since the generator edits an
# existing instance of the same name instead of adding one
proc row {kind well rail order} {
    global devices spare
    set units {}
    set count [dict create]
    set length [llength $order]
    for {set index 0} {$index < $length} {incr index} {
        set token [lindex $order $index]
        if {$token eq "tie"} {
            lappend units [list T[incr spare] tie 1.0 0 $rail "" ""]
            continue
        }
        if {$token eq "dummy"} {
            set step [expr {$index == 0 || [lindex $order [expr {$index - 1}]] eq "tie" ? 1 : -1}]
            set neighbour [lindex $order [expr {$index + $step}]]
            lassign [dict get $devices $neighbour] type w l
            lappend units [list D[incr spare] $type $w $l $rail $rail $rail]
            continue
        }
        lassign [dict get $devices $token] type w l drain gate source
        dict incr count $token
        lappend units [list ${token}_[dict get $count $token] $type $w $l $drain $gate $source]
    }
    return [list $kind $well $units]
}

# ------------------------------------------------------------------------------
# cmfb
# ------------------------------------------------------------------------------

set devices [dict create]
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

quit -noprompt
