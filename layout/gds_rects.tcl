# ==============================================================================
# gds_rects.tcl: flat rectangles of the rule layers from GDS
# ==============================================================================
#
# Usage: tclsh gds_rects.tcl LAYOUT.gds CELL OUTPUT.rects
#
# The GDS stream is read here rather than through Magic, so that the rule
# check sees the shapes in the file and not Magic's reading of them. Only the
# layers that rule_check.tcl measures are kept. Anything on those layers that
# cannot be turned into rectangles exactly (an angled edge, a round path, a
# rotation other than a multiple of 90 degrees, a magnification) stops the
# run with an error.

source [file join [file dirname [info script]] rule_check.tcl]

namespace eval gds_rects {

    # ==========================================================================
    # Record types
    # ==========================================================================

    variable record_names {
        0x00 HEADER     0x01 BGNLIB    0x02 LIBNAME   0x03 UNITS
        0x04 ENDLIB     0x05 BGNSTR    0x06 STRNAME   0x07 ENDSTR
        0x08 BOUNDARY   0x09 PATH      0x0A SREF      0x0B AREF
        0x0C TEXT       0x0D LAYER     0x0E DATATYPE  0x0F WIDTH
        0x10 XY         0x11 ENDEL     0x12 SNAME     0x13 COLROW
        0x15 NODE       0x16 TEXTTYPE  0x17 PRESENTATION
        0x19 STRING     0x1A STRANS    0x1B MAG       0x1C ANGLE
        0x1F REFLIBS    0x20 FONTS     0x21 PATHTYPE  0x22 GENERATIONS
        0x23 ATTRTABLE  0x26 ELFLAGS   0x2A NODETYPE  0x2B PROPATTR
        0x2C PROPVALUE  0x2D BOX       0x2E BOXTYPE   0x2F PLEX
        0x30 BGNEXTN    0x31 ENDEXTN   0x36 FORMAT    0x37 MASK
        0x38 ENDMASKS   0x39 LIBDIRSIZE 0x3A SRFNAME  0x3B LIBSECUR
    }
}

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction.
proc gds_rects::real8 {bytes} {
    binary scan $bytes cucu7 first rest
    set mantissa 0
    foreach byte $rest {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set exponent [expr {($first & 0x7F) - 64}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**$exponent}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# ==============================================================================
# Stream reader
# ==============================================================================

# Returns a dict with the database unit in nm and, per structure, its shapes
# on the wanted layers (rectangles in database units) and its references.
proc gds_rects::read_library {data wanted} {
    variable record_names
    set names [dict create]
    foreach {code name} $record_names {
        dict set names [expr {$code}] $name
    }

    set size [string length $data]
    set offset 0
    set structures [dict create]
    set shapes [dict create]
    set references [dict create]
    set structure ""
    set element ""
    set unit_nm ""
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "stream cut short at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {![dict exists $names $type]} {
            error "unknown record type $type at byte [expr {$offset - $length}]"
        }
        set name [dict get $names $type]

        switch -- $name {
            UNITS {
                set meters [real8 [string range $body 8 15]]
                set unit_nm [expr {$meters * 1e9}]
                if {abs($unit_nm - round($unit_nm)) > 1e-6 || round($unit_nm) < 1} {
                    error "database unit of $meters m is not a whole number of nm"
                }
                set unit_nm [expr {int(round($unit_nm))}]
            }
            BGNSTR {
                set structure ""
            }
            STRNAME {
                set structure [string trimright $body \0]
                if {[dict exists $structures $structure]} {
                    error "structure $structure is defined twice"
                }
                dict set structures $structure 1
            }
            ENDSTR {
                set structure ""
            }
            BOUNDARY - BOX - PATH - SREF - AREF - TEXT - NODE {
                if {$structure eq ""} {
                    error "$name outside a structure"
                }
                set element [dict create kind $name layer "" datatype 0 \
                    width 0 pathtype 0 begin 0 end 0 strans 0 mag 1.0 angle 0.0]
            }
            LAYER {
                binary scan $body S layer
                dict set element layer $layer
            }
            DATATYPE - BOXTYPE {
                binary scan $body S datatype
                dict set element datatype $datatype
            }
            WIDTH {
                binary scan $body I width
                dict set element width $width
            }
            PATHTYPE {
                binary scan $body S pathtype
                dict set element pathtype $pathtype
            }
            BGNEXTN {
                binary scan $body I extension
                dict set element begin $extension
            }
            ENDEXTN {
                binary scan $body I extension
                dict set element end $extension
            }
            XY {
                binary scan $body I* points
                dict set element points $points
            }
            SNAME {
                dict set element sname [string trimright $body \0]
            }
            STRANS {
                binary scan $body Su strans
                dict set element strans $strans
            }
            MAG {
                dict set element mag [real8 $body]
            }
            ANGLE {
                dict set element angle [real8 $body]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            ENDEL {
                if {$element eq ""} {
                    error "ENDEL without an element in $structure"
                }
                set kind [dict get $element kind]
                if {$kind in {SREF AREF}} {
                    foreach transform [reference_transforms $element] {
                        dict lappend references $structure [list [dict get $element sname] $transform]
                    }
                } elseif {$kind in {BOUNDARY BOX PATH}} {
                    set layer [dict get $element layer]/[dict get $element datatype]
                    if {$layer in $wanted} {
                        if {[catch {element_rects $element} rects]} {
                            error "$structure, layer $layer: $rects"
                        }
                        foreach rect $rects {
                            dict lappend shapes $structure [list $layer {*}$rect]
                        }
                    }
                }
                set element ""
            }
            ENDLIB {
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        error "no ENDLIB record, the stream is cut short"
    }
    if {$unit_nm eq ""} {
        error "no UNITS record"
    }
    return [dict create unit $unit_nm structures $structures shapes $shapes references $references]
}

# ==============================================================================
# Elements
# ==============================================================================

# Placement transforms {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.
proc gds_rects::reference_transforms {element} {
    set strans [dict get $element strans]
    if {$strans & 0x0006} {
        error "absolute magnification or angle in a reference to [dict get $element sname]"
    }
    if {abs([dict get $element mag] - 1.0) > 1e-9} {
        error "magnified reference to [dict get $element sname]"
    }
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "reference to [dict get $element sname] at $angle degrees"
    }
    set cos [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sin [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    set a $cos
    set b [expr {-$sin * $flip}]
    set c $sin
    set d [expr {$cos * $flip}]

    set points [dict get $element points]
    if {[dict get $element kind] eq "SREF"} {
        if {[llength $points] != 2} {
            error "SREF to [dict get $element sname] without one point"
        }
        return [list [list $a $b $c $d {*}$points]]
    }

    if {[llength $points] != 6 || ![dict exists $element columns]} {
        error "AREF to [dict get $element sname] without COLROW and three points"
    }
    lassign $points x0 y0 xc yc xr yr
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    if {$columns < 1 || $rows < 1} {
        error "AREF to [dict get $element sname] with $columns by $rows"
    }
    foreach {name value count} [list column_x [expr {$xc - $x0}] $columns \
            column_y [expr {$yc - $y0}] $columns row_x [expr {$xr - $x0}] $rows \
            row_y [expr {$yr - $y0}] $rows] {
        if {$value % $count} {
            error "AREF to [dict get $element sname] off the database grid"
        }
        set $name [expr {$value / $count}]
    }
    set transforms {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend transforms [list $a $b $c $d \
                [expr {$x0 + $column * $column_x + $row * $row_x}] \
                [expr {$y0 + $column * $column_y + $row * $row_y}]]
        }
    }
    return $transforms
}

proc gds_rects::element_rects {element} {
    set points [dict get $element points]
    if {[llength $points] % 2} {
        error "odd number of coordinates"
    }
    if {[dict get $element kind] eq "PATH"} {
        return [path_rects $points [dict get $element width] \
            [dict get $element pathtype] [dict get $element begin] [dict get $element end]]
    }
    return [polygon_rects $points]
}

# Manhattan polygon to rectangles by horizontal bands and even-odd fill.
proc gds_rects::polygon_rects {points} {
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
    }
    if {[llength $points] < 8} {
        error "polygon with fewer than three corners"
    }

    # Fast path for a plain rectangle
    if {[llength $points] == 10} {
        lassign $points x0 y0 x1 y1 x2 y2 x3 y3
        if {($x0 == $x1 && $y1 == $y2 && $x2 == $x3 && $y3 == $y0) ||
            ($y0 == $y1 && $x1 == $x2 && $y2 == $y3 && $x3 == $x0)} {
            set left [expr {min($x0, $x2)}]
            set right [expr {max($x0, $x2)}]
            set bottom [expr {min($y0, $y2)}]
            set top [expr {max($y0, $y2)}]
            if {$left == $right || $bottom == $top} {
                return {}
            }
            return [list [list $left $bottom $right $top]]
        }
    }

    set verticals {}
    set ys {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "angled edge from ($x1, $y1) to ($x2, $y2)"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend verticals [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    set open {}
    foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
        set crossing {}
        foreach edge $verticals {
            lassign $edge x lo hi
            if {$lo <= $bottom && $hi >= $top} {
                lappend crossing $x
            }
        }
        set crossing [lsort -integer $crossing]
        set spans {}
        foreach {left right} $crossing {
            if {$left < $right} {
                lappend spans [list $left $right]
            }
        }
        set next {}
        foreach span $spans {
            set found [lsearch -exact -index 0 $open $span]
            if {$found >= 0} {
                lappend next [list $span [lindex $open $found 1]]
                set open [lreplace $open $found $found]
            } else {
                lappend next [list $span $bottom]
            }
        }
        foreach item $open {
            lassign $item span start
            lappend rects [list [lindex $span 0] $start [lindex $span 1] $bottom]
        }
        set open $next
    }
    foreach item $open {
        lassign $item span start
        lappend rects [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $rects
}

# Manhattan path to one rectangle per segment. Inner joints are extended by
# half the width so that corners are filled.
proc gds_rects::path_rects {points width pathtype begin end} {
    if {$width < 0} {
        error "path with absolute width"
    }
    if {$width == 0} {
        return {}
    }
    if {$width % 2} {
        error "path width $width is odd, half of it is off the grid"
    }
    set half [expr {$width / 2}]
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 { }
        default { error "path type $pathtype cannot be made of rectangles" }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "path with one point"
    }
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "angled path segment from ($x1, $y1) to ($x2, $y2)"
        }
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        set start [expr {$i == 0 ? $begin : $half}]
        set stop [expr {$i == $count - 2 ? $end : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign * $start}]
            set yb [expr {$y2 + $sign * $stop}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($ya, $yb)}] \
                [expr {$x1 + $half}] [expr {max($ya, $yb)}]]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign * $start}]
            set xb [expr {$x2 + $sign * $stop}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {$y1 - $half}] \
                [expr {max($xa, $xb)}] [expr {$y1 + $half}]]
        }
    }
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} continue
        set rect
    }]
}

# ==============================================================================
# Flattening
# ==============================================================================

proc gds_rects::place {shapes transform} {
    lassign $transform a b c d tx ty
    lmap shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set xa [expr {$a * $x1 + $b * $y1 + $tx}]
        set ya [expr {$c * $x1 + $d * $y1 + $ty}]
        set xb [expr {$a * $x2 + $b * $y2 + $tx}]
        set yb [expr {$c * $x2 + $d * $y2 + $ty}]
        list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
            [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    }
}

proc gds_rects::flatten {library top} {
    if {![dict exists $library structures $top]} {
        error "no structure named $top"
    }
    set flat [dict create]
    return [flatten_structure $library $top flat {}]
}

proc gds_rects::flatten_structure {library name flat_name path} {
    upvar 1 $flat_name flat
    if {[dict exists $flat $name]} {
        return [dict get $flat $name]
    }
    if {$name in $path} {
        error "structure $name contains itself"
    }
    if {![dict exists $library structures $name]} {
        error "structure [lindex $path end] refers to missing structure $name"
    }
    set shapes {}
    if {[dict exists $library shapes $name]} {
        set shapes [dict get $library shapes $name]
    }
    if {[dict exists $library references $name]} {
        foreach reference [dict get $library references $name] {
            lassign $reference child transform
            set child_shapes [flatten_structure $library $child flat [concat $path [list $name]]]
            lappend shapes {*}[place $child_shapes $transform]
        }
    }
    dict set flat $name $shapes
    return $shapes
}

# ==============================================================================
# Output
# ==============================================================================

proc gds_rects::to_um {value unit} {
    set nm [expr {$value * $unit}]
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    return [format "%s%d.%03d" $sign [expr {$nm / 1000}] [expr {$nm % 1000}]]
}

proc gds_rects::write_text {cell layers shapes unit} {
    set lines [list \
        "# Flat rectangles written by gds_rects.tcl, do not edit" \
        "cell $cell" \
        "layers [join $layers]"]
    foreach shape [lsort -index 0 $shapes] {
        lassign $shape layer x1 y1 x2 y2
        lappend lines "rect $layer [to_um $x1 $unit] [to_um $y1 $unit] [to_um $x2 $unit] [to_um $y2 $unit]"
    }
    lappend lines "end [llength $shapes]"
    return "[join $lines \n]\n"
}

proc gds_rects::extract {path cell} {
    set layers [rule_check::input_layers]
    set file [open $path rb]
    set data [read $file]
    close $file
    set library [read_library $data $layers]
    set shapes [flatten $library $cell]
    return [write_text $cell $layers $shapes [dict get $library unit]]
}

proc gds_rects::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh gds_rects.tcl LAYOUT.gds CELL OUTPUT.rects"
        return 1
    }
    lassign $arguments path cell output
    if {[catch {extract $path $cell} text]} {
        puts stderr "gds_rects: $path: $text"
        return 1
    }
    set file [open $output.tmp w]
    puts -nonewline $file $text
    close $file
    file rename -force $output.tmp $output
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [gds_rects::main $argv]
}
