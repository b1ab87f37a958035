# ==============================================================================
# harness.tcl: pass and fail counting shared by the test scripts
# ==============================================================================

set failures 0
set count 0

proc check {name condition} {
    global failures count
    incr count
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name"
        incr failures
    }
}

proc fails {name script} {
    global failures count
    incr count
    if {[catch {uplevel 1 $script}]} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name (no error)"
        incr failures
    }
}

# text of a file in tests/cases
set case_folder [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    global case_folder
    set file [open [file join $case_folder $name]]
    set text [read $file]
    close $file
    return $text
}
