package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root flow flow.tcl]
source $script
set cases [file join $root tests cases]
set route [read_report [file join $cases flow_route.json]]
set checks [read_report [file join $cases flow_checks.rpt]]

# Paths of a report_checks listing, each from its Startpoint line
proc path_blocks {text} {
    set blocks {}
    foreach block [regexp -all -inline {Startpoint:.*?slack \([A-Z]+\)\n} $text] {
        lappend blocks $block
    }
    return $blocks
}

# KLAYOUT DRC COUNT

test drc-count {the flow's DRC count is read as written} -body {
    list [drc_count "0\n"] [drc_count "17\n"]
} -result {0 17}

test drc-count-empty {an empty count file fails} -body {
    drc_count ""
} -returnCodes error -result {unreadable DRC count: ''}

test drc-count-garbled {a count that is not a whole number fails} -body {
    drc_count "DRC not supported on this platform"
} -returnCodes error -match glob -result {unreadable DRC count:*}

# ROUTING VIOLATIONS

test route-sum {final DRC count plus the last antenna count, iterations and pins left out} -body {
    route_violations $route
} -result 3

test route-antenna-last {the later of two antenna checks wins, in both orders} -body {
    set swapped [string map {
        {"detailedroute__antenna__violating__nets": 4,} {"detailedroute__antenna__violating__nets": 1,}
        {"detailedroute__antenna__violating__nets": 1,} {"detailedroute__antenna__violating__nets": 4,}
    } $route]
    list [count_metric $route detailedroute__antenna__violating__nets] \
        [count_metric $swapped detailedroute__antenna__violating__nets]
} -result {1 4}

test route-missing {a missing DRC count fails} -body {
    route_violations [regsub {\n\s*"detailedroute__route__drc_errors": 2,} $route {}]
} -returnCodes error -match glob -result {missing metric detailedroute__route__drc_errors}

test route-garbled {an unreadable DRC count fails} -body {
    route_violations [string map {{"detailedroute__route__drc_errors": 2,} {"detailedroute__route__drc_errors": "n/a",}} $route]
} -returnCodes error -match glob -result {unreadable metric*}

test route-negative {a negative count fails} -body {
    route_violations [string map {{"detailedroute__route__drc_errors": 2,} {"detailedroute__route__drc_errors": -2,}} $route]
} -returnCodes error -match glob -result {*not a count*}

test route-no-file {a missing metrics file fails} -body {
    read_report [file join $cases no_such_route.json]
} -returnCodes error -match glob -result {missing report*}

# SLACKS

test slack-setup {worst of two unequal setup slacks, hold paths left out} -body {
    worst_slack $checks max
} -result 2.5000

test slack-setup-reversed {the same worst with the paths in reverse order} -body {
    worst_slack [join [lreverse [path_blocks $checks]] \n] max
} -result 2.5000

test slack-hold-negative {a violated hold slack comes out negative} -body {
    worst_slack $checks min
} -result -0.0625

test slack-hold-worst {worst of a met and a violated hold slack, in both orders} -body {
    set extra [string map {{-0.0625   slack (VIOLATED)} {0.0625   slack (MET)}} [lindex [path_blocks $checks] 1]]
    list [worst_slack $checks\n$extra min] [worst_slack $extra\n$checks min]
} -result {-0.0625 -0.0625}

test slack-missing-type {a report without hold paths fails} -body {
    set blocks [path_blocks $checks]
    worst_slack [join [list [lindex $blocks 0] [lindex $blocks 2]] \n] min
} -returnCodes error -result {no min paths in the report}

test slack-empty {an empty report fails} -body {
    worst_slack "No paths found.\n" max
} -returnCodes error -result {no max paths in the report}

test slack-garbled {an unreadable slack fails} -body {
    worst_slack [string map {{2.5000   slack (MET)} {2.5O00   slack (MET)}} $checks] max
} -returnCodes error -match glob -result {unreadable slack line*}

test slack-sign {a slack whose sign contradicts its state fails} -body {
    worst_slack [string map {{-0.0625   slack (VIOLATED)} {0.0625   slack (VIOLATED)}} $checks] min
} -returnCodes error -match glob -result {slack sign contradicts*}

# FLOW VARIABLES

test variables-read {print targets of the flow's makefile} -body {
    make_variables "CORNERS: slow fast\nmake: Nothing to be done.\nSDC_FILE: /x/constraint.sdc\n" \
        {CORNERS SDC_FILE}
} -result {CORNERS {slow fast} SDC_FILE /x/constraint.sdc}

test variables-missing {an unset flow variable fails} -body {
    make_variables "CORNERS: slow fast\nFAST_LIB_FILES: \n" {CORNERS FAST_LIB_FILES}
} -returnCodes error -result {flow variable FAST_LIB_FILES is not set}

# SCRIPT

test script-no-flow {without the flow the script fails and prints no figures} -setup {
    set saved [array get env FLOW_HOME]
    unset -nocomplain env(FLOW_HOME)
    set env(SIGNOFF_DIR) [makeDirectory flow_scratch]
} -body {
    set result [run_script $script]
    list [expr {[dict get $result status] != 0}] [figures $result] [dict get $result errors]
} -cleanup {
    array set env $saved
} -result {1 {} {flow: FLOW_HOME is not set}}

cleanupTests
