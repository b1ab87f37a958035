# ==============================================================================
# trim.tcl: trim bench, code picked at 3.3 V and 27 C
# ==============================================================================

set here [file dirname [info script]]
source [file join $here trim_measure.tcl]
source [file join $here .. trim trim_procedure.tcl]

set CODES       {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set RESET_CODE  8
set STEP        0.3e-6
set FIRST_STEP  3.5e-6

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD
        SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)

# deck with a code sequence
# The column is woken under INIT and held in PHR with the clock stopped, and
# the code steps every 0.3 us. Each step reads the mean I(VDDO) over its last
# 0.1 us.
proc write_deck {path codes vdd celsius} {
    global env root STEP FIRST_STEP
    set stop [expr {$FIRST_STEP + $STEP * [llength $codes]}]
    set deck [open $path w]
    puts $deck "* trim step deck"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/zap_core.spice"
    puts $deck ".temp $celsius"
    puts $deck ".param vdd=$vdd"
    puts $deck "Vdda VDDA 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddo VDDO 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddd VDDD 0 PWL(0 0 100n {vddd})"
    puts $deck "Rrow 0 ROWCLK 1k"
    puts $deck "Ven en_src 0 PWL(0 0 1u 0 1.001u {vddd})"
    puts $deck "Ren en_src EN 1k"
    puts $deck "Vinit init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)"
    puts $deck "Rinit init_src INIT 1k"
    foreach bit {0 1 2 3} {
        set points [list 0 0]
        set time $FIRST_STEP
        foreach code $codes {
            set level [expr {($code >> $bit) & 1 ? "{vddd}" : 0}]
            lappend points [format %.4e [expr {$time - $STEP + 1e-9}]] \
                [lindex $points end]
            lappend points [format %.4e [expr {$time - $STEP + 2e-9}]] $level
            set time [expr {$time + $STEP}]
        }
        puts $deck "Vtrim$bit trim_src$bit 0 PWL([join $points])"
        puts $deck "Rtrim$bit trim_src$bit TRIM$bit 1k"
    }
    puts $deck "Vcol col_src 0 {vdd-1.4}"
    puts $deck "Rcol col_src COL 1k"
    puts $deck "Xdut VDDA VDDO VDDD 0 COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1\n+ TRIM2 TRIM3 zap_core"
    puts $deck "Xadc_p OUTP 0 cparasitic C=1p"
    puts $deck "Xadc_n OUTN 0 cparasitic C=1p"
    puts $deck ".option method=gear reltol=1e-4"
    puts $deck ".save i(Vddo)"
    puts $deck ".control"
    puts $deck "tran 5n [format %.4e $stop]"
    set time $FIRST_STEP
    foreach code $codes {
        set from [format %.4e [expr {$time - 0.1e-6}]]
        set to   [format %.4e $time]
        puts $deck "meas tran iq avg i(Vddo) from=$from to=$to > /dev/null"
        puts $deck "echo \"trim_code $code \$&iq\""
        set time [expr {$time + $STEP}]
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

proc simulate {name codes vdd celsius} {
    global work
    set deck [file join $work $name.sp]
    write_deck $deck $codes $vdd $celsius
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        set out [open [file join $work $name.log] w]
        puts $out $log
        close $out
        error "ngspice failed on $name, see $name.log"
    }
    set out [open [file join $work $name.log] w]
    puts $out $log
    close $out
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
        error "ngspice reported: $line"
    }
    return $log
}

# output-stage share of the drawn current
proc output_currents {log codes} {
    set currents [dict create]
    dict for {code value} [trim_measure::read_currents $log $codes] {
        dict set currents $code [trim_procedure::output_share [expr {-$value}]]
    }
    return $currents
}

# pick at 3.3 V and 27 C through the tester file
cd $work
set tester_file [file join $work pick_ivddo.txt]
set heading "trim step deck at 3.3 V and 27 C, corner $env(SIGNOFF_CORNER)"
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    append heading ", seed $env(SIGNOFF_SEED)"
}
if {[catch {
    set log [simulate pick $CODES 3.3 27]
    trim_measure::write_tester_file $tester_file \
        [trim_measure::read_currents $log $CODES] $heading
    set code [trim_procedure::choose_file $tester_file]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

# judge at the corner
if {[catch {
    set judge_codes [lsort -unique -integer [list $RESET_CODE $code]]
    set judged [output_currents [simulate judge $judge_codes $env(SIGNOFF_VDD) \
        $env(SIGNOFF_TEMP)] $judge_codes]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

set trimmed [trim_procedure::percent_error [dict get $judged $code]]
set pretrim [trim_procedure::percent_error [dict get $judged $RESET_CODE]]
puts "chosen code $code, IQ at the corner [format %.2f [expr {[dict get $judged $code]*1e6}]] uA"
puts "err_pct = [format %.3f $trimmed]"
puts "pretrim_err_pct = [format %.3f $pretrim]"
