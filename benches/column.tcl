# ==============================================================================
# column.tcl: column bench, corners on zap_column, samples on zap_core
# ==============================================================================

# A corner run simulates its rows on zap_column with ctrl at transistor level,
# after a held run on zap_core that gives the settled column levels. A mismatch
# sample simulates zap_core with INIT and TRIM[3:0] driven from the bench,
# since the controller's standard cells carry no matched device. INIT falls
# where ctrl releases it, at the second falling ROWCLK edge after EN. The trim
# chain readback, the controller sequence and the one-hot trim codes are
# zap_column only, and a sample ends with the EN-low pulse's wake row.

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "column: $name is not set"
        exit 2
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

# maximum time step of both transients
# ngspice would hold the step to the 2 ns print step. At 5 ns no CDS error or
# wake row moved by more than 7 uV, and a run takes three quarters of the time.
set MAX_STEP 5n

# ------------------------------------------------------------------------------
# Deck sections
# ------------------------------------------------------------------------------

set supplies {
.param held   = 0
.param tedge  = 1n
.param rdrive = 1k

* supplies
* Every bench starts from 0 V on all supplies, ramped in 100 ns, and rests
* in power-down until EN rises at 1 us. The operating point of the enabled
* column in unity feedback is not unique, so no bench starts from one.
Vdda  VDDA 0 PWL(0 0 100n {vdd})
Vddo  VDDO 0 PWL(0 0 100n {vdd})
Vddd  VDDD 0 PWL(0 0 100n {vddd})
Vpix  VPIX 0 PWL(0 0 100n {vpixel})

* row clock, running from the start; in the held run it stays high from 3.6 us
Vrow_run  row_run  0 PULSE(0 {vddd} 0.6u {tedge} {tedge} 398n 1u)
Vrow_held row_held 0 PWL(0 0 0.6u 0 0.601u {vddd} 0.999u {vddd} 1u 0
+ 1.6u 0 1.601u {vddd} 1.999u {vddd} 2u 0 2.6u 0 2.601u {vddd} 2.999u {vddd}
+ 3u 0 3.6u 0 3.601u {vddd})
Brow row_src 0 V = {held}*v(row_held) + (1-{held})*v(row_run)
Rrow row_src ROWCLK {rdrive}

* enable at 1 us with a 100 ns low pulse at 11.05 us
Ven   en_src   0 PWL(0 0 1u 0 1.001u {vddd} 11.05u {vddd} 11.051u 0 11.15u 0
+ 11.151u {vddd})
Ren   en_src   EN {rdrive}

* gain 4, then gain 1 from 200 ns into the PHR before row 12
Vgain gain_src 0 PWL(0 0 14.2u 0 14.201u {vddd})
Rgain gain_src GAIN {rdrive}
}

# trim chain bursts, times in ns
# A burst shifts its bits MSB first on TSCK edges 50 ns apart, with TSI
# changing 25 ns before each rising edge, and TLD rises at its load time.
# The first burst shifts the readback pattern 1011 0010 and then code 8
# before EN. After the gain-1 rows, codes 0000, 0001, 0010, 0100 and 1000 each
# stand for 1.25 us, and each next code is shifted while the one before is
# read, since only TLD reaches the trim lines.
set BURSTS {
    {200   {1 0 1 1 0 0 1 0 1 0 0 0}  800}
    {17050 {0 0 0 0}                17250}
    {17600 {0 0 0 1}                18500}
    {18850 {0 0 1 0}                19750}
    {20100 {0 1 0 0}                21000}
    {21350 {1 0 0 0}                22250}
}
set CODE_SETTLE 250
set CODE_WINDOW 1000

proc level {bit} {
    return [expr {$bit ? "{vddd}" : "0"}]
}

# PWL source over a list of time and level pairs, wrapped as a deck line
proc pwl_source {name nodes points} {
    set line "$name $nodes PWL(0 0"
    set text ""
    foreach {time value} $points {
        set item " ${time}n $value"
        if {[string length $line] + [string length $item] > 78} {
            append text $line "\n"
            set line "+"
        }
        append line $item
    }
    return "$text$line)\n"
}

proc chain_sources {bursts} {
    set sck {}
    set si {}
    set ld {}
    set data 0
    foreach burst $bursts {
        lassign $burst start bits load
        set edge $start
        foreach bit $bits {
            if {$bit != $data} {
                lappend si [expr {$edge - 25}] [level $data] [expr {$edge - 24}] [level $bit]
                set data $bit
            }
            lappend sck $edge 0 [expr {$edge + 1}] [level 1] [expr {$edge + 25}] [level 1] \
                [expr {$edge + 26}] 0
            incr edge 50
        }
        if {$data} {
            lappend si [expr {$edge - 25}] [level 1] [expr {$edge - 24}] 0
            set data 0
        }
        lappend ld $load 0 [expr {$load + 1}] [level 1] [expr {$load + 25}] [level 1] \
            [expr {$load + 26}] 0
    }
    append text [pwl_source Vsck "sck_src 0" $sck] "Rsck   sck_src  TSCK {rdrive}\n"
    append text [pwl_source Vsi "si_src  0" $si] "Rsi    si_src   TSI {rdrive}\n"
    append text [pwl_source Vld "ld_src  0" $ld] "Rld    ld_src   TLD {rdrive}\n"
    return $text
}

set controller "
* controller reset and trim chain
Vrst   rst_src  0 PWL(0 0 150n 0 151n {vddd})
Rrst   rst_src  RST_N {rdrive}
[chain_sources $BURSTS]
* trim chain lines
* TSCK and TLD run along the whole row of columns, so each carries 0.5 pF of
* line. With bare gate loads a mismatch sample stopped with \"timestep too
* small\" at a TSCK edge.
Xsck_line TSCK VSS cparasitic C=0.5p
Xld_line  TLD  VSS cparasitic C=0.5p
"

set bench_init {
* INIT and trim code 8 from the bench
* INIT is high from the start and falls at 3.0 us and again at 13.0 us, the
* second falling ROWCLK edges after EN rises at 1 us and after the EN-low
* pulse, as ctrl releases it.
Vinit  init_src 0 PWL(0 0 100n {vddd} 3.001u {vddd} 3.002u 0 11.05u 0
+ 11.051u {vddd} 13.001u {vddd} 13.002u 0)
Rinit  init_src INIT {rdrive}
Rtrim0 VSS  TRIM0 {rdrive}
Rtrim1 VSS  TRIM1 {rdrive}
Rtrim2 VSS  TRIM2 {rdrive}
Rtrim3 VDDD TRIM3 {rdrive}
}

set pixel {
* pixel transfer steps
* Floating-diffusion drops per row, 20 ns into each PHA. Rows 1 and 8 carry the
* same full-scale level, so the wake-up row has a steady-state twin, and so
* does the wake row after the EN-low pulse. Rows 12 to 14 are read in gain 1,
* at drops that keep the column at 1.4 V or above at every corner.
Vstep_run step_run 0 PWL(0 0
+ 3.62u 0 3.625u 0.45 4.05u 0.45 4.055u 0
+ 4.62u 0 4.625u 0.12 5.05u 0.12 5.055u 0
+ 5.62u 0 5.625u 0.30 6.05u 0.30 6.055u 0
+ 6.62u 0 6.625u 0.45 7.05u 0.45 7.055u 0
+ 7.62u 0 7.625u 0.12 8.05u 0.12 8.055u 0
+ 8.62u 0 8.625u 0.30 9.05u 0.30 9.055u 0
+ 9.62u 0 9.625u 0.12 10.05u 0.12 10.055u 0
+ 10.62u 0 10.625u 0.45 11.05u 0.45 11.055u 0
+ 11.62u 0 11.625u 0.30 12.05u 0.30 12.055u 0
+ 12.62u 0 12.625u 0.30 13.05u 0.30 13.055u 0
+ 13.62u 0 13.625u 0.45 14.05u 0.45 14.055u 0
+ 14.62u 0 14.625u 1.09 15.05u 1.09 15.055u 0
+ 15.62u 0 15.625u 0.35 16.05u 0.35 16.055u 0
+ 16.62u 0 16.625u 0.75 17.05u 0.75 17.055u 0)
Vstep_held step_held 0 PWL(0 0 3.62u 0 3.625u 0.12 6u 0.12 6.005u 0.30
+ 8.5u 0.30 8.505u 0.45 11u 0.45 11.005u 0.35 13.5u 0.35 13.505u 0.75
+ 16u 0.75 16.005u 1.09)
Bfd fd_src 0 V = {vfdr} - {held}*v(step_held) - (1-{held})*v(step_run)
Rfd fd_src FD 10k

Xpixel VPIX FD COL VSS bench_pixel
}

set column_dut {
* column, ADC load and the next column's chain input
Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN RST_N TSCK TSI TLD TSO
+ RDY zap_column
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Xtso   TSO  VSS cparasitic C=10f
Xrdy   RDY  VSS cparasitic C=10f
Vss VSS 0 0

.option method=gear reltol=1e-4
.save v(OUTP) v(OUTN) v(COL) v(xdut.xcore.VCM) v(TSO) v(RDY) v(xdut.INIT) v(VDDD)
+ i(Vdda) i(Vddo) i(Vddd) i(Vpix)
}

set core_dut {
* analog core and ADC load
Xdut VDDA VDDO VDDD VSS COL OUTP OUTN ROWCLK EN GAIN INIT TRIM0 TRIM1 TRIM2
+ TRIM3 zap_core
Xadc_p OUTP VSS cparasitic C=1p
Xadc_n OUTN VSS cparasitic C=1p
Vss VSS 0 0

.option method=gear reltol=1e-4
.save v(OUTP) v(OUTN) v(COL) v(xdut.VCM) i(Vdda) i(Vddo) i(Vddd) i(Vpix)
}

# held run; a corner prints its levels for the rows deck
set held_run {
.control
set wr_singlescale

* settled column levels
* Vrst and Vsig are read with the line fully settled, PHA held for 2.4 us per
* level, so a slow column line shows as CDS error instead of cancelling.
alterparam held=1
reset
tran 2n HELD_STOP 0 MAX_STEP
meas tran col_rst   find v(COL) at=3.6u   > /dev/null
meas tran col_low   find v(COL) at=5.99u  > /dev/null
meas tran col_mid   find v(COL) at=8.49u  > /dev/null
meas tran col_full  find v(COL) at=10.99u > /dev/null
}

# gain-1 levels, read in the corner runs only
set held_gain1 {
meas tran col_low1  find v(COL) at=13.49u > /dev/null
meas tran col_mid1  find v(COL) at=15.99u > /dev/null
meas tran col_full1 find v(COL) at=18.49u > /dev/null
}

# rows; STOP is the end of the row run
set rows_run {
* rows
alterparam held=0
reset
tran 2n STOP 0 MAX_STEP
let vdiff = v(OUTP) - v(OUTN)
}

set rows {
* row r ends at r + 3 us, and its signal level follows the step table above
compose level values 0 3 1 2 3 1 2 1 3 0 0 3
let col_sig = vector(4)
let col_ref = COL_RST
let col_sig[1] = COL_LOW
let col_sig[2] = COL_MID
let col_sig[3] = COL_FULL

* steady rows
let row = 2
while row <= 8
  let t_end = row*1u + 2.999u
  let t_smp = row*1u + 2.599u
  meas tran out_end find vdiff at=$&t_end > /dev/null
  meas tran vcm_end find v(VCM_NODE) at=$&t_end > /dev/null
  meas tran vcm_smp find v(VCM_NODE) at=$&t_smp > /dev/null
  meas tran col_end find v(COL) at=$&t_end > /dev/null
  meas tran col_smp find v(COL) at=$&t_smp > /dev/null
  let ideal  = 4*(col_ref - col_sig[level[row]])
  let err_mv = (out_end - ideal)*1000
  let kick_mv = (vcm_end - vcm_smp)*1000
  let residual_uv = (col_end - col_sig[level[row]])*1e6
  let reset_uv = (col_smp - col_ref)*1e6
  echo "cds_err_mv = $&err_mv"
  echo "row $&row: output $&out_end V, ideal $&ideal V, VCM change between sampling instants $&kick_mv mV"
  echo "col_residual_uv = $&residual_uv"
  echo "row $&row: column line $&reset_uv uV from the held reset level at the sampling instant"
  let row = row + 1
end

* wake-up rows
meas tran wake_out  find vdiff  at=3.999u  > /dev/null
meas tran pulse_out find vdiff  at=13.999u > /dev/null
meas tran ref_out   find vdiff  at=10.999u > /dev/null
meas tran cm_wake   find v(OUTP) at=3.0u   > /dev/null
meas tran cm_wake_n find v(OUTN) at=3.0u   > /dev/null
meas tran cm_ref    find v(OUTP) at=10.999u > /dev/null
meas tran cm_ref_n  find v(OUTN) at=10.999u > /dev/null
let wake_err_mv  = (wake_out - ref_out)*1000
let pulse_err_mv = (pulse_out - ref_out)*1000
let cm_wake_v = (cm_wake + cm_wake_n)/2
let cm_ref_v  = (cm_ref + cm_ref_n)/2
echo "wake_err_mv = $&wake_err_mv"
echo "wake_err_mv = $&pulse_err_mv"
echo "output common mode 2.0 us after EN: $&cm_wake_v V, reference row: $&cm_ref_v V"
echo "wake row after the 100 ns EN-low pulse differs by $&pulse_err_mv mV"

* every supply and the column sink, over row 7
meas tran i_vdda avg i(Vdda) from=9u to=10u > /dev/null
meas tran i_vddo avg i(Vddo) from=9u to=10u > /dev/null
meas tran i_vpix avg i(Vpix) from=9u to=10u > /dev/null
meas tran i_vddd avg i(Vddd) from=9u to=10u > /dev/null
let idd_ua = -(i_vdda + i_vddo + i_vddd + i_vpix)*1e6
let iddd_ua = -i_vddd*1e6
let isink_ua = -i_vpix*1e6
echo "idd_ua = $&idd_ua"
echo "VDDD current $&iddd_ua uA, column sink $&isink_ua uA"
}

# gain-1 rows of a corner
set gain_rows {
* gain-1 rows
* GAIN rises in the PHR before row 12, which is judged like every other row
* of its gain.
compose signal1 values GAIN1_FULL GAIN1_LOW GAIN1_MID
let row = 12
while row <= 14
  let t_end = row*1u + 2.999u
  let signal = signal1[row-12]
  meas tran out_end find vdiff at=$&t_end > /dev/null
  meas tran col_end find v(COL) at=$&t_end > /dev/null
  let ideal  = col_ref - signal
  let err_mv = (out_end - ideal)*1000
  let residual_uv = (col_end - signal)*1e6
  echo "cds_gain1_mv = $&err_mv"
  echo "row $&row: gain 1, output $&out_end V, ideal $&ideal V, column from $&col_ref V to $&signal V"
  echo "col_residual_gain1_uv = $&residual_uv"
  let row = row + 1
end
echo "row 12 is the first row after the gain change"
}

set checks {
* controller sequence
meas tran vddd_level find v(VDDD) at=1u > /dev/null
let half = vddd_level/2
meas tran init_on   find v(xdut.INIT) at=2.9u  > /dev/null
meas tran init_off  find v(xdut.INIT) at=3.1u  > /dev/null
meas tran init_fall when v(xdut.INIT)=$&half fall=1 > /dev/null
meas tran rdy_row1  find v(RDY) at=3.999u > /dev/null
let init_fall_us = init_fall*1e6
echo "INIT $&init_on V at 2.9 us, $&init_off V at 3.1 us, first falls at $&init_fall_us us; RDY $&rdy_row1 V at the end of row 1"

* output-stage currents at codes 0000, 0001, 0010, 0100 and 1000
* Each is the mean of I(VDDO) over one whole row from 0.25 us after its load,
* and the output devices carry n / (n + 1) of it, n = 10. Bit k steps the
* current by 2^k times bit 0 in a sound bus, and by half or twice that, or
* not at all, with two bits swapped or one stuck.
compose window values WINDOWS
compose weight values 1 2 4 8
let iq_ua = vector(5)
let code = 0
while code < 5
  let t_from = window[code]
  let t_to = t_from + WIDTH
  meas tran i_code avg i(Vddo) from=$&t_from to=$&t_to > /dev/null
  let iq_ua[code] = -i_code*1e6*10/11
  let code = code + 1
end
let code0_ua = iq_ua[0]
let code1_ua = iq_ua[1]
let code8_ua = iq_ua[4]
let bit0_ua = code1_ua - code0_ua
echo "output-stage current $&code0_ua uA at code 0000, bit 0 steps it by $&bit0_ua uA"
let bit = 1
while bit < 4
  let step_ua = iq_ua[bit+1] - iq_ua[0]
  let trim_bit_step = step_ua/(weight[bit]*bit0_ua)
  echo "trim_bit_step = $&trim_bit_step"
  echo "bit $&bit steps the current by $&step_ua uA"
  let bit = bit + 1
end
let trim_ratio = code8_ua/code1_ua
echo "trim_ratio = $&trim_ratio"
echo "output-stage current $&code1_ua uA at code 0001, $&code8_ua uA at code 1000, 1.57 from the DAC weights"

* trim chain readback
* After the fourth TSCK edge TSO carries the first bit shifted in, so the
* pattern 1011 0010 shows 40 ns after edges 4 to 11.
compose pattern values 1 0 1 1 0 0 1 0
let tso_errors = 0
let bit = 0
while bit < 8
  let t_read = 390n + bit*50n
  meas tran tso_level find v(TSO) at=$&t_read > /dev/null
  let tso_bit = tso_level gt half
  if tso_bit ne pattern[bit]
    let tso_errors = tso_errors + 1
  end
  let bit = bit + 1
end
echo "tso_errors = $&tso_errors"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The held run of a corner simulates zap_core with INIT and code 8 from the
# bench, in a deck of its own. The column levels do not depend on the
# controller, and at tt the held run took 72 s of CPU on zap_core against
# 224 s on zap_column.
proc write_deck {path parts top title control} {
    global env root
    set deck [open $path w]
    puts $deck "* $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/$top.spice"
    puts $deck ".include $root/benches/pixel.spice"
    puts $deck [join $parts ""]
    puts -nonewline $deck "$control.endc\n.end\n"
    close $deck
}

proc held_control {stop} {
    global held_run MAX_STEP
    return [string map [list MAX_STEP $MAX_STEP HELD_STOP $stop] $held_run]
}

proc rows_control {stop vcm levels} {
    global rows_run rows MAX_STEP
    set control [string map [list STOP $stop MAX_STEP $MAX_STEP] $rows_run]
    append control [string map [concat [list VCM_NODE $vcm] $levels] $rows]
    return $control
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Every measure feeds a figure, so a failed one voids the run, as it would in
# a plain deck.
proc simulate {name} {
    set failed [catch {exec ngspice -b $name.sp 2>@1} log]
    set out [open $name.log w]
    puts $out $log
    close $out
    puts $log
    if {$failed} {
        puts stderr "column: ngspice failed, see $name.log"
        exit 1
    }
    foreach pattern {{(?i)^\s*(error|fatal)\M} {(?i)timestep too small} {(?i)^\s*\.?meas\w*\s+\w+\s+\S+.*failed!} {(?i)simulation\(s\) aborted}} {
        if {[regexp -line $pattern $log line]} {
            puts stderr "column: $line"
            exit 1
        }
    }
    if {![regexp -line {^Doing analysis at TEMP} $log]} {
        puts stderr "column: $name.sp ran no analysis"
        exit 1
    }
    return $log
}

cd $work
set level_names {COL_RST col_rst COL_LOW col_low COL_MID col_mid COL_FULL col_full}
set gain1_names {GAIN1_LOW col_low1 GAIN1_MID col_mid1 GAIN1_FULL col_full1}

if {$sample} {
    set levels {}
    foreach {key name} $level_names {
        lappend levels $key "{\$held_plot}.$name"
    }
    set control [held_control 11u]
    append control "set held_plot = \$curplot\n"
    append control [rows_control 14u xdut.VCM $levels]
    write_deck column.sp [list $supplies $bench_init $pixel $core_dut] zap_core \
        "column: zap_core with INIT and the trim code from the bench, mismatch sample" \
        $control
    simulate column
    exit 0
}

# held levels of a corner
set control "[held_control 18.5u]$held_gain1"
foreach {key name} [concat $level_names $gain1_names] {
    append control "echo \"held $name: \$&$name\"\n"
}
write_deck column_held.sp [list $supplies $bench_init $pixel $core_dut] zap_core \
    "column: held column levels on zap_core with INIT and code 8 from the bench" \
    $control
set log [simulate column_held]
set levels {}
foreach {key name} [concat $level_names $gain1_names] {
    if {![regexp -line "^held $name: (\\S+)\\s*\$" $log -> value]
        || ![string is double -strict $value]} {
        puts stderr "column: no held level $name in column_held.log"
        exit 1
    }
    lappend levels $key $value
}

# rows and trim codes of a corner
set windows {}
foreach burst [lrange $BURSTS 1 end] {
    lappend windows "[expr {[lindex $burst 2] + $CODE_SETTLE}]n"
}
set stop "[expr {[lindex $BURSTS end 2] + $CODE_SETTLE + $CODE_WINDOW}]n"
set control ".control\nset wr_singlescale\n"
append control [rows_control $stop xdut.xcore.VCM $levels]
append control [string map $levels $gain_rows]
append control [string map [list WINDOWS $windows WIDTH ${CODE_WINDOW}n] $checks]
write_deck column.sp [list $supplies $controller $pixel $column_dut] zap_column \
    "column: zap_column with its controller, wake-up, rows of both gains and five trim codes" \
    $control
simulate column
