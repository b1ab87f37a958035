# ==============================================================================
# ctrl_reports.tcl: summary lines, slack and violation counts
# ==============================================================================

namespace eval ctrl_reports {
    namespace export run summary worst_slack route_violations antenna_violations \
        drc_counts
}

# tool run with its log in the work folder
proc ctrl_reports::run {work name args} {
    set status [catch {exec {*}$args 2>@1} log]
    set file [open [file join $work $name.log] w]
    puts $file $log
    close $file
    if {$status} {
        error "$name failed, see $name.log"
    }
    return $log
}

# one "name = N" line of a bench log
proc ctrl_reports::summary {text name} {
    set lines [regexp -all -inline -line "^[string map {. \\.} $name] = .*$" $text]
    if {[llength $lines] != 1} {
        error "expected one '$name =' line, found [llength $lines]"
    }
    if {![regexp "^\\S+ = (\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "unread line: [lindex $lines 0]"
    }
    return $value
}

# worst of setup and hold in an OpenSTA log
proc ctrl_reports::worst_slack {text} {
    set worst {}
    foreach kind {max min} {
        set lines [regexp -all -inline -line "^worst slack $kind .*$" $text]
        if {[llength $lines] != 1} {
            error "expected one 'worst slack $kind' line, found [llength $lines]"
        }
        if {![regexp {^worst slack \S+ (-?\d+(\.\d+)?)\s*$} [lindex $lines 0] -> value]} {
            error "unread line: [lindex $lines 0]"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# detailed router's final count
proc ctrl_reports::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $counts] == 0} {
        error "no DRT-0199 violation count in the routing log"
    }
    return [lindex $counts end]
}

# antenna check after routing, net and pin counts of its last run
proc ctrl_reports::antenna_violations {text} {
    set total 0
    foreach {code kind} {0002 net 0001 pin} {
        set counts [regexp -all -inline -line \
            "^\\\[INFO ANT-$code\\\] Found (\\d+) $kind violations\\.\\s*$" $text]
        if {[llength $counts] == 0} {
            error "no ANT-$code $kind count in the routing log"
        }
        incr total [lindex $counts end]
    }
    return $total
}

# KLayout report database, items for each rule
proc ctrl_reports::drc_counts {text} {
    if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>\s*$} $text -> items]} {
        error "KLayout report is not a whole report database"
    }
    set counts [dict create]
    set bodies [regexp -all -inline {<item>.*?</item>} $items]
    if {[llength $bodies] != [regexp -all {<item>} $items]} {
        error "KLayout report has an unclosed item"
    }
    foreach body $bodies {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule]} {
            error "KLayout item without a rule"
        }
        dict incr counts $rule
    }
    return $counts
}
