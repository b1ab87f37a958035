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
