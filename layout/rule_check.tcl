# ==============================================================================
# rule_check.tcl: LU.b and wide-metal space on flat layouts
# ==============================================================================
#
# Usage: tclsh rule_check.tcl LAYOUT.rects ...
#
# Input format, as written by gds_rects.tcl and by hand for the test cases:
#
#   cell NAME
#   layers 1/0 7/21 ...
#   rect LAYER/DATATYPE X1 Y1 X2 Y2      (um, at most three decimals)
#   end COUNT                            (number of rect lines)
#
# Blank lines and lines starting with # are skipped. Every other line must
# parse, or the check fails. Where this script reads a rule differently from
# the kit's KLayout deck, the difference is noted at the rule.

namespace eval rule_check {

    # ==========================================================================
    # Rules and layers
    # ==========================================================================

    # N+ is Activ outside pSD and nSD:block, as in the deck, which takes such
    # Activ as n-type whether nSD is drawn or not. nSD itself is not read.
    # "Outside a well" is outside NWell and PWell:block, like the deck's pwell.
    variable activ       1/0
    variable psd         14/0
    variable nsd_block   7/21
    variable nwell       31/0
    variable pwell_block 46/21
    variable ind         27/0

    variable latchup_limit 20000
    # The farthest N+ point is found to within this many nm.
    variable latchup_tolerance 5

    # Wide-metal space rules, from the kit's rule text (M1.e, M1.f, Mn.e, Mn.f
    # and TM2.bR), all in nm. A line is wide when it is strictly wider than
    # the width, the run must be strictly longer than the run figure, and a
    # space below the limit is a violation. TopMetal2 inside IND is left out
    # of the wide part, as in the deck. TopMetal1 has no wide-line rule in the
    # kit, so it is not measured here.
    #   rule    name       layer   width  run    space  exclude
    variable space_rules {
        M1.e    Metal1     8/0     300    1000   220    {}
        M1.f    Metal1     8/0     10000  10000  600    {}
        M2.e    Metal2     10/0    390    1000   240    {}
        M2.f    Metal2     10/0    10000  10000  600    {}
        M3.e    Metal3     30/0    390    1000   240    {}
        M3.f    Metal3     30/0    10000  10000  600    {}
        M4.e    Metal4     50/0    390    1000   240    {}
        M4.f    Metal4     50/0    10000  10000  600    {}
        M5.e    Metal5     67/0    390    1000   240    {}
        M5.f    Metal5     67/0    10000  10000  600    {}
        TM2.bR  TopMetal2  134/0   5000   50000  5000   27/0
    }

    # The closest space is searched out to this many times the rule's space.
    variable search_factor 5
}

proc rule_check::input_layers {} {
    variable activ
    variable psd
    variable nsd_block
    variable nwell
    variable pwell_block
    variable ind
    variable space_rules
    set layers [list $activ $psd $nsd_block $nwell $pwell_block $ind]
    foreach {rule name layer width run space exclude} $space_rules {
        if {$layer ni $layers} {
            lappend layers $layer
        }
    }
    return $layers
}

# ==============================================================================
# Input
# ==============================================================================

# Decimal um to integer nm, exactly.
proc rule_check::to_nm {text} {
    if {![regexp {^(-?)([0-9]+)(?:\.([0-9]{1,3}))?$} $text -> sign whole fraction]} {
        error "bad coordinate '$text'"
    }
    scan $whole %d whole
    set fraction [string range "${fraction}000" 0 2]
    scan $fraction %d fraction
    set value [expr {$whole * 1000 + $fraction}]
    if {$sign eq "-"} {
        set value [expr {-$value}]
    }
    return $value
}

proc rule_check::to_um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Returns a dict with the cell name, the layers read and, per layer, a list
# of rectangles {x1 y1 x2 y2} in nm.
proc rule_check::read_layout {text {source input}} {
    set cell ""
    set layers {}
    set shapes [dict create]
    set count 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$ended} {
            error "$source line $number: text after end"
        }
        if {[catch {llength $line} words] || $words == 0} {
            error "$source line $number: cannot parse '$line'"
        }
        set key [lindex $line 0]
        if {$key eq "cell" && $words == 2 && $cell eq ""} {
            set cell [lindex $line 1]
        } elseif {$key eq "layers" && $words >= 2 && $cell ne "" && $layers eq ""} {
            foreach layer [lrange $line 1 end] {
                if {![regexp {^[0-9]+/[0-9]+$} $layer]} {
                    error "$source line $number: bad layer '$layer'"
                }
            }
            set layers [lrange $line 1 end]
        } elseif {$key eq "rect" && $words == 6 && $layers ne ""} {
            set layer [lindex $line 1]
            if {$layer ni $layers} {
                error "$source line $number: layer '$layer' is not in the layers line"
            }
            if {[catch {
                lassign [lmap value [lrange $line 2 5] {to_nm $value}] x1 y1 x2 y2
            } message]} {
                error "$source line $number: $message"
            }
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "$source line $number: rectangle has no area"
            }
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
            incr count
        } elseif {$key eq "end" && $words == 2 && $layers ne ""} {
            if {![string is digit -strict [lindex $line 1]] || [lindex $line 1] != $count} {
                error "$source line $number: end counts [lindex $line 1] rects, $count read"
            }
            set ended 1
        } else {
            error "$source line $number: cannot parse '$line'"
        }
    }
    if {!$ended} {
        error "$source: no end line, the input is cut short"
    }
    return [dict create cell $cell layers $layers shapes $shapes]
}

proc rule_check::layer_shapes {layout layer} {
    if {$layer ni [dict get $layout layers]} {
        error "layer $layer was not extracted"
    }
    if {[dict exists $layout shapes $layer]} {
        return [dict get $layout shapes $layer]
    }
    return {}
}

# ==============================================================================
# Interval and rectangle operations
# ==============================================================================

# Sorted union of {lo hi} intervals, touching ones joined.
proc rule_check::merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval lo hi
        if {[llength $merged] && $lo <= [lindex $merged end 1]} {
            if {$hi > [lindex $merged end 1]} {
                lset merged end 1 $hi
            }
        } else {
            lappend merged [list $lo $hi]
        }
    }
    return $merged
}

# Both lists merged and sorted.
proc rule_check::subtract_intervals {a b} {
    set result {}
    set j 0
    set count [llength $b]
    foreach interval $a {
        lassign $interval lo hi
        while {$j < $count && [lindex $b $j 1] <= $lo} {
            incr j
        }
        set k $j
        while {$k < $count && [lindex $b $k 0] < $hi} {
            lassign [lindex $b $k] blo bhi
            if {$blo > $lo} {
                lappend result [list $lo $blo]
            }
            if {$bhi > $lo} {
                set lo $bhi
            }
            incr k
        }
        if {$lo < $hi} {
            lappend result [list $lo $hi]
        }
    }
    return $result
}

proc rule_check::intersect_intervals {a b} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        lassign [lindex $a $i] alo ahi
        lassign [lindex $b $j] blo bhi
        set lo [expr {max($alo, $blo)}]
        set hi [expr {min($ahi, $bhi)}]
        if {$lo < $hi} {
            lappend result [list $lo $hi]
        }
        if {$ahi < $bhi} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

proc rule_check::combine_intervals {op a b} {
    switch -- $op {
        or  { return [merge_intervals [concat $a $b]] }
        and { return [intersect_intervals $a $b] }
        not { return [subtract_intervals $a $b] }
    }
    error "unknown operation $op"
}

proc rule_check::swap_axes {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

proc rule_check::grow {rects amount} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
            [expr {$x2 + $amount}] [expr {$y2 + $amount}]
    }
}

proc rule_check::bounding_box {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left}   { set left $x1 }
        if {$y1 < $bottom} { set bottom $y1 }
        if {$x2 > $right}  { set right $x2 }
        if {$y2 > $top}    { set top $y2 }
    }
    return [list $left $bottom $right $top]
}

# Boolean of two rectangle sets (or, and, not) by a sweep along x. The result
# is a set of disjoint rectangles, one per y interval of each vertical slab,
# with equal neighbouring slabs joined.
proc rule_check::boolean {op a b} {
    set xs {}
    foreach rect [concat $a $b] {
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    set xs [lsort -integer -unique $xs]
    set a [lsort -integer -index 0 $a]
    set b [lsort -integer -index 0 $b]
    set next_a 0
    set next_b 0
    set active_a {}
    set active_b {}
    set result {}
    set open {}
    set open_x 0
    foreach x $xs {
        set active_a [lmap rect $active_a {
            if {[lindex $rect 2] <= $x} continue
            set rect
        }]
        set active_b [lmap rect $active_b {
            if {[lindex $rect 2] <= $x} continue
            set rect
        }]
        while {$next_a < [llength $a] && [lindex $a $next_a 0] == $x} {
            lappend active_a [lindex $a $next_a]
            incr next_a
        }
        while {$next_b < [llength $b] && [lindex $b $next_b 0] == $x} {
            lappend active_b [lindex $b $next_b]
            incr next_b
        }
        set intervals [combine_intervals $op \
            [merge_intervals [lmap rect $active_a {list [lindex $rect 1] [lindex $rect 3]}]] \
            [merge_intervals [lmap rect $active_b {list [lindex $rect 1] [lindex $rect 3]}]]]
        if {$intervals ne $open} {
            foreach interval $open {
                lappend result [list $open_x [lindex $interval 0] $x [lindex $interval 1]]
            }
            set open $intervals
            set open_x $x
        }
    }
    return $result
}

# Boundary edges of the union of rects that face -x and +x, as lists of
# {x lo hi} with collinear pieces joined.
proc rule_check::vertical_edges {rects} {
    set xs {}
    foreach rect $rects {
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    set xs [lsort -integer -unique $xs]
    set rects [lsort -integer -index 0 $rects]
    set next 0
    set active {}
    set minus {}
    set plus {}
    set before {}
    foreach x $xs {
        set active [lmap rect $active {
            if {[lindex $rect 2] <= $x} continue
            set rect
        }]
        while {$next < [llength $rects] && [lindex $rects $next 0] == $x} {
            lappend active [lindex $rects $next]
            incr next
        }
        set after [merge_intervals [lmap rect $active {list [lindex $rect 1] [lindex $rect 3]}]]
        foreach interval [subtract_intervals $after $before] {
            lappend minus [list $x {*}$interval]
        }
        foreach interval [subtract_intervals $before $after] {
            lappend plus [list $x {*}$interval]
        }
        set before $after
    }
    return [list $minus $plus]
}

# Edges by outward normal: left right bottom top.
proc rule_check::boundary {rects} {
    lassign [vertical_edges $rects] left right
    lassign [vertical_edges [swap_axes $rects]] bottom top
    return [dict create left $left right $right bottom $bottom top $top]
}

# Groups rectangles that touch or overlap.
proc rule_check::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }

    # Grid buckets
    set pitch 2000
    set buckets [dict create]
    set i 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set gx [expr {$x1 / $pitch}]} {$gx <= $x2 / $pitch} {incr gx} {
            for {set gy [expr {$y1 / $pitch}]} {$gy <= $y2 / $pitch} {incr gy} {
                dict lappend buckets $gx,$gy $i
            }
        }
        incr i
    }

    dict for {key members} $buckets {
        set size [llength $members]
        for {set m 0} {$m < $size} {incr m} {
            set i [lindex $members $m]
            lassign [lindex $rects $i] ax1 ay1 ax2 ay2
            for {set n [expr {$m + 1}]} {$n < $size} {incr n} {
                set j [lindex $members $n]
                lassign [lindex $rects $j] bx1 by1 bx2 by2
                if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                    set root_i $i
                    while {[lindex $parent $root_i] != $root_i} {
                        set root_i [lindex $parent $root_i]
                    }
                    set root_j $j
                    while {[lindex $parent $root_j] != $root_j} {
                        set root_j [lindex $parent $root_j]
                    }
                    if {$root_i != $root_j} {
                        lset parent $root_j $root_i
                    }
                }
            }
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {
            set root [lindex $parent $root]
        }
        dict lappend groups $root [lindex $rects $i]
    }
    return [dict values $groups]
}

# ==============================================================================
# LU.b
# ==============================================================================

# Rule text: every portion of N+ Activ in PWell lies within 20 um of a
# pSD-PWell tie. The deck flags an N+ polygon only when no part of it reaches
# a tie sized by 20 um in octagonal steps, so a long N+ area with one end near
# a tie passes there. Here the farthest point of every N+ area is found with
# the Euclidean distance to the nearest tie, which is the rule text and is
# stricter than the deck. A tie needs no contact, as in the deck.
proc rule_check::latchup_layers {layout} {
    variable activ
    variable psd
    variable nsd_block
    variable nwell
    variable pwell_block
    set activ_shapes [layer_shapes $layout $activ]
    set psd_shapes   [layer_shapes $layout $psd]
    set wells [concat [layer_shapes $layout $nwell] [layer_shapes $layout $pwell_block]]
    set n_type [boolean not $activ_shapes [concat $psd_shapes [layer_shapes $layout $nsd_block]]]
    set nplus  [boolean not $n_type $wells]
    set ties   [boolean not [boolean and $activ_shapes $psd_shapes] $wells]
    return [list $nplus $ties]
}

proc rule_check::rect_distance2 {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {double($dx) * $dx + double($dy) * $dy}]
}

# Branch and bound over each N+ rectangle. The distance to the nearest tie
# peaks at a corner of a cell for any one tie, so min over ties of the
# largest corner distance bounds the cell from above, and the corners
# themselves bound it from below. Cells are split until the bounds meet within
# the tolerance and the limit is decided.
proc rule_check::latchup_worst {nplus ties limit tolerance} {
    set best -1.0
    set best_point {}
    set undecided 0
    set limit2 [expr {double($limit) * $limit}]
    foreach rect $nplus {
        set stack [list [list $rect $ties]]
        while {[llength $stack]} {
            lassign [lindex $stack end] cell candidates
            set stack [lreplace $stack end end]
            lassign $cell x1 y1 x2 y2
            set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]

            # Corner distances
            set nearest {Inf Inf Inf Inf}
            set upper2 Inf
            foreach tie $candidates {
                set farthest 0.0
                set k 0
                foreach {x y} $corners {
                    set d2 [rect_distance2 $x $y $tie]
                    if {$d2 < [lindex $nearest $k]} {
                        lset nearest $k $d2
                    }
                    if {$d2 > $farthest} {
                        set farthest $d2
                    }
                    incr k
                }
                if {$farthest < $upper2} {
                    set upper2 $farthest
                }
            }
            set k 0
            foreach {x y} $corners {
                set d [expr {sqrt([lindex $nearest $k])}]
                if {$d > $best} {
                    set best $d
                    set best_point [list $x $y]
                }
                incr k
            }

            # Prune or split
            set upper [expr {sqrt($upper2)}]
            if {$upper <= $best + $tolerance && ($upper <= $limit || $best > $limit)} {
                continue
            }
            if {$x2 - $x1 <= 1 && $y2 - $y1 <= 1} {
                incr undecided
                continue
            }
            set candidates [lmap tie $candidates {
                lassign $tie tx1 ty1 tx2 ty2
                set dx [expr {max($tx1 - $x2, $x1 - $tx2, 0)}]
                set dy [expr {max($ty1 - $y2, $y1 - $ty2, 0)}]
                if {double($dx) * $dx + double($dy) * $dy > $upper2} continue
                set tie
            }]
            if {$x2 - $x1 >= $y2 - $y1} {
                set middle [expr {($x1 + $x2) / 2}]
                lappend stack [list [list $x1 $y1 $middle $y2] $candidates] \
                    [list [list $middle $y1 $x2 $y2] $candidates]
            } else {
                set middle [expr {($y1 + $y2) / 2}]
                lappend stack [list [list $x1 $y1 $x2 $middle] $candidates] \
                    [list [list $x1 $middle $x2 $y2] $candidates]
            }
        }
    }
    return [dict create worst $best point $best_point undecided $undecided]
}

proc rule_check::check_latchup {layout} {
    variable latchup_limit
    variable latchup_tolerance
    lassign [latchup_layers $layout] nplus ties
    set result [dict create rule LU.b layer N+ shapes [llength $nplus] \
        ties [llength $ties] limit $latchup_limit violations {}]
    if {![llength $nplus]} {
        return [dict merge $result {status pass note "no N+ outside a well"}]
    }
    if {![llength $ties]} {
        return [dict merge $result {status fail note "N+ and no substrate tie"}]
    }
    set worst [latchup_worst $nplus $ties $latchup_limit $latchup_tolerance]
    dict set result worst [dict get $worst worst]
    dict set result point [dict get $worst point]
    set status pass
    if {[dict get $worst worst] > $latchup_limit} {
        set status fail
        lassign [dict get $worst point] x y
        dict lappend result violations [format "N+ at (%s, %s) is %s um from the nearest tie" \
            [to_um $x] [to_um $y] [format %.3f [expr {[dict get $worst worst] / 1000.0}]]]
    } elseif {[dict get $worst undecided]} {
        set status fail
        dict lappend result violations "farthest N+ point not resolved against the limit"
    }
    dict set result status $status
    return $result
}

# ==============================================================================
# Wide-metal space
# ==============================================================================

# Parts of a component strictly wider than width: the opening by a square of
# that side, built as the union of the eroded set grown back. The erosion is
# the bounding box less the grown complement. A part exactly as wide as the
# width erodes to nothing, which makes "wider than" strict like the deck's
# sizing.
proc rule_check::wide_parts {rects width} {
    set half [expr {$width / 2}]
    lassign [bounding_box $rects] left bottom right top
    if {$right - $left <= $width || $top - $bottom <= $width} {
        return {}
    }
    if {[llength $rects] == 1} {
        return $rects
    }
    set box [list $left $bottom $right $top]
    set frame [list [expr {$left - 1}] [expr {$bottom - 1}] [expr {$right + 1}] [expr {$top + 1}]]
    set outside [boolean not [list $frame] $rects]
    set eroded [boolean not [list $box] [grow $outside $half]]
    if {![llength $eroded]} {
        return {}
    }
    return [boolean or [grow $eroded $half] {}]
}

# Sides of the wide parts that lie on the boundary of the metal itself, so a
# wide part joined to a narrow branch has no side across the join.
proc rule_check::wide_sides {metal_edges wide} {
    set wide_edges [boundary $wide]
    set sides [dict create]
    foreach direction {left right bottom top} {
        set on_metal [dict create]
        foreach edge [dict get $metal_edges $direction] {
            dict lappend on_metal [lindex $edge 0] [lrange $edge 1 2]
        }
        set list {}
        foreach edge [dict get $wide_edges $direction] {
            lassign $edge coordinate lo hi
            if {![dict exists $on_metal $coordinate]} continue
            set metal [merge_intervals [dict get $on_metal $coordinate]]
            foreach interval [intersect_intervals [list [list $lo $hi]] $metal] {
                lappend list [list $coordinate {*}$interval]
            }
        }
        dict set sides $direction $list
    }
    return $sides
}

# Index of the first edge at or beyond coordinate in a list sorted by it.
proc rule_check::lower_bound {edges coordinate} {
    set lo 0
    set hi [llength $edges]
    while {$lo < $hi} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $edges $middle 0] < $coordinate} {
            set lo [expr {$middle + 1}]
        } else {
            set hi $middle
        }
    }
    return $lo
}

# Rule text: space between lines when at least one is wider than the width
# and their parallel run is longer than the run figure. Width comes from the
# opening of the merged layer, as in the deck, and the run is the overlap of a
# wide side with the facing metal edge. Metal between the two edges is not
# taken to shield them, which can only add pairs to the deck's set.
proc rule_check::check_space {layout rule name layer width run space exclude} {
    variable search_factor
    set shapes [layer_shapes $layout $layer]
    if {$width % 2} {
        error "$rule width $width nm has no whole half"
    }
    set result [dict create rule $rule layer $name shapes [llength $shapes] \
        limit $space violations {} wide 0 status pass]
    if {![llength $shapes]} {
        return [dict merge $result {note "no shapes"}]
    }
    set excluded {}
    if {$exclude ne ""} {
        set excluded [layer_shapes $layout $exclude]
    }

    # Edges and wide sides
    set edges [dict create left {} right {} bottom {} top {}]
    set sides [dict create left {} right {} bottom {} top {}]
    foreach component [components $shapes] {
        set component_edges [boundary $component]
        dict for {direction list} $component_edges {
            dict set edges $direction [concat [dict get $edges $direction] $list]
        }
        set source $component
        if {[llength $excluded]} {
            set source [boolean not $component $excluded]
            if {![llength $source]} continue
        }
        set wide [wide_parts $source $width]
        if {![llength $wide]} continue
        dict incr result wide
        dict for {direction list} [wide_sides $component_edges $wide] {
            dict set sides $direction [concat [dict get $sides $direction] $list]
        }
    }
    if {![dict get $result wide]} {
        return [dict merge $result {note "no wide line"}]
    }

    # Facing pairs
    set window [expr {$search_factor * $space}]
    dict set result window $window
    set closest {}
    set violations {}
    foreach {from to sign axis} {right left 1 x left right -1 x top bottom 1 y bottom top -1 y} {
        set targets [lsort -integer -index 0 [dict get $edges $to]]
        foreach side [dict get $sides $from] {
            lassign $side coordinate lo hi
            if {$sign > 0} {
                set index [lower_bound $targets [expr {$coordinate + 1}]]
                set step 1
            } else {
                set index [expr {[lower_bound $targets $coordinate] - 1}]
                set step -1
            }
            while {$index >= 0 && $index < [llength $targets]} {
                lassign [lindex $targets $index] other olo ohi
                set gap [expr {$sign * ($other - $coordinate)}]
                if {$gap > $window} break
                incr index $step
                set overlap [expr {min($hi, $ohi) - max($lo, $olo)}]
                if {$overlap <= $run} continue
                if {$closest eq "" || $gap < $closest} {
                    set closest $gap
                }
                if {$gap < $space} {
                    set a [expr {max($lo, $olo)}]
                    set b [expr {min($hi, $ohi)}]
                    if {$axis eq "x"} {
                        set where "([to_um $coordinate], [to_um $a]) to ([to_um $other], [to_um $b])"
                    } else {
                        set where "([to_um $a], [to_um $coordinate]) to ([to_um $b], [to_um $other])"
                    }
                    lappend violations "space [to_um $gap] um over [to_um $overlap] um run, $where"
                }
            }
        }
    }
    dict set result violations [lsort -unique $violations]
    if {$closest eq ""} {
        return [dict merge $result [list note "no neighbour within [to_um $window] um"]]
    }
    dict set result worst $closest
    if {[llength $violations]} {
        dict set result status fail
    }
    return $result
}

# ==============================================================================
# Cells and report
# ==============================================================================

proc rule_check::check_layout {layout} {
    variable space_rules
    set results [list [check_latchup $layout]]
    foreach {rule name layer width run space exclude} $space_rules {
        lappend results [check_space $layout $rule $name $layer $width $run $space $exclude]
    }
    return $results
}

proc rule_check::report_line {cell result} {
    set rule  [dict get $result rule]
    set layer [dict get $result layer]
    set shapes [dict get $result shapes]
    if {$rule eq "LU.b"} {
        set count "$shapes N+, [dict get $result ties] tie"
    } else {
        set count "$shapes, [dict get $result wide] wide"
    }
    if {[dict exists $result worst]} {
        set word [expr {$rule eq "LU.b" ? "farthest" : "closest"}]
        set worst "$word [format %.3f [expr {[dict get $result worst] / 1000.0}]] um"
    } else {
        set worst [dict get $result note]
    }
    set line [format "%-10s %-7s %-10s %-18s %-30s %-10s %s" $cell $rule $layer \
        $count $worst "[to_um [dict get $result limit]] um" [dict get $result status]]
    foreach violation [lrange [dict get $result violations] 0 19] {
        append line "\n       $violation"
    }
    set more [expr {[llength [dict get $result violations]] - 20}]
    if {$more > 0} {
        append line "\n       and $more more"
    }
    return $line
}

proc rule_check::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh rule_check.tcl LAYOUT.rects ..."
        return 1
    }
    puts [format "%-10s %-7s %-10s %-18s %-30s %-10s %s" cell rule layer \
        shapes worst limit result]
    set failed {}
    foreach path $paths {
        if {[catch {
            set file [open $path]
            set text [read $file]
            close $file
            set layout [read_layout $text $path]
            set results [check_layout $layout]
        } message]} {
            puts "rule check failed: $message"
            return 1
        }
        set cell [dict get $layout cell]
        foreach result $results {
            puts [report_line $cell $result]
            if {[dict get $result status] ne "pass"} {
                lappend failed "$cell [dict get $result rule]"
            }
        }
    }
    if {[llength $failed]} {
        puts "rule check failed: [join $failed {, }]"
        return 1
    }
    puts "rule check passed: [llength $paths] cells"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rule_check::main $argv]
}
