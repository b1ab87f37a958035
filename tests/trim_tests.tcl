# ==============================================================================
# trim_tests.tcl: known-answer tests of the trim procedure
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set procedure [file join $here .. trim trim_procedure.tcl]
source [file join $here .. benches trim_measure.tcl]
source $procedure

source [file join $here harness.tcl]

proc case_path {name} {
    global here
    return [file join $here cases $name]
}

# Fails, and for the reason given in the message.
proc rejects {name pattern script} {
    global failures count
    incr count
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL  $name (no error)"
        incr failures
    } elseif {![string match -nocase $pattern $message]} {
        puts "FAIL  $name (wrong error: $message)"
        incr failures
    } else {
        puts "pass  $name"
    }
}

# command line, exit status and output
proc run_command {arguments} {
    global procedure
    set status [catch {exec tclsh $procedure {*}$arguments} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

# ------------------------------------------------------------------------------
# Deck log readings
# ------------------------------------------------------------------------------

set codes {0 1 2 3}
set text [read_case trim_four_codes.log]
set raw [trim_measure::read_currents $text $codes]
check "reads every code" {[dict size $raw] == 4}
check "reads code 2 value" {abs([dict get $raw 2] + 6.75e-05) < 1e-12}
fails "missing code fails" {trim_measure::read_currents $text {0 1 2 3 4}}
fails "garbled value fails" {trim_measure::read_currents [read_case trim_garbled.log] $codes}
fails "repeated code fails" {trim_measure::read_currents "$text\ntrim_code 1 -7e-05" $codes}
fails "empty log fails" {trim_measure::read_currents "" $codes}

# tester file from the log
# The deck's source current is negative when drawn, the tester file's
# positive.
set log_currents [dict create]
dict for {code value} [trim_procedure::read_file [case_path trim_line.txt]] {
    dict set log_currents $code [expr {-$value}]
}
set written [file join $here .. build tests trim_written.txt]
file mkdir [file dirname $written]
trim_measure::write_tester_file $written $log_currents "trim line"
set back [trim_procedure::read_file $written]
check "written file reads back positive" {abs([dict get $back 2] - 52.8e-6) < 1e-12}
check "written file keeps every code" {[dict size $back] == 16}
check "written file picks code 6" {[trim_procedure::choose_file $written] == 6}

# ------------------------------------------------------------------------------
# Tester file
# ------------------------------------------------------------------------------

set line [trim_procedure::read_file [case_path trim_line.txt]]
check "reads 16 codes" {[dict size $line] == 16}
check "reads code 13 value" {abs([dict get $line 13] - 101.2e-6) < 1e-12}
set reversed [trim_procedure::read_file [case_path trim_line_reversed.txt]]
check "reversed file reads the same" {[lsort -stride 2 -integer $reversed]
    eq [lsort -stride 2 -integer $line]}
check "code with a leading zero" {[dict exists [trim_procedure::read_text [string map \
    {"\n9 " "\n09 "} [read_case trim_line.txt]]] 9]}

# bad files
rejects "missing code" {*no current for code 9} {
    trim_procedure::read_file [case_path trim_missing.txt]}
rejects "repeated code" {*code 4 measured twice} {
    trim_procedure::read_file [case_path trim_repeated.txt]}
rejects "current with a unit" {*line 9: current "7.480000e-05A" is not a number} {
    trim_procedure::read_file [case_path trim_garbled.txt]}
rejects "code outside 0 to 15" {*code 16 outside 0 to 15} {
    trim_procedure::read_file [case_path trim_code_range.txt]}
rejects "negative current" {*line 5: current -57.2 uA outside 1 to 1000 uA} {
    trim_procedure::read_file [case_path trim_negative.txt]}
rejects "zero current" {*line 5: current 0 uA outside*} {
    trim_procedure::read_file [case_path trim_zero.txt]}
rejects "absurd current" {*line 5: current 5.72e+07 uA outside*} {
    trim_procedure::read_file [case_path trim_absurd.txt]}
rejects "empty file" {*no measurement lines} {
    trim_procedure::read_file [case_path trim_empty.txt]}
rejects "comments only" {*no measurement lines} {
    trim_procedure::read_file [case_path trim_comments_only.txt]}
rejects "missing file" {cannot open *} {
    trim_procedure::read_file [case_path trim_no_such_file.txt]}

# garbled lines
set good [read_case trim_line.txt]
foreach {name from to} {
    "nan current"        "\n7 "  "\n7 nan\n#"
    "inf current"        "\n7 "  "\n7 inf\n#"
    "third field"        "\n7 "  "\n7 1 "
    "code alone"         "\n7 "  "\n7\n#"
    "fractional code"    "\n7 "  "\n7.0 "
    "signed code"        "\n7 "  "\n+7 "
    "hexadecimal current" "\n7 " "\n7 0x4a\n#"
    "comma decimal"      "\n7 "  "\n7 7,48e-05\n#"
} {
    set bad [string map [list $from $to] $good]
    fails "garbled line, $name" {trim_procedure::read_text $bad}
}

# range bounds, 1 uA to 1 mA
set low_edge  [string map {"\n0     4.400000e-05" "\n0 1e-6"} $good]
set low_out   [string map {"\n0     4.400000e-05" "\n0 0.99e-6"} $good]
set high_edge [string map {"\n15    1.100000e-04" "\n15 1e-3"} $good]
set high_out  [string map {"\n15    1.100000e-04" "\n15 1.01e-3"} $good]
check "1 uA accepted" {[dict get [trim_procedure::read_text $low_edge] 0] == 1e-6}
fails "0.99 uA rejected" {trim_procedure::read_text $low_out}
check "1 mA accepted" {[dict get [trim_procedure::read_text $high_edge] 15] == 1e-3}
fails "1.01 mA rejected" {trim_procedure::read_text $high_out}

# ------------------------------------------------------------------------------
# Output share and code choice
# ------------------------------------------------------------------------------

# Known answer: 70.4 uA drawn with n = 10 is 64 uA in the output devices.
check "output share, n = 10" {abs([trim_procedure::output_share 70.4e-6] - 64e-6) < 1e-12}
check "output share, n = 8" {abs([trim_procedure::output_share 72e-6 8] - 64e-6) < 1e-12}
fails "zero copy ratio fails" {trim_procedure::output_share 70.4e-6 0}

# Known answer: IQ = 40 uA + 4 uA per code, nominal 64 uA, so code 6. Doubling
# or halving the nominal moves to the ends. With n = 20 or 5 the share is
# 1.048 or 0.917 of IQ, so codes 5 and 7, and the inverted share (n + 1) / n
# would give code 3.
check "picks code 6" {[trim_procedure::pick $line] == 6}
check "nominal doubled picks code 15" {[trim_procedure::pick $line 128e-6] == 15}
check "nominal halved picks code 0" {[trim_procedure::pick $line 32e-6] == 0}
check "n doubled picks code 5" {[trim_procedure::pick $line 64e-6 20] == 5}
check "n halved picks code 7" {[trim_procedure::pick $line 64e-6 5] == 7}
check "reversed file picks code 6" {[trim_procedure::pick $reversed] == 6}

# unequal neighbours, nearer one below or above
check "nearer below picks code 5" {[trim_procedure::choose_file \
    [case_path trim_unequal_low.txt]] == 5}
check "nearer above picks code 6" {[trim_procedure::choose_file \
    [case_path trim_unequal_high.txt]] == 6}
set pair [dict create 3 [expr {61e-6 * 1.1}] 9 [expr {66e-6 * 1.1}]]
set pair_reversed [dict create 9 [expr {66e-6 * 1.1}] 3 [expr {61e-6 * 1.1}]]
check "nearer of two, one order" {[trim_procedure::pick $pair] == 9}
check "nearer of two, other order" {[trim_procedure::pick $pair_reversed] == 9}
# With n = 1 the share is exactly half, so the two distances are equal.
check "tie goes to the lower code" {[trim_procedure::pick [dict create 4 2.0 5 6.0] 2.0 1] == 4}
check "tie, other order" {[trim_procedure::pick [dict create 5 6.0 4 2.0] 2.0 1] == 4}
fails "no currents fails" {trim_procedure::pick [dict create]}

# percent error
check "10 % high" {abs([trim_procedure::percent_error 70.4e-6] - 10.0) < 1e-9}
check "sign of a low current" {[trim_procedure::percent_error 60e-6] < 0}
check "nominal given" {abs([trim_procedure::percent_error 35.2e-6 32e-6] - 10.0) < 1e-9}
fails "zero nominal fails" {trim_procedure::percent_error 1e-6 0}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

lassign [run_command [list [case_path trim_line.txt]]] status output
check "command prints code 6" {$status == 0 && $output eq "6"}
lassign [run_command [list [case_path trim_unequal_low.txt]]] status output
check "command prints code 5" {$status == 0 && $output eq "5"}
foreach name {missing repeated garbled code_range negative zero absurd empty} {
    lassign [run_command [list [case_path trim_$name.txt]]] status output
    check "command rejects $name with exit 1" {$status == 1
        && [string match "trim_procedure: *" $output]}
}
lassign [run_command [list [case_path trim_no_such_file.txt]]] status output
check "command rejects a missing file" {$status == 1 && [string match "*cannot open*" $output]}
lassign [run_command {}] status output
check "command without a file exits 2" {$status == 2}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
