# ==============================================================================
# model.tcl: model bench, block fits and column agreement
# ==============================================================================

source [file join [file dirname [info script]] model_measure.tcl]

# design values
set GAIN      4.0
set BETA      0.185
set MIN_STEP  0.015
set RDRIVE    1k

# open-loop gain ceiling, 120 dB
# Parasitics hold Cs/Cf to about 1e-4, so a closed-loop gain that reaches 4
# shows only that A beta exceeds 1e4. A is then held at 1e6, which costs the
# model under 0.1 mV at full scale.
set CEILING   1e6

# block run schedule
# Floating-diffusion drops in volts and the time each one starts, with ROWCLK
# held high from 3.6 us. The 12 mV drop gives the loop's dynamics, the return
# from 0.50 V to 0 the slew rate and the offset, and the rising ladder the
# static transfer. At ss the output at a zero step drifts by up to 1 mV while
# PHA is held, so the offset is taken as the zero-step intercept of a line
# through the ladder, and both zero-step readings are printed.
set HOLD_START   3.6e-6
set SMALL_START  3.9e-6
set LARGE_START  4.7e-6
set BLOCK_LEVELS {
    3.6e-6  0.000
    3.9e-6  0.012
    4.2e-6  0.500
    4.7e-6  0.000
    5.0e-6  0.050
    5.3e-6  0.095
    5.6e-6  0.140
    5.9e-6  0.185
    6.2e-6  0.230
    6.5e-6  0.275
    6.8e-6  0.320
    7.1e-6  0.365
    7.4e-6  0.410
    7.7e-6  0.455
}
set BLOCK_STOP   8.0e-6

# wake-up
# VCM against its value just before INIT release, whose precharge load kicks
# it.
set EN_EDGE      1.0e-6
set WAKE_FINAL   2.99e-6
set WAKE_BAND    1e-3

# column run rows
# Floating-diffusion drops 20 ns into each PHA, rows ending at 4 to 8 us. The
# first row is the wake-up row after INIT release.
set COLUMN_DROPS {0.45 0.12 0.30 0.45 0.12}
set COLUMN_STOP  8.02e-6
set FIRST_VALID  3.6e-6

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set vddd $env(SIGNOFF_VDDD)

proc deck_top {deck title} {
    global env root
    puts $deck "* $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/zap_core.spice"
    puts $deck ".include $root/benches/pixel.spice"
    puts $deck ""
    puts $deck "* supplies, ramped from 0 V, EN at 1 us, INIT released at 3.0 us"
    puts $deck "Vdda VDDA 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddo VDDO 0 PWL(0 0 100n {vdd})"
    puts $deck "Vddd VDDD 0 PWL(0 0 100n {vddd})"
    puts $deck "Vss  VSS  0 0"
    puts $deck "Ven   en_src   0 PWL(0 0 1u 0 1.001u {vddd})"
    puts $deck "Vinit init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0)"
    puts $deck "Ren   en_src   EN   {rdrive}"
    puts $deck "Rinit init_src INIT {rdrive}"
    puts $deck ""
    puts $deck "* gain 4, trim code 8"
    puts $deck "Rgain  0    GAIN  {rdrive}"
    puts $deck "Rtrim0 0    TRIM0 {rdrive}"
    puts $deck "Rtrim1 0    TRIM1 {rdrive}"
    puts $deck "Rtrim2 0    TRIM2 {rdrive}"
    puts $deck "Rtrim3 VDDD TRIM3 {rdrive}"
    puts $deck ""
}

proc deck_bottom {deck step stop saves file} {
    puts $deck "Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2"
    puts $deck "+ TRIM3 zap_core"
    puts $deck "Xadc_p OUTP VSS cparasitic C=1p"
    puts $deck "Xadc_n OUTN VSS cparasitic C=1p"
    puts $deck ""
    puts $deck ".option method=gear reltol=1e-4"
    puts $deck ".save [join $saves]"
    puts $deck ""
    puts $deck ".control"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "tran $step [format %.4e $stop]"
    puts $deck "linearize"
    puts $deck "wrdata $file [join $saves]"
    puts $deck ".endc"
    puts $deck ".end"
}

# bench pixel
# The source follower, row select and 2 pF line of the column bench. FD falls
# from its reset level by the PWL points given, with 5 ns edges.
proc deck_pixel {deck points} {
    puts $deck "Vpix VPIX 0 PWL(0 0 100n {vpixel})"
    puts $deck "Vstep step 0 PWL([join $points])"
    puts $deck "Bfd fd_src 0 V = {vfdr} - v(step)"
    puts $deck "Rfd fd_src FD 10k"
    puts $deck "Xpixel VPIX FD COL VSS bench_pixel"
    puts $deck ""
}

# column deck
# Rows running from 0.6 us, the transfer 20 ns into each PHA.
proc write_column_deck {path} {
    global RDRIVE COLUMN_DROPS COLUMN_STOP
    set deck [open $path w]
    deck_top $deck "model column run, bench pixel and five rows"
    puts $deck ".param rdrive = $RDRIVE"
    puts $deck "Vrow row_src 0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)"
    puts $deck "Rrow row_src ROWCLK {rdrive}"
    puts $deck ""
    set points {0 0}
    set start 3.62e-6
    foreach drop $COLUMN_DROPS {
        lappend points [format %.4e $start] 0 [format %.4e [expr {$start + 5e-9}]] $drop \
            [format %.4e [expr {$start + 430e-9}]] $drop \
            [format %.4e [expr {$start + 435e-9}]] 0
        set start [expr {$start + 1e-6}]
    }
    deck_pixel $deck $points
    deck_bottom $deck 2n $COLUMN_STOP \
        {v(COL) v(ROWCLK) v(EN) v(INIT) v(OUTP) v(OUTN)} column.dat
    close $deck
}

# block deck
# Three full rows, then PHA held as the settle bench holds it, while the pixel
# walks through the schedule. The pixel and line are the column run's, so the
# gate's kick on the line at the sampling instant is the same in both runs.
proc write_block_deck {path} {
    global RDRIVE BLOCK_LEVELS BLOCK_STOP
    set deck [open $path w]
    deck_top $deck "model block run, offset, step, slew and static transfer"
    puts $deck ".param rdrive = $RDRIVE"
    puts $deck "Vrow row_src 0 PWL(0 0 0.6u 0 0.601u {vddd} 0.999u {vddd} 1u 0"
    puts $deck "+ 1.6u 0 1.601u {vddd} 1.999u {vddd} 2u 0 2.6u 0 2.601u {vddd} 2.999u {vddd}"
    puts $deck "+ 3u 0 3.6u 0 3.601u {vddd})"
    puts $deck "Rrow row_src ROWCLK {rdrive}"
    puts $deck ""
    set points {0 0}
    set previous 0.0
    foreach {start drop} $BLOCK_LEVELS {
        lappend points [format %.4e $start] $previous \
            [format %.4e [expr {$start + 5e-9}]] $drop
        set previous $drop
    }
    deck_pixel $deck $points
    deck_bottom $deck 1n $BLOCK_STOP \
        {v(COL) v(ROWCLK) v(EN) v(INIT) v(OUTP) v(OUTN) v(xdut.VCM)} block.dat
    close $deck
}

proc log_file {name text} {
    global work
    set out [open [file join $work $name] w]
    puts $out $text
    close $out
}

# The block and column runs share nothing, so they run at once, one thread
# each, which halves the bench's time where cores are free.
proc simulate {names} {
    global work
    foreach name $names {
        set pipe($name) [open "|ngspice -b [list [file join $work $name.sp]] 2>@1"]
    }
    set failures {}
    foreach name $names {
        set log [read $pipe($name)]
        set failed [catch {close $pipe($name)}]
        log_file $name.log $log
        if {$failed} {
            lappend failures "ngspice failed on $name, see $name.log"
        } elseif {[regexp -line {^.*(Error|error:|Fatal).*$} $log line]} {
            lappend failures "ngspice reported on $name: $line"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}

proc table_at {table name time} {
    set times [model_measure::column $table time]
    return [model_measure::value_at $times [model_measure::column $table $name] $time]
}

proc difference_at {table time} {
    return [expr {[table_at $table v(outp) $time] - [table_at $table v(outn) $time]}]
}

cd $work
if {[catch {
    write_column_deck column.sp
    write_block_deck block.sp
    simulate {block column}
    set block  [model_measure::read_table block.dat]
    set column [model_measure::read_table column.dat]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Fits from the block run
# ------------------------------------------------------------------------------

if {[catch {
    set times [model_measure::column $block time]
    set outp  [model_measure::column $block v(outp)]
    set outn  [model_measure::column $block v(outn)]
    set differential {}
    foreach p $outp n $outn {
        lappend differential [expr {$p - $n}]
    }

    # levels
    set reset [table_at $block v(col) [expr {$HOLD_START - 2e-9}]]
    set steps {}
    set outputs {}
    set ends {}
    foreach {start -} $BLOCK_LEVELS {
        lappend ends $start
    }
    lappend ends $BLOCK_STOP
    for {set i 0} {$i < [llength $ends] - 1} {incr i} {
        set read [expr {[lindex $ends [expr {$i + 1}]] - 10e-9}]
        lappend steps [expr {$reset - [table_at $block v(col) $read]}]
        lappend outputs [model_measure::value_at $times $differential $read]
    }
    set fitted_steps [concat [lindex $steps 2] [lrange $steps 4 end]]
    set fitted_outputs [concat [lindex $outputs 2] [lrange $outputs 4 end]]
    set voff [lindex [model_measure::fit_line $fitted_steps $fitted_outputs] 1]
    set transfer [model_measure::static_transfer $fitted_steps $fitted_outputs \
        $voff $GAIN $BETA $MIN_STEP $CEILING]
    set a0_db [model_measure::open_loop_db $fitted_steps $fitted_outputs $GAIN $BETA $CEILING]

    # output common mode
    set vcm [expr {([table_at $block v(outp) [expr {$SMALL_START - 10e-9}]]
        + [table_at $block v(outn) [expr {$SMALL_START - 10e-9}]]) / 2.0}]

    # slew rate of the large step
    set slew [model_measure::slew_rate $times $differential $LARGE_START \
        [expr {$LARGE_START + 300e-9}] 4e-9]

    # loop dynamics from the small step
    # The target follows the column through the small step's own closed-loop
    # gain, so the fit sees the line's edge and not a jump.
    set window_times {}
    set window_targets {}
    set window_outputs {}
    set start_output [lindex $outputs 0]
    set gain_small [expr {([lindex $outputs 1] - $start_output) / [lindex $steps 1]}]
    foreach t $times c [model_measure::column $block v(col)] y $differential {
        if {$t < $SMALL_START - 5e-9 || $t > $SMALL_START + 290e-9} {
            continue
        }
        lappend window_times $t
        lappend window_targets [expr {$start_output + $gain_small * ($reset - $c)}]
        lappend window_outputs $y
    }
    set dynamics [model_measure::fit_second_order $window_times $window_targets \
        $window_outputs $slew 0.1e-9]

    # wake-up time
    set wake [model_measure::wake_time $times [model_measure::column $block v(xdut.vcm)] \
        $EN_EDGE $WAKE_FINAL $WAKE_BAND 200e-9]
} message]} {
    puts stderr "model: block fit failed: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Model in Icarus on the column run's own waveforms
# ------------------------------------------------------------------------------

set plusargs [list +gain=$GAIN +beta=$BETA +vcm=$vcm +voff=$voff \
    +slew=[expr {$slew * 1e-6}] \
    +crossover=[expr {[dict get $dynamics crossover] * 1e-6}] \
    +damping=[dict get $dynamics damping] +wake=[expr {$wake * 1e9}] \
    +transfer_points=[llength $transfer]]
set i 0
foreach point $transfer {
    lappend plusargs +transfer_level$i=[lindex $point 0] +transfer_gain$i=[lindex $point 1]
    incr i
}
if {[catch {
    exec iverilog -g2012 -o replay.vvp $root/model/zap_model.sv $root/model/zap_replay.sv 2>@1
    set replay [exec vvp -n replay.vvp +stimulus=column.dat \
        +threshold=[expr {$vddd / 2.0}] {*}$plusargs 2>@1]
    log_file replay.log $replay
    set pha_ends [model_measure::read_pha_ends $replay]
} message]} {
    puts stderr "model: Icarus run failed: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "block run and column run on transistors: schematic cells, extracted ota and cmfb"
puts [format "model parameter voff %.3f mV from block run, zero-step intercept of the ladder" \
    [expr {$voff * 1e3}]]
puts [format "model parameter vcm %.4f V from block run, output common mode" $vcm]
puts [format "model parameter slew %.2f V/us from block run, column rising 0.42 V" \
    [expr {$slew * 1e-6}]]
puts [format "model parameter crossover %.3f MHz from block run, 12 mV drop on FD, closed loop" \
    [expr {[dict get $dynamics crossover] * 1e-6}]]
puts [format "model parameter damping %.3f from block run, 12 mV drop on FD, closed loop, rms misfit %.3f mV" \
    [dict get $dynamics damping] [expr {[dict get $dynamics residual] * 1e3}]]
puts [format "model parameter wake %.1f ns from block run, EN to VCM within 1 mV" \
    [expr {$wake * 1e9}]]
set i 0
foreach point $transfer {
    puts [format "model parameter transfer point %d: output %.4f V, A %.1f, from block run" \
        $i [lindex $point 0] [lindex $point 1]]
    incr i
}
puts [format "block run: output at a zero step %.3f mV before the large step, %.3f mV after it" \
    [expr {[lindex $outputs 0] * 1e3}] [expr {[lindex $outputs 3] * 1e3}]]
puts [format "a0_db = %.2f" $a0_db]
puts "open-loop gain above from the block run's closed-loop gain on transistors, Cs/Cf $GAIN, beta $BETA"
if {$a0_db >= 20.0 * log10($CEILING) - 1e-9} {
    puts "the closed-loop gain reaches Cs/Cf, so a0_db is the ceiling: a bound set by the capacitor ratio's accuracy, not a measured gain"
}

# static transfer at the column run's levels
set rows 0
foreach end $pha_ends {
    lassign $end time_ns model_output
    set time [expr {$time_ns * 1e-9}]
    if {$time < $FIRST_VALID} {
        continue
    }
    incr rows
    set transistors [difference_at $column $time]
    set held [table_at $column v(col) [expr {$time - 402e-9}]]
    set step [expr {$held - [table_at $column v(col) $time]}]
    set static [model_measure::settled_output $transfer $step $voff $GAIN $BETA]
    set error_mv [expr {($model_output - $transistors) * 1e3}]
    puts [format "row %d ending %.4f us, column step %.4f V: model %.5f V, static transfer %.5f V, transistors %.5f V" \
        $rows [expr {$time * 1e6}] $step $model_output $static $transistors]
    puts [format "err_mv = %.4f" $error_mv]
}
if {$rows == 0} {
    puts stderr "model: no valid row in the model output"
    exit 1
}
puts "err_mv above: zap_model in Icarus minus the column on transistors at each PHA end"

# parameters for the linearity sweep, kept only from a complete run
log_file model.plusargs [join $plusargs "\n"]
