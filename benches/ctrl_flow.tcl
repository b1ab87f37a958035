# ==============================================================================
# ctrl_flow.tcl: ctrl through the stock OpenROAD flow, timed and checked
# ==============================================================================

source [file join [file dirname [info script]] ctrl_reports.tcl]

set CORNERS {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

foreach name {FLOW_HOME} {
    if {![info exists env($name)]} {
        puts stderr "ctrl_flow: $name is not set"
        exit 2
    }
}
set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build ctrl_flow]
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set orfs     [file join $work orfs]
set results  [file join $orfs results ihp-sg13g2 ctrl base]
set logs     [file join $orfs logs ihp-sg13g2 ctrl base]

# Tools get a home, a temporary folder and two cores of their own, so the
# run writes nowhere else and leaves the machine to the other jobs.
file delete -force $orfs
file mkdir $orfs [file join $work home] [file join $work tmp]
set env(HOME)      [file join $work home]
set env(TMPDIR)    [file join $work tmp]
set env(NUM_CORES) 2

interp alias {} run {} ctrl_reports::run $work

proc read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

if {[catch {
    # place and route
    run flow make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$orfs finish
    foreach file {6_final.odb 6_final.gds 6_final.spef} {
        if {![file exists [file join $results $file]]} {
            error "the flow left no $file"
        }
    }

    # timing, one corner at a time
    set slack [dict create]
    foreach {corner liberty} $CORNERS {
        set env(CTRL_RESULTS) $results
        set env(CTRL_LIBERTY) [file join $platform lib $liberty]
        set env(CTRL_SDC)     [file join $root flow ctrl.sdc]
        set log [run sta_$corner openroad -no_init -no_splash -exit \
            [file join $root flow sta.tcl]]
        dict set slack $corner [ctrl_reports::worst_slack $log]
    }

    # routing and antennas
    set route_log [read_text [file join $logs 5_2_route.log]]
    set routing [ctrl_reports::route_violations $route_log]
    set antennas [ctrl_reports::antenna_violations $route_log]

    # kit DRC deck
    # The global density rules (Activ, GatPoly, Metal1 to TopMetal2) are met
    # by the chip's fill, not by a 100 um block, so the figure comes from the
    # deck with densityRules=false. The full deck runs as well, and its
    # density windows are printed.
    set deck [file join $platform drc sg13g2_minimal.lydrc]
    set gds [file join $results 6_final.gds]
    foreach {name density} {drc false drc_density true} {
        run $name klayout -b -zz -rd in_gds=$gds \
            -rd report_file=[file join $work $name.lyrdb] \
            -rd densityRules=$density -r $deck
    }
    set drc [ctrl_reports::drc_counts [read_text [file join $work drc.lyrdb]]]
    set all [ctrl_reports::drc_counts [read_text [file join $work drc_density.lyrdb]]]
} message]} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

set drc_total 0
dict for {rule count} $drc {
    puts "drc $rule: $count"
    incr drc_total $count
}
dict for {rule count} $all {
    if {![dict exists $drc $rule]} {
        puts "density rule $rule left to the chip fill: $count"
    }
}
puts "routing violations: $routing, antenna violations: $antennas, drc: $drc_total"
puts "slack_slow_ns = [dict get $slack slow]"
puts "slack_fast_ns = [dict get $slack fast]"
puts "violations = [expr {$routing + $antennas + $drc_total}]"
