package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root tb logic.tcl]
source $script

proc canned {name} {
    set channel [open [file join $::root tests cases logic_$name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

set two [canned two_failures]
set five [canned five_failures]

# KNOWN ANSWERS

test logic-1.1 {failures read from each case} -body {
    list [figure $two failures] [figure $five failures]
} -result {2 5}

test logic-1.2 {cases summed, smaller first} -body {
    total [list $two $five] failures
} -result 7

test logic-1.3 {cases summed, larger first} -body {
    total [list $five $two] failures
} -result 7

test logic-1.4 {a case run twice counts twice} -body {
    total [list $two $five $two] failures
} -result 9

test logic-1.5 {unknown outputs read from the reset test} -body {
    figure [canned reset] unknown_outputs
} -result 4

# REFUSED OUTPUT

test logic-2.1 {case without a figure is refused} -body {
    total [list $two [canned no_figure] $five] failures
} -returnCodes error -result {no failures figure}

test logic-2.2 {garbled figure is refused} -body {
    total [list $five [canned garbled]] failures
} -returnCodes error -result {garbled line: failures = 1O}

test logic-2.3 {figure printed twice is refused} -body {
    figure [canned twice] failures
} -returnCodes error -result {failures printed 2 times}

test logic-2.4 {reset output read for the bench's figure is refused} -body {
    figure [canned reset] failures
} -returnCodes error -result {no failures figure}

test logic-2.5 {negative count is refused} -body {
    figure "unknown_outputs = -1" unknown_outputs
} -returnCodes error -result {garbled line: unknown_outputs = -1}

test logic-2.6 {empty list of cases is refused} -body {
    total {} failures
} -returnCodes error -result {no output to sum}

# SIMULATOR FAILURES
# Stand-in tools in an otherwise empty PATH: a compiler that writes its output file and a
# simulator that prints what it is given.
proc fake_tools {name compiler simulator} {
    set folder [makeDirectory $name]
    foreach {tool body} [list iverilog $compiler vvp $simulator] {
        set path [file join $folder $tool]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

proc run_with {folder} {
    set path $::env(PATH)
    set ::env(PATH) $folder
    set ::env(SIGNOFF_DIR) [makeDirectory logic_runs]
    set result [run_script $::script]
    set ::env(PATH) $path
    unset ::env(SIGNOFF_DIR)
    list [dict get $result status] [dict get $result output] [dict get $result errors]
}

set compiled {while [ "$1" != "-o" ]; do shift; done; : > "$2"}

test logic-3.1 {compiler that fails stops the run} -body {
    lassign [run_with [fake_tools broken_compiler {echo syntax error; exit 2} {exit 0}]] status output errors
    list $status $output [regexp {^logic: iverilog failed \(exit status 2\), see \S+fast_centred.compile.log$} $errors]
} -result {1 {} 1}

test logic-3.2 {simulator that fails stops the run} -body {
    lassign [run_with [fake_tools broken_simulator $compiled {echo failures = 0; exit 1}]] status output errors
    list $status $output [regexp {^logic: vvp failed \(exit status 1\), see \S+fast_centred.log$} $errors]
} -result {1 {} 1}

test logic-3.3 {case that prints no figure stops the run} -body {
    run_with [fake_tools silent_simulator $compiled {echo chip 9: 0 strobes}]
} -result {1 {} {logic: fast_centred: no failures figure}}

test logic-3.4 {reset test that prints no figure stops the run} -body {
    lassign [run_with [fake_tools bench_only $compiled {echo failures = 1}]] status output errors
    list $status [lrange [split $output \n] 0 1] $errors
} -result {1 {{fast_centred: failures 1} {slow_centred: failures 1}} {logic: reset: no unknown_outputs figure}}

test logic-3.5 {summed cases and the reset figure printed last} -body {
    lassign [run_with [fake_tools counting $compiled {echo failures = 2; echo unknown_outputs = 3}]] status output errors
    list $status [lrange [split $output \n] end-1 end] $errors
} -result {0 {{failures = 14} {unknown_outputs = 3}} {}}

# MISSING TOOL

test logic-4.1 {missing simulator fails with no figures} -body {
    set path $env(PATH)
    set env(PATH) [makeDirectory logic_empty_path]
    set env(SIGNOFF_DIR) [makeDirectory logic_runs]
    set result [run_script $script]
    set env(PATH) $path
    unset env(SIGNOFF_DIR)
    list [dict get $result status] [dict get $result output] [dict get $result errors]
} -result {1 {} {logic: iverilog not found}}

cleanupTests
