# ==============================================================================
# ctrl_tests.tcl: known-answer tests of the ctrl report readers
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches ctrl_reports.tcl]
source [file join $here .. rtl netlist_spice.tcl]

source [file join $here harness.tcl]

# bench summary lines
set text [read_case ctrl_bench_summary.log]
check "failures read" {[ctrl_reports::summary $text failures] == 2}
check "zero read" {[ctrl_reports::summary "reset_unknowns = 0" reset_unknowns] == 0}
fails "missing summary fails" {ctrl_reports::summary $text reset_unknowns}
fails "repeated summary fails" {ctrl_reports::summary "$text\nfailures = 0" failures}
fails "garbled summary fails" {ctrl_reports::summary "failures = x" failures}
fails "negative summary fails" {ctrl_reports::summary "failures = -1" failures}
fails "empty log fails" {ctrl_reports::summary "" failures}

# worst slack
# Known answers: hold is the worse figure in one log and setup in the other,
# and the two logs give their lines in opposite orders.
check "hold is the worst" {[ctrl_reports::worst_slack [read_case ctrl_sta_hold.log]] == 0.093}
check "negative setup is the worst" {[ctrl_reports::worst_slack [read_case ctrl_sta_setup.log]] == -0.25}
fails "unconstrained slack fails" {ctrl_reports::worst_slack [read_case ctrl_sta_unconstrained.log]}
fails "missing hold line fails" {ctrl_reports::worst_slack [read_case ctrl_sta_no_hold.log]}
fails "repeated slack line fails" {
    ctrl_reports::worst_slack "[read_case ctrl_sta_hold.log]\nworst slack min 1.000"
}
fails "empty timing log fails" {ctrl_reports::worst_slack ""}

# routing log
set text [read_case ctrl_route.log]
check "last route count, clean" {[ctrl_reports::route_violations $text] == 0}
check "last route count, not first" {
    [ctrl_reports::route_violations [read_case ctrl_route_unfinished.log]] == 4
}
check "last antenna counts, nets and pins" {[ctrl_reports::antenna_violations $text] == 1}
fails "missing pin antenna count fails" {
    ctrl_reports::antenna_violations [read_case ctrl_route_unfinished.log]
}
fails "missing route count fails" {ctrl_reports::route_violations "Completing 100%"}
fails "garbled route count fails" {
    ctrl_reports::route_violations "\[INFO DRT-0199\]   Number of violations = many."
}

# KLayout report
set counts [ctrl_reports::drc_counts [read_case ctrl_drc_three.lyrdb]]
check "two rules with items" {[dict size $counts] == 2}
check "M1.b counted twice" {[dict get $counts M1.b] == 2}
check "V1.b counted once" {[dict get $counts V1.b] == 1}
check "clean report is empty" {[dict size [ctrl_reports::drc_counts [read_case ctrl_drc_clean.lyrdb]]] == 0}
fails "truncated report fails" {ctrl_reports::drc_counts [read_case ctrl_drc_truncated.lyrdb]}
fails "empty report fails" {ctrl_reports::drc_counts ""}

# SPICE writer
set orders [netlist_spice::read_pin_orders [read_case ctrl_cells_small.spice]]
set mapped [read_case ctrl_mapped_small.v]
set spice [netlist_spice::write_subckt ctrl [netlist_spice::read_mapped $mapped] $orders test]
check "subckt ports in the fixed order" {
    [string first ".subckt ctrl ROWCLK EN RST_N TSCK TSI TLD INIT TRIM0 TRIM1 TRIM2 TRIM3 RDY TSO\n+ VDDD VSS" $spice] >= 0
}
check "flop pins in the cell's order" {
    [string first "X_15_ TRIM2 TSCK TSI RST_N VDDD VSS sg13g2_dfrbpq_1" $spice] >= 0
}
check "internal bit named apart from ports" {
    [string first "X_07_ INIT shift_2 VDDD VSS sg13g2_inv_1" $spice] >= 0
}
fails "assign fails" {
    netlist_spice::read_mapped [string map {endmodule "assign tso = tsi;\nendmodule"} $mapped]
}
fails "constant fails" {
    netlist_spice::read_mapped [string map {.D(tsi) ".D(1'h0)"} $mapped]
}
fails "unknown cell fails" {
    netlist_spice::write_subckt ctrl [netlist_spice::read_mapped \
        [string map {sg13g2_inv_1 sg13g2_inv_9} $mapped]] $orders test
}
fails "unconnected input fails" {
    netlist_spice::write_subckt ctrl [netlist_spice::read_mapped \
        [string map {".RESET_B(rst_n)" ""} $mapped]] $orders test
}
fails "missing port fails" {
    netlist_spice::write_subckt ctrl [netlist_spice::read_mapped \
        [string map {"output tso;" ""} $mapped]] $orders test
}
fails "library without cells fails" {netlist_spice::read_pin_orders "* empty"}

puts "$count tests, $failures failed"
exit [expr {$failures > 0}]
