# ==============================================================================
# plot_core.tcl: PNG of the drawn ota and cmfb through gnuplot
# ==============================================================================

source [file join [file dirname [info script]] gds_rects.tcl]

# layers drawn, bottom first, with their fill colours
set styles {
    31/0  "#e8d870"
    1/0   "#30a040"
    5/0   "#d03030"
    8/0   "#3050d0"
    10/0  "#b040b0"
    30/0  "#30b0b0"
    67/0  "#808080"
    36/0  "#e08020"
}

proc read_cell {path cell layers} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set library [gds_rects::read_library $data $layers]
    return [list [gds_rects::flatten $library $cell] [dict get $library unit]]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh plot_core.tcl OTA.gds CMFB.gds OUTPUT.png"
    exit 1
}
lassign $argv ota_gds cmfb_gds png
set layers [dict keys $styles]

# cmfb to the right of ota, bottoms aligned
set objects {}
set offset 0.0
set top 0.0
foreach {path cell} [list $ota_gds ota $cmfb_gds cmfb] {
    if {[catch {read_cell $path $cell $layers} result]} {
        puts stderr "plot_core: $path: $result"
        exit 1
    }
    lassign $result shapes unit
    set right 0.0
    foreach layer $layers {
        foreach shape $shapes {
            lassign $shape name x1 y1 x2 y2
            if {$name ne $layer} { continue }
            set x1 [expr {$x1 * $unit / 1000.0 + $offset}]
            set x2 [expr {$x2 * $unit / 1000.0 + $offset}]
            set y1 [expr {$y1 * $unit / 1000.0}]
            set y2 [expr {$y2 * $unit / 1000.0}]
            lappend objects [format "set object rect from %.3f,%.3f to %.3f,%.3f fc rgb \"%s\" fs transparent solid 0.45 noborder" \
                $x1 $y1 $x2 $y2 [dict get $styles $layer]]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
        }
    }
    lappend labels [format "set label \"%s\" at %.1f,%.1f" $cell [expr {$offset + 2}] -6]
    set offset [expr {$right + 10.0}]
}

# gnuplot script beside the image
set script [file rootname $png].gp
set file [open $script w]
puts $file "set terminal png size 640,500 font \",9\""
puts $file "set output \"$png\""
puts $file "set size ratio -1"
puts $file "set xrange \[-5:[format %.1f [expr {$offset - 5}]]\]"
puts $file "set yrange \[-10:[format %.1f [expr {$top + 5}]]\]"
puts $file "set xlabel \"x (um)\""
puts $file "set ylabel \"y (um)\""
puts $file "unset key"
puts $file [join $labels \n]
puts $file [join $objects \n]
puts $file "plot NaN"
close $file
if {[catch {exec gnuplot $script} message]} {
    puts stderr "plot_core: gnuplot: $message"
    exit 1
}
