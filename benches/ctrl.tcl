# ==============================================================================
# ctrl.tcl: ctrl bench around the model, and reset test
# ==============================================================================

source [file join [file dirname [info script]] ctrl_reports.tcl]

# VDDA / 2 at the typical 3.3 V
set VCM 1.65

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "ctrl: SIGNOFF_DIR is not set"
    exit 2
}
set root [pwd]
set work $env(SIGNOFF_DIR)

interp alias {} run {} ctrl_reports::run $work

# compile and simulate
if {[catch {
    run reset_compile iverilog -g2012 -o [file join $work ctrl_reset.vvp] \
        $root/benches/ctrl_reset.sv $root/rtl/ctrl.sv
    set reset_log [run reset vvp -n [file join $work ctrl_reset.vvp]]
    set unknowns [ctrl_reports::summary $reset_log reset_unknowns]

    run bench_compile iverilog -g2012 -o [file join $work ctrl_bench.vvp] \
        $root/benches/ctrl_bench.sv $root/rtl/ctrl.sv $root/model/zap_model.sv
    set bench_log [run bench vvp -n [file join $work ctrl_bench.vvp] +vcm=$VCM]
    set failures [ctrl_reports::summary $bench_log failures]
} message]} {
    puts stderr "ctrl: $message"
    exit 1
}

# failed checks and unknowns by name
foreach line [split "$reset_log\n$bench_log" \n] {
    if {[regexp {^(unknown|FAIL|ctrl bench:) } $line]} {
        puts $line
    }
}
puts "reset_unknowns = $unknowns"
puts "failures = $failures"
