# ==============================================================================
# trim.tcl: trim bench, code picked at 3.3 V and 27 C
# ==============================================================================

set here [file dirname [info script]]
source [file join $here trim_measure.tcl]
source [file join $here .. trim trim_procedure.tcl]

# codes, and MIBx units over MSTB units for the boost bias line
set CODES        {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set RESET_CODE   8
set RATIO_CODES  {0 15}
set BOOST_MIRROR 1.0

# deck timing
set EN_TIME      0.3e-6
set INIT_RELEASE 1.5e-6
set FIRST_READ   1.9e-6
set STEP         0.2e-6
set WINDOW       0.05e-6
set MAX_STEP     20e-9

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
# The column is woken under INIT and held in PHR with the clock stopped. The
# first code stands from the start, each later one for one step, and each
# step reads the mean I(VDDO) and boost bias line current over its last
# window.
proc write_deck {path codes vdd celsius} {
    global env root EN_TIME INIT_RELEASE FIRST_READ STEP WINDOW MAX_STEP
    set stop [expr {$FIRST_READ + $STEP * ([llength $codes] - 1)}]
    set deck [open $path w]
    puts $deck "* trim step deck"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/zap_core.spice"
    puts $deck ".include $root/benches/trim_core.spice"
    puts $deck ".temp $celsius"
    puts $deck ".param vdd=$vdd"
    puts $deck "Vdda VDDA 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddo VDDO 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddd VDDD 0 PWL(0 0 100n {vddd})"
    puts $deck "Rrow 0 ROWCLK 1k"
    puts $deck [format "Ven en_src 0 PWL(0 0 %.4e 0 %.4e {vddd})" \
        $EN_TIME [expr {$EN_TIME + 1e-9}]]
    puts $deck "Ren en_src EN 1k"
    puts $deck [format "Vinit init_src 0 PWL(0 0 100n {vddd} %.4e {vddd} %.4e 0)" \
        [expr {$INIT_RELEASE + 1e-9}] [expr {$INIT_RELEASE + 2e-9}]]
    puts $deck "Rinit init_src INIT 1k"
    foreach bit {0 1 2 3} {
        set first [expr {([lindex $codes 0] >> $bit) & 1 ? "{vddd}" : 0}]
        set points [list 0 $first]
        set time $FIRST_READ
        foreach code [lrange $codes 1 end] {
            set level [expr {($code >> $bit) & 1 ? "{vddd}" : 0}]
            lappend points [format %.4e [expr {$time + 1e-9}]] [lindex $points end]
            lappend points [format %.4e [expr {$time + 2e-9}]] $level
            set time [expr {$time + $STEP}]
        }
        puts $deck "Vtrim$bit trim_src$bit 0 PWL([join $points])"
        puts $deck "Rtrim$bit trim_src$bit TRIM$bit 1k"
    }
    puts $deck "Vcol col_src 0 {vdd-1.4}"
    puts $deck "Rcol col_src COL 1k"
    puts $deck "Xdut VDDA VDDO VDDD 0 COL OUTP OUTN ROWCLK EN INIT TRIM0 TRIM1\n+ TRIM2 TRIM3 trim_core"
    puts $deck "Xadc_p OUTP 0 cparasitic C=1p"
    puts $deck "Xadc_n OUTN 0 cparasitic C=1p"
    puts $deck ".option method=gear reltol=1e-4"
    puts $deck ".save i(Vddo) i(v.xdut.vprobe_ibst)"
    puts $deck ".control"
    puts $deck [format "tran %.4e %.4e 0 %.4e" $MAX_STEP $stop $MAX_STEP]
    set time $FIRST_READ
    foreach code $codes {
        set from [format %.4e [expr {$time - $WINDOW}]]
        set to   [format %.4e $time]
        foreach {name vector tag} {iq i(Vddo) trim_code ib i(v.xdut.vprobe_ibst) trim_boost} {
            puts $deck "let $name = 0"
            puts $deck "meas tran $name avg $vector from=$from to=$to > /dev/null"
            puts $deck "echo \"$tag $code \$&$name\""
        }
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
    set failed [catch {exec ngspice -b $deck 2>@1} log]
    set out [open [file join $work $name.log] w]
    puts $out $log
    close $out
    if {$failed} {
        error "ngspice failed on $name, see $name.log"
    }
    if {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
        error "ngspice reported: $line"
    }
    return $log
}

# output-stage share of the drawn current
proc output_currents {currents} {
    set shares [dict create]
    dict for {code value} $currents {
        dict set shares $code [trim_procedure::output_share [expr {-$value}]]
    }
    return $shares
}

# effective FVF ratio m / n from IQ = m n IB / (n - m)
# IQ is one side's output current and IB one side's boost bias, the line
# current through the MIBx to MSTB mirror.
proc fvf_ratio {iq_both line} {
    global BOOST_MIRROR
    set ratio $trim_procedure::COPY_RATIO
    set iq [expr {$iq_both / 2.0}]
    set ib [expr {$line * $BOOST_MIRROR}]
    if {$ib <= 0 || $iq <= 0} {
        error "no boost bias or output current read"
    }
    return [list [expr {$iq / ($ratio * $ib + $iq)}] $iq $ib]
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
# Where the corner's supply and temperature are those of the pick, the pick
# run is the judge run and is read again.
if {[catch {
    if {$env(SIGNOFF_VDD) == 3.3 && $env(SIGNOFF_TEMP) == 27} {
        set judge_codes $CODES
    } else {
        set judge_codes [lsort -unique -integer [concat $RESET_CODE $code $RATIO_CODES]]
        set log [simulate judge $judge_codes $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
    }
    set judged [output_currents [trim_measure::read_currents $log $judge_codes]]
    set boost [trim_measure::read_currents $log $judge_codes trim_boost]
    set ratios {}
    foreach ratio_code $RATIO_CODES {
        lappend ratios $ratio_code {*}[fvf_ratio [dict get $judged $ratio_code] \
            [dict get $boost $ratio_code]]
    }
} message]} {
    puts stderr "trim: $message"
    exit 1
}

set trimmed [trim_procedure::percent_error [dict get $judged $code]]
set pretrim [trim_procedure::percent_error [dict get $judged $RESET_CODE]]
puts "chosen code $code, IQ at the corner [format %.2f [expr {[dict get $judged $code]*1e6}]] uA"
puts "err_pct = [format %.3f $trimmed]"
puts "pretrim_err_pct = [format %.3f $pretrim]"
foreach {ratio_code ratio iq ib} $ratios {
    puts [format "code %d, IQ %.2f uA and IB %.3f uA a side" $ratio_code \
        [expr {$iq * 1e6}] [expr {$ib * 1e6}]]
    puts "fvf_ratio = [format %.4f $ratio]"
}
