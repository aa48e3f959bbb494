package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench offsets.tcl]

# A run folder with one log a sample, as signoff sim leaves it
proc make_runs {name logs} {
    set folder [makeDirectory $name]
    set number 0
    foreach text $logs {
        incr number
        file mkdir [file join $folder tt_sample_$number]
        set channel [open [file join $folder tt_sample_$number run.log] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

test offsets-known "mean and sample sigma of 1 and -3 mV" -body {
    set folder [make_runs offsets_known [list "x\noffset_mv = 1.0\n" "offset_mv = -3.0"]]
    set result [run_script $script $folder [file join [temporaryDirectory] offsets.txt] 2]
    set figures [figures $result]
    list [dict get $result status] [dict get $figures samples] \
        [near [dict get $figures mean_mv] -1.0 1e-9] [near [dict get $figures sigma_mv] 2.828427 1e-5]
} -result {0 2 ok ok}

test offsets-order "samples are listed in their own order, ten after nine" -body {
    set logs {}
    for {set k 1} {$k <= 10} {incr k} {
        lappend logs "offset_mv = $k"
    }
    set folder [make_runs offsets_order $logs]
    set out [file join [temporaryDirectory] order.txt]
    run_script $script $folder $out 10
    set channel [open $out r]
    set rows [lmap line [split [string trim [read $channel]] \n] {
        if {[string match #* $line]} continue
        lindex $line 0
    }]
    close $channel
    set rows
} -result {1 2 3 4 5 6 7 8 9 10}

test offsets-garbled "a log with no offset fails" -body {
    set folder [make_runs offsets_garbled [list "offset_mv = 1.0" "offset below the bisection range"]]
    refused [run_script $script $folder [file join [temporaryDirectory] garbled.txt] 2]
} -result {1 {} 1}

test offsets-empty "a folder with no samples fails" -body {
    refused [run_script $script [makeDirectory offsets_empty] [file join [temporaryDirectory] empty.txt] 1]
} -result {1 {} 1}

test offsets-short "fewer samples than the run was asked for fails" -body {
    set folder [make_runs offsets_short [list "offset_mv = 1.0" "offset_mv = 2.0"]]
    refused [run_script $script $folder [file join [temporaryDirectory] short.txt] 3]
} -result {1 {} 1}

foreach name {short.txt offsets.txt order.txt garbled.txt empty.txt} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
