# ==============================================================================
# rule_tests.tcl: known-answer tests of the layout rule check
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set layout_dir [file join $here .. layout]
source [file join $layout_dir gds_rects.tcl]

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc case_path {name} {
    global here
    return [file join $here cases rules_$name.rects]
}

proc read_layout_case {name} {
    return [rule_check::read_layout [read_case rules_$name.rects] $name]
}

proc results {layout} {
    set table [dict create]
    foreach result [rule_check::check_layout $layout] {
        dict set table [dict get $result rule] $result
    }
    return $table
}

proc result {name rule} {
    return [dict get [results [read_layout_case $name]] $rule]
}

proc status {name rule} {
    return [dict get [result $name $rule] status]
}

# Worst figure in nm, or -1 when there is none.
proc worst {name rule} {
    set result [result $name $rule]
    if {[dict exists $result worst]} {
        return [dict get $result worst]
    }
    return -1
}

proc failing_rules {name} {
    set list {}
    dict for {rule result} [results [read_layout_case $name]] {
        if {[dict get $result status] ne "pass"} {
            lappend list $rule
        }
    }
    return $list
}

# Same layout with every layer's rectangles in reverse order.
proc reversed {layout} {
    dict for {layer rects} [dict get $layout shapes] {
        dict set layout shapes $layer [lreverse $rects]
    }
    return $layout
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

# ==============================================================================
# Input format
# ==============================================================================

set header "cell t\nlayers [join [rule_check::input_layers]]\n"
check "reads a case" {[dict get [read_layout_case m1_inside] cell] eq "m1_inside"}
check "coordinates in nm" {[lindex [dict get [read_layout_case m1_inside] shapes 8/0] 1] eq {1000 725 2500 925}}
check "negative coordinates" {[rule_check::to_nm -0.215] == -215 && [rule_check::to_nm 12] == 12000}
check "leading zeros are decimal" {[rule_check::to_nm 010.09] == 10090}
fails "garbled coordinate fails" {rule_check::read_layout "${header}rect 8/0 0 0 five 0.5\nend 1\n"}
fails "four decimals fail" {rule_check::read_layout "${header}rect 8/0 0 0 1.0005 0.5\nend 1\n"}
fails "missing end fails" {rule_check::read_layout "${header}rect 8/0 0 0 1 0.5\n"}
fails "wrong count fails" {rule_check::read_layout "${header}rect 8/0 0 0 1 0.5\nend 2\n"}
fails "text after end fails" {rule_check::read_layout "${header}end 0\nrect 8/0 0 0 1 0.5\n"}
fails "rect without area fails" {rule_check::read_layout "${header}rect 8/0 0 0 0 0.5\nend 1\n"}
fails "inverted rect fails" {rule_check::read_layout "${header}rect 8/0 1 0 0 0.5\nend 1\n"}
fails "unknown keyword fails" {rule_check::read_layout "${header}box 8/0 0 0 1 0.5\nend 1\n"}
fails "layer outside the layers line fails" {rule_check::read_layout "${header}rect 9/0 0 0 1 0.5\nend 1\n"}
fails "short rect line fails" {rule_check::read_layout "${header}rect 8/0 0 0 1\nend 1\n"}
fails "unbalanced brace fails" {rule_check::read_layout "${header}rect 8/0 \{0 0 1 0.5\nend 1\n"}
fails "empty input fails" {rule_check::read_layout ""}
fails "missing rule layer fails" {
    rule_check::check_layout [rule_check::read_layout "cell t\nlayers 1/0 14/0\nend 0\n"]
}

# ==============================================================================
# LU.b
# ==============================================================================

check "19.9 um passes" {[status lu_inside LU.b] eq "pass"}
check "19.9 um measured" {[worst lu_inside LU.b] == 19900}
check "20.1 um fails" {[status lu_outside LU.b] eq "fail"}
check "20.1 um measured" {[worst lu_outside LU.b] == 20100}
check "N+ in NWell ignored" {[status lu_well LU.b] eq "pass" && [worst lu_well LU.b] == 19900}
check "N+ cut by NWell" {[area [lindex [rule_check::latchup_layers [read_layout_case lu_well]] 0]] == 15900 * 10000 + 15000 * 2000}
check "nSD:block and PWell:block Activ is not N+" {[worst lu_blocks LU.b] == 9000}
check "diagonal 19.799 um passes" {[status lu_diagonal_inside LU.b] eq "pass"}
check "diagonal distance is Euclidean" {[near [worst lu_diagonal_inside LU.b] [expr {14000 * sqrt(2)}] 0.5]}
check "diagonal 20.223 um fails" {[status lu_diagonal_outside LU.b] eq "fail"}
check "farthest line between ties, 19.5 um" {[near [worst lu_between_inside LU.b] 19500 5]}
check "between ties passes" {[status lu_between_inside LU.b] eq "pass"}
check "farthest line between ties, 20.5 um" {[near [worst lu_between_outside LU.b] 20500 5]}
check "between ties fails" {[status lu_between_outside LU.b] eq "fail"}
check "N+ without a tie fails" {[status lu_no_tie LU.b] eq "fail"}
check "pSD Activ in NWell is no tie" {[status lu_nwell_tie LU.b] eq "fail" && [dict get [result lu_nwell_tie LU.b] ties] == 0}
check "no N+ says so" {[dict get [result lu_none LU.b] note] eq "no N+ outside a well" && [dict get [result lu_none LU.b] shapes] == 0}

# worst in both orders
set layout [read_layout_case lu_unequal]
set forward [dict get [results $layout] LU.b worst]
set backward [dict get [results [reversed $layout]] LU.b worst]
check "larger of 5 um and 15 um, file order" {$forward == 15000}
check "larger of 5 um and 15 um, reversed" {$backward == 15000}
set layout [read_layout_case lu_between_outside]
check "nearer of two ties, reversed" {[near [dict get [results [reversed $layout]] LU.b worst] 20500 5]}

# ==============================================================================
# Wide-metal space
# ==============================================================================

check "Metal1 0.225 um passes" {[status m1_inside M1.e] eq "pass" && [worst m1_inside M1.e] == 225}
check "Metal1 0.215 um fails" {[status m1_outside M1.e] eq "fail" && [worst m1_outside M1.e] == 215}
check "Metal1 0.215 um only fails M1.e" {[failing_rules m1_outside] eq "M1.e"}
check "narrow lines not covered" {[status m1_narrow M1.e] eq "pass" && [dict get [result m1_narrow M1.e] wide] == 0}
check "narrow lines say so" {[dict get [result m1_narrow M1.e] note] eq "no wide line"}
check "0.305 um line is wide" {[status m1_threshold M1.e] eq "fail"}
check "0.9 um and 1.0 um runs not covered" {[status m1_short_run M1.e] eq "pass" && [dict get [result m1_short_run M1.e] wide] == 2}
check "abutting rects make a wide line" {[status m1_merged M1.e] eq "fail"}
check "narrow branch of a wide line not covered" {[status m1_branch M1.e] eq "pass"}
check "0.35 um is wide on Metal1" {[status m1_width_035 M1.e] eq "fail"}
check "slot in one shape fails" {[status m1_notch M1.e] eq "fail" && [worst m1_notch M1.e] == 215}
check "Metal2 0.245 um passes" {[status m2_inside M2.e] eq "pass" && [worst m2_inside M2.e] == 245}
check "0.35 um is not wide on Metal2" {[dict get [result m2_inside M2.e] wide] == 1}
check "Metal2 0.235 um fails" {[status m2_outside M2.e] eq "fail" && [worst m2_outside M2.e] == 235}
check "Metal2 case leaves Metal1 empty" {[dict get [result m2_outside M1.e] note] eq "no shapes"}
check "0.235 um fails Metal3 to Metal5, not Metal1" {[failing_rules mn_layers] eq "M3.e M4.e M5.e"}
check "10 um lines at 0.65 um pass" {[status wide10_inside M1.f] eq "pass" && [worst wide10_inside M1.f] == 650}
check "10.0 um width and run not covered" {[dict get [result wide10_inside M1.f] wide] == 2 && [worst wide10_inside M1.e] == 550}
check "10 um lines at 0.55 um fail" {[status wide10_outside M1.f] eq "fail" && [status wide10_outside M1.e] eq "pass"}
check "TopMetal2 5.1 um passes" {[status tm2_inside TM2.bR] eq "pass" && [worst tm2_inside TM2.bR] == 5100}
check "TopMetal2 4.9 um fails" {[status tm2_outside TM2.bR] eq "fail" && [worst tm2_outside TM2.bR] == 4900}
check "TopMetal2 45 um run and IND not covered" {[status tm2_not_covered TM2.bR] eq "pass" && [dict get [result tm2_not_covered TM2.bR] wide] == 1}

# every threshold, just inside and just outside
check "0.39 um is not wide on Metal2 to Metal5" {[failing_rules mn_width_0390] eq "" && [dict get [result mn_width_0390 M2.e] wide] == 0 && [dict get [result mn_width_0390 M5.e] wide] == 0}
check "0.395 um is wide on Metal2 to Metal5" {[failing_rules mn_width_0395] eq "M2.e M3.e M4.e M5.e" && [worst mn_width_0395 M4.e] == 235}
check "Metal2 run of 1.0 um not covered" {[status m2_run_1000 M2.e] eq "pass"}
check "Metal2 run of 1.005 um covered" {[status m2_run_1005 M2.e] eq "fail" && [worst m2_run_1005 M2.e] == 235}
check "Metal1 run of 1.005 um covered" {[status m1_run_1005 M1.e] eq "fail" && [worst m1_run_1005 M1.e] == 215}
check "10.005 um width and run covered" {[status wide10_width_10005 M1.f] eq "fail" && [worst wide10_width_10005 M1.f] == 550}
check "0.6 um beside a 10 um line passes, 0.595 um fails" {[status wide10_space_0600 M1.f] eq "fail" && [worst wide10_space_0600 M1.f] == 595 && [dict get [result wide10_space_0600 M1.f] wide] == 2}
check "TopMetal2 5.0 um line is not wide" {[status tm2_width_5000 TM2.bR] eq "pass" && [dict get [result tm2_width_5000 TM2.bR] wide] == 0}
check "TopMetal2 5.005 um line is wide" {[status tm2_width_5005 TM2.bR] eq "fail" && [worst tm2_width_5005 TM2.bR] == 4900}
check "TopMetal2 run of 50 um not covered" {[status tm2_run_50000 TM2.bR] eq "pass"}
check "TopMetal2 run of 50.005 um covered" {[status tm2_run_50005 TM2.bR] eq "fail" && [worst tm2_run_50005 TM2.bR] == 4900}
check "TopMetal2 5.0 um passes, 4.995 um fails" {[status tm2_space_5000 TM2.bR] eq "fail" && [worst tm2_space_5000 TM2.bR] == 4995}

# smallest in both orders
set layout [read_layout_case m1_unequal]
check "smaller of 0.25 um and 0.30 um, file order" {[dict get [results $layout] M1.e worst] == 250}
check "smaller of 0.25 um and 0.30 um, reversed" {[dict get [results [reversed $layout]] M1.e worst] == 250}
set layout [rule_check::read_layout "${header}rect 8/0 0 0 5 0.5\nrect 8/0 1 0.8 2.5 1\nrect 8/0 1 -0.45 2.5 -0.25\nend 3\n"]
check "smaller of 0.30 um and 0.25 um, file order" {[dict get [results $layout] M1.e worst] == 250}
check "smaller of 0.30 um and 0.25 um, reversed" {[dict get [results [reversed $layout]] M1.e worst] == 250}

# wide part of an L
set wide [rule_check::wide_parts {{0 0 5000 500} {0 500 200 3000}} 300]
check "L keeps its wide arm only" {$wide eq {{0 0 5000 500}}}
set wide [rule_check::wide_parts {{0 0 200 1000} {200 0 400 1000}} 300]
check "two narrow rects open to one wide" {$wide eq {{0 0 400 1000}}}

# ==============================================================================
# Command line
# ==============================================================================

set checker [file join $layout_dir rule_check.tcl]
check "passing case exits 0" {![catch {exec tclsh $checker [case_path lu_inside] [case_path m1_inside]}]}
check "failing case exits 1" {[catch {exec tclsh $checker [case_path m1_inside] [case_path m1_outside]} output]}
check "failure names cell and rule" {[string match "*rule check failed: m1_outside M1.e*" $output]}
check "report shows shape counts" {[regexp {m1_inside\s+M1.e\s+Metal1\s+2, 1 wide\s+closest 0.225 um} $output]}
check "missing file exits 1" {[catch {exec tclsh $checker [file join $here cases no_such.rects]}]}
check "no file exits 1" {[catch {exec tclsh $checker}]}

# ==============================================================================
# GDS reader
# ==============================================================================

proc record {type kind {data ""}} {
    return [binary format SucucuA* [expr {4 + [string length $data]}] $type $kind $data]
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent [expr {int(ceil(log($value) / log(16.0)))}]
    set mantissa [expr {wide(round($value / 16.0**$exponent * 2.0**56))}]
    if {$mantissa >= 2**56} {
        incr exponent
        set mantissa [expr {$mantissa / 16}]
    }
    return "[binary format cu [expr {$exponent + 64}]][string range [binary format W $mantissa] 1 end]"
}

proc text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type 6 $value]
}

proc boundary {layer datatype points} {
    return "[record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 [binary format I* $points]][record 0x11 0]"
}

proc library {structures} {
    set data "[record 0x00 2 [binary format S 600]][record 0x01 2 [binary format S12 [lrepeat 12 0]]]"
    append data [text 0x02 TEST] [record 0x03 5 "[real8 0.001][real8 1e-9]"]
    foreach {name body} $structures {
        append data [record 0x05 2 [binary format S12 [lrepeat 12 0]]] [text 0x06 $name] $body [record 0x07 0]
    }
    return "$data[record 0x04 0]"
}

check "real8 round trip" {[near [gds_rects::real8 [real8 1e-9]] 1e-9 1e-21] && [gds_rects::real8 [real8 0.001]] == 0.001}

set leaf [boundary 8 0 {0 0 1000 0 1000 200 0 200 0 0}]
append leaf [boundary 1 0 {0 0 2000 0 2000 500 500 500 500 1500 0 1500 0 0}]
append leaf [boundary 5 0 {0 0 1000 1000 0 1000 0 0}]
append leaf "[record 0x09 0][record 0x0D 2 [binary format S 10]][record 0x0E 2 [binary format S 0]]"
append leaf "[record 0x21 2 [binary format S 2]][record 0x0F 3 [binary format I 200]]"
append leaf "[record 0x10 3 [binary format I* {0 3000 2000 3000 2000 5000}]][record 0x11 0]"
set top "[record 0x0A 0][text 0x12 leaf][record 0x1A 1 [binary format Su 0x8000]]"
append top "[record 0x1C 5 [real8 90.0]][record 0x10 3 [binary format I* {10000 0}]][record 0x11 0]"
append top "[record 0x0B 0][text 0x12 leaf][record 0x13 2 [binary format SS 2 3]]"
append top "[record 0x10 3 [binary format I* {0 20000 10000 20000 0 32000}]][record 0x11 0]"
append top [boundary 134 0 {-5000 -5000 -1000 -5000 -1000 -1000 -5000 -1000 -5000 -5000}]
set stream [library [list leaf $leaf top $top]]

set library [gds_rects::read_library $stream [rule_check::input_layers]]
set flat [gds_rects::flatten $library top]
set by_layer [dict create]
foreach shape $flat {
    dict lappend by_layer [lindex $shape 0] [lrange $shape 1 4]
}
check "database unit 1 nm" {[dict get $library unit] == 1}
check "Metal1 placed seven times" {[llength [dict get $by_layer 8/0]] == 7}
check "reflected and turned placement" {{10000 0 10200 1000} in [dict get $by_layer 8/0]}
check "array placement" {{5000 28000 6000 28200} in [dict get $by_layer 8/0]}
check "L polygon area" {[area [dict get $by_layer 1/0]] == 7 * 1500000}
check "path with extended ends" {{-100 22900 2100 23100} in [dict get $by_layer 10/0]}
check "path corner segment" {{1900 22900 2100 25100} in [dict get $by_layer 10/0]}
check "unused layer skipped" {![dict exists $by_layer 5/0]}
check "TopMetal2 in top cell" {[dict get $by_layer 134/0] eq {{-5000 -5000 -1000 -1000}}}

set text [gds_rects::write_text top [rule_check::input_layers] $flat 1]
set layout [rule_check::read_layout $text]
check "written text reads back" {[llength [dict get $layout shapes 8/0]] == 7}
check "written text in um" {[string match "*rect 8/0 10.000 0.000 10.200 1.000*" $text]}

fails "cut-short stream fails" {gds_rects::read_library [string range $stream 0 end-20] {8/0}}
fails "missing top cell fails" {gds_rects::flatten $library nokit_top}
fails "missing child fails" {
    gds_rects::flatten [gds_rects::read_library [library [list top $top]] {8/0}] top
}
fails "angled Metal1 edge fails" {
    gds_rects::read_library [library [list top [boundary 8 0 {0 0 1000 1000 0 1000 0 0}]]] {8/0}
}
fails "round path fails" {
    gds_rects::read_library [library [list top "[record 0x09 0][record 0x0D 2 [binary format S 8]][record 0x0E 2 [binary format S 0]][record 0x21 2 [binary format S 1]][record 0x0F 3 [binary format I 200]][record 0x10 3 [binary format I* {0 0 1000 0}]][record 0x11 0]"]] {8/0}
}
fails "45 degree placement fails" {
    gds_rects::read_library [library [list leaf $leaf top "[record 0x0A 0][text 0x12 leaf][record 0x1C 5 [real8 45.0]][record 0x10 3 [binary format I* {0 0}]][record 0x11 0]"]] {8/0}
}

set work [file join $here .. build tests]
file mkdir $work
set gds_file [file join $work rules_reader.gds]
set file [open $gds_file wb]
puts -nonewline $file $stream
close $file
set dumper [file join $layout_dir gds_rects.tcl]
set rects_file [file join $work rules_reader.rects]
check "dump from the command line" {![catch {exec tclsh $dumper $gds_file top $rects_file}]}
check "dumped file checked, N+ without a tie" {[catch {exec tclsh $checker $rects_file} output] && [string match "*rule check failed: top LU.b\n*" "$output\n"]}
check "missing GDS exits 1" {[catch {exec tclsh $dumper [file join $work no_such.gds] top $rects_file}]}
set file [open $gds_file wb]
puts -nonewline $file [string range $stream 0 99]
close $file
check "garbled GDS exits 1" {[catch {exec tclsh $dumper $gds_file top $rects_file}]}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
