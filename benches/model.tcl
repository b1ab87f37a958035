# ==============================================================================
# model.tcl: model bench, block fits and column agreement
# ==============================================================================

source [file join [file dirname [info script]] model_measure.tcl]

# design values
# Each gain setting is named by its Cs/Cf in 0.25 pF units, gain 4 with GAIN
# low and gain 1 with GAIN high.
set GAINS     {4 1}
set MIN_STEP  0.015
set RDRIVE    1k

# transient step, a fixed maximum at every corner
# The waveforms are written at the simulator's own time points, not on a
# uniform grid, which would miss the narrow kick on VCM at a ROWCLK edge that
# can set the wake-up time.
set MAX_STEP  2.5n

# block run schedule
# Floating-diffusion drops in volts for gain 4 and gain 1 and the time each
# one starts, with ROWCLK held high from 3.6 us. The small drop gives the
# loop's dynamics, the return from the large drop to 0 the slew rate, and the
# large drop with the rising ladder the static transfer. At ss the output at
# a zero step drifts by up to 1 mV while PHA is held, so the offset is taken
# as the zero-step intercept of a line through the ladder, and both zero-step
# readings are printed. The gain-1 drop of 1.09 V takes the column to about
# 1.40 V at ss_hot, the bottom of its range.
set HOLD_START   3.6e-6
set SMALL_START  3.9e-6
set LARGE_START  4.7e-6
set BLOCK_LEVELS {
    3.6e-6  0.000  0.000
    3.9e-6  0.012  0.040
    4.2e-6  0.500  1.090
    4.7e-6  0.000  0.000
    5.0e-6  0.050  0.100
    5.3e-6  0.095  0.200
    5.6e-6  0.140  0.300
    5.9e-6  0.185  0.400
    6.2e-6  0.230  0.500
    6.5e-6  0.275  0.600
    6.8e-6  0.320  0.700
    7.1e-6  0.365  0.800
    7.4e-6  0.410  0.900
    7.7e-6  0.455  1.000
}
set BLOCK_STOP   8.0e-6

# wake-up
# VCM against its value just before INIT release, whose precharge load kicks
# it.
set EN_EDGE      1.0e-6
set WAKE_FINAL   2.99e-6
set WAKE_BAND    1e-3

# column run rows
# Gain and floating-diffusion drop of each row, the drop 20 ns into each PHA,
# rows ending at 4 to 8 us. The first row is the wake-up row after INIT
# release. GAIN changes 300 ns into the PHR before the first gain-1 row,
# while the autozero gates short Cf.
set COLUMN_ROWS {
    4 0.45
    4 0.12
    4 0.30
    1 1.09
    1 0.50
}
set COLUMN_STOP  8.02e-6
set FIRST_VALID  3.6e-6
set GAIN_DELAY   300e-9

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set vddd $env(SIGNOFF_VDDD)

proc deck_top {deck title gain_lines} {
    global env root RDRIVE
    puts $deck "* $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/zap_core.spice"
    puts $deck ".include $root/benches/pixel.spice"
    puts $deck ".param rdrive = $RDRIVE"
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
    puts $deck "* gain setting, trim code 8"
    puts $deck [join $gain_lines "\n"]
    puts $deck "Rtrim0 0    TRIM0 {rdrive}"
    puts $deck "Rtrim1 0    TRIM1 {rdrive}"
    puts $deck "Rtrim2 0    TRIM2 {rdrive}"
    puts $deck "Rtrim3 VDDD TRIM3 {rdrive}"
    puts $deck ""
}

proc deck_bottom {deck stop saves file} {
    global MAX_STEP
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
    puts $deck "tran $MAX_STEP [format %.4e $stop] 0 $MAX_STEP"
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

proc time_point {time} {
    return [format %.4e $time]
}

# column deck
# Rows running from 0.6 us, the transfer 20 ns into each PHA.
proc write_column_deck {path} {
    global COLUMN_ROWS COLUMN_STOP GAIN_DELAY
    set points {0 0}
    set gain_points {0 0}
    set previous 4
    set start 3.62e-6
    foreach {gain drop} $COLUMN_ROWS {
        lappend points [time_point $start] 0 [time_point [expr {$start + 5e-9}]] $drop \
            [time_point [expr {$start + 430e-9}]] $drop \
            [time_point [expr {$start + 435e-9}]] 0
        if {$gain != $previous} {
            set edge [expr {$start - 620e-9 + $GAIN_DELAY}]
            set level [expr {$gain == 1 ? "{vddd}" : 0}]
            lappend gain_points [time_point $edge] [lindex $gain_points end] \
                [time_point [expr {$edge + 1e-9}]] $level
            set previous $gain
        }
        set start [expr {$start + 1e-6}]
    }

    set deck [open $path w]
    deck_top $deck "model column run, bench pixel and both gains" [list \
        "Vgain gain_src 0 PWL([join $gain_points])" \
        "Rgain gain_src GAIN {rdrive}"]
    puts $deck "Vrow row_src 0 PULSE(0 {vddd} 0.6u 1n 1n 398n 1u)"
    puts $deck "Rrow row_src ROWCLK {rdrive}"
    puts $deck ""
    deck_pixel $deck $points
    deck_bottom $deck $COLUMN_STOP \
        {v(COL) v(ROWCLK) v(EN) v(INIT) v(GAIN) v(OUTP) v(OUTN)} column.dat
    close $deck
}

# block deck
# Three full rows, then PHA held as the settle bench holds it, while the pixel
# walks through the schedule. The pixel and line are the column run's, so the
# gate's kick on the line at the sampling instant is the same in both runs.
proc write_block_deck {path gain} {
    global BLOCK_LEVELS BLOCK_STOP
    set points {0 0}
    set previous 0.0
    foreach {start drop_4 drop_1} $BLOCK_LEVELS {
        set drop [expr {$gain == 4 ? $drop_4 : $drop_1}]
        lappend points [time_point $start] $previous [time_point [expr {$start + 5e-9}]] $drop
        set previous $drop
    }

    set deck [open $path w]
    deck_top $deck "model block run at gain $gain, offset, step, slew and static transfer" \
        [list "Rgain [expr {$gain == 1 ? {VDDD} : 0}] GAIN {rdrive}"]
    puts $deck "Vrow row_src 0 PWL(0 0 0.6u 0 0.601u {vddd} 0.999u {vddd} 1u 0"
    puts $deck "+ 1.6u 0 1.601u {vddd} 1.999u {vddd} 2u 0 2.6u 0 2.601u {vddd} 2.999u {vddd}"
    puts $deck "+ 3u 0 3.6u 0 3.601u {vddd})"
    puts $deck "Rrow row_src ROWCLK {rdrive}"
    puts $deck ""
    deck_pixel $deck $points
    deck_bottom $deck $BLOCK_STOP \
        {v(COL) v(ROWCLK) v(EN) v(INIT) v(OUTP) v(OUTN) v(xdut.VCM)} block_$gain.dat
    close $deck
}

proc log_file {name text} {
    global work
    set out [open [file join $work $name] w]
    puts $out $text
    close $out
}

# The block and column runs share nothing, so they run at once, one thread
# each, which cuts the bench's time where cores are free.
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
    set runs {column}
    foreach gain $GAINS {
        write_block_deck block_$gain.sp $gain
        lappend runs block_$gain
    }
    simulate $runs
    set column [model_measure::read_table column.dat]
    foreach gain $GAINS {
        set block($gain) [model_measure::read_table block_$gain.dat]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Fits from the block runs
# ------------------------------------------------------------------------------

# Fits of one gain's block run. Levels are read 10 ns before the next one
# starts.
proc block_fit {table} {
    global HOLD_START SMALL_START LARGE_START BLOCK_LEVELS BLOCK_STOP MIN_STEP
    set times [model_measure::column $table time]
    set outp  [model_measure::column $table v(outp)]
    set outn  [model_measure::column $table v(outn)]
    set differential {}
    foreach p $outp n $outn {
        lappend differential [expr {$p - $n}]
    }

    # levels
    set reset [table_at $table v(col) [expr {$HOLD_START - 2e-9}]]
    set ends {}
    foreach {start - -} $BLOCK_LEVELS {
        lappend ends $start
    }
    lappend ends $BLOCK_STOP
    set steps {}
    set outputs {}
    for {set i 0} {$i < [llength $ends] - 1} {incr i} {
        set read [expr {[lindex $ends [expr {$i + 1}]] - 10e-9}]
        lappend steps [expr {$reset - [table_at $table v(col) $read]}]
        lappend outputs [model_measure::value_at $times $differential $read]
    }
    set fitted_steps [concat [lindex $steps 2] [lrange $steps 4 end]]
    set fitted_outputs [concat [lindex $outputs 2] [lrange $outputs 4 end]]
    lassign [model_measure::fit_line $fitted_steps $fitted_outputs] slope voff
    set transfer [model_measure::static_transfer $fitted_steps $fitted_outputs \
        $voff $MIN_STEP]

    # slew rate of the large step's return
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
    foreach t $times c [model_measure::column $table v(col)] y $differential {
        if {$t < $SMALL_START - 5e-9 || $t > $SMALL_START + 290e-9} {
            continue
        }
        lappend window_times $t
        lappend window_targets [expr {$start_output + $gain_small * ($reset - $c)}]
        lappend window_outputs $y
    }
    set dynamics [model_measure::fit_second_order $window_times $window_targets \
        $window_outputs $slew 0.1e-9]

    return [dict create steps $steps outputs $outputs slope $slope voff $voff \
        transfer $transfer slew $slew dynamics $dynamics]
}

if {[catch {
    foreach gain $GAINS {
        set fit($gain) [block_fit $block($gain)]
    }

    # output common mode and wake-up time, shared by both gains
    set vcm [expr {([table_at $block(4) v(outp) [expr {$SMALL_START - 10e-9}]]
        + [table_at $block(4) v(outn) [expr {$SMALL_START - 10e-9}]]) / 2.0}]
    set wake [model_measure::wake_time [model_measure::column $block(4) time] \
        [model_measure::column $block(4) v(xdut.vcm)] $EN_EDGE $WAKE_FINAL $WAKE_BAND 200e-9]
} message]} {
    puts stderr "model: block fit failed: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Model in Icarus on the column run's own waveforms
# ------------------------------------------------------------------------------

set plusargs [list +vcm=$vcm +wake=[expr {$wake * 1e9}]]
foreach gain $GAINS {
    set dynamics [dict get $fit($gain) dynamics]
    set transfer [dict get $fit($gain) transfer]
    lappend plusargs +gain_$gain=[dict get $fit($gain) slope] \
        +voff_$gain=[dict get $fit($gain) voff] \
        +slew_$gain=[expr {[dict get $fit($gain) slew] * 1e-6}] \
        +crossover_$gain=[expr {[dict get $dynamics crossover] * 1e-6}] \
        +damping_$gain=[dict get $dynamics damping] \
        +transfer_points_$gain=[llength $transfer]
    set i 0
    foreach point $transfer {
        lappend plusargs +transfer_level_${gain}_$i=[lindex $point 0] \
            +transfer_gain_${gain}_$i=[lindex $point 1]
        incr i
    }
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

puts "block runs and column run on transistors: schematic cells, extracted ota and cmfb"
puts [format "model parameter vcm %.4f V from the gain-4 block run, output common mode" $vcm]
puts [format "model parameter wake %.1f ns from the gain-4 block run, EN to VCM within 1 mV" \
    [expr {$wake * 1e9}]]
foreach gain $GAINS {
    set run "gain-$gain block run"
    set steps [dict get $fit($gain) steps]
    set outputs [dict get $fit($gain) outputs]
    set dynamics [dict get $fit($gain) dynamics]
    puts [format "model parameter voff %.3f mV from the %s, zero-step intercept of the ladder" \
        [expr {[dict get $fit($gain) voff] * 1e3}] $run]
    puts [format "model parameter slew %.2f V/us from the %s, column rising %.3f V" \
        [expr {[dict get $fit($gain) slew] * 1e-6}] $run [lindex $steps 2]]
    puts [format "model parameter crossover %.3f MHz from the %s, %.1f mV column step, closed loop" \
        [expr {[dict get $dynamics crossover] * 1e-6}] $run [expr {[lindex $steps 1] * 1e3}]]
    puts [format "model parameter damping %.3f from the %s, closed loop, rms misfit %.3f mV" \
        [dict get $dynamics damping] $run [expr {[dict get $dynamics residual] * 1e3}]]
    puts [format "%s: output at a zero step %.3f mV before the large step, %.3f mV after it" \
        $run [expr {[lindex $outputs 0] * 1e3}] [expr {[lindex $outputs 3] * 1e3}]]
    puts [format "%s: slope of the ladder line %.6f" $run [dict get $fit($gain) slope]]

    # closed-loop gain of each level against Cs/Cf
    set i 0
    foreach point [dict get $fit($gain) transfer] \
        error [model_measure::gain_errors [dict get $fit($gain) transfer] $gain] {
        puts [format "model parameter gain %s point %d: output %.4f V, closed-loop gain %.6f, from the %s" \
            $gain $i [lindex $point 0] [lindex $point 1] $run]
        puts [format "gain_err_pct = %.4f" $error]
        incr i
    }
}
puts "gain_err_pct above: each level's closed-loop gain against Cs/Cf of 4 and 1, taken from the zero-step intercept"

# model against transistors at each PHA end
set rows 0
foreach gain $GAINS {
    set errors($gain) {}
}
foreach end $pha_ends {
    lassign $end time_ns model_output
    set time [expr {$time_ns * 1e-9}]
    if {$time < $FIRST_VALID} {
        continue
    }
    incr rows
    set gain [expr {[table_at $column v(gain) $time] > $vddd / 2.0 ? 1 : 4}]
    set transistors [difference_at $column $time]
    set held [table_at $column v(col) [expr {$time - 402e-9}]]
    set step [expr {$held - [table_at $column v(col) $time]}]
    set static [model_measure::settled_output [dict get $fit($gain) transfer] $step \
        [dict get $fit($gain) voff]]
    set error_mv [expr {($model_output - $transistors) * 1e3}]
    lappend errors($gain) $error_mv
    puts [format "row %d at gain %s ending %.4f us, column step %.4f V: model %.5f V, static transfer %.5f V, transistors %.5f V" \
        $rows $gain [expr {$time * 1e6}] $step $model_output $static $transistors]
    puts [format "err_mv = %.4f" $error_mv]
}
if {$rows != [llength $COLUMN_ROWS] / 2} {
    puts stderr "model: $rows valid rows in the model output, not [expr {[llength $COLUMN_ROWS] / 2}]"
    exit 1
}
foreach gain $GAINS {
    if {[llength $errors($gain)] == 0} {
        puts stderr "model: no row at gain $gain in the column run"
        exit 1
    }
    set sorted [lsort -real $errors($gain)]
    puts [format "err_mv at gain %s from %.4f to %.4f mV over %d rows" $gain \
        [lindex $sorted 0] [lindex $sorted end] [llength $sorted]]
}
puts "err_mv above: zap_model in Icarus minus the column on transistors at each PHA end"

# parameters for the linearity sweep, kept only from a complete run
log_file model.plusargs [join $plusargs "\n"]
