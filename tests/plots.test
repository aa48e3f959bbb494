package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root doc plots.tcl]
source $script
set cases [file join $root tests cases]
set scratch [makeDirectory plots]

proc case {name} {
    file join $::cases $name
}

proc scratch_file {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc case_lines {name} {
    set channel [open [case $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# Error message of a script, or ok when it ran through
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

proc numbers {rows} {
    lmap row $rows {lmap value $row {expr {double($value)}}}
}

# TABLES

test plots-1.1 {two-column wrdata file is read in order under its header} -body {
    numbers [read_table [case plots_gain.txt] 2 frequency]
} -result {{1.0 -3.5} {10.0 22.5} {100.0 40.0} {1000.0 39.75} {1000000.0 -25.0}}

test plots-1.2 {comment lines are skipped and three columns kept} -body {
    set rows [read_table [case error_rate.txt] 3]
    list [llength $rows] [numbers [lindex $rows 0]] [numbers [lindex $rows end]]
} -result {6 {0.25 0.31 0.29} {2.0 0.0 4.1e-8}}

test plots-1.3 {missing file fails} -body {
    failure {read_table [file join $scratch absent.txt] 2 frequency}
} -match glob -result {missing */absent.txt}

test plots-1.4 {garbled number fails} -body {
    set lines [case_lines plots_gain.txt]
    lset lines 3 [string map {e+02 x+02} [lindex $lines 3]]
    failure {read_table [scratch_file garbled.txt $lines] 2 frequency}
} -match glob -result {*line 4: '1.0000000000x+02' is not a number}

test plots-1.5 {row with a missing column fails} -body {
    set lines [case_lines plots_gain.txt]
    lset lines 2 [lindex [lindex $lines 2] 0]
    failure {read_table [scratch_file short.txt $lines] 2 frequency}
} -match glob -result {*line 3: 1 fields, expected 2}

test plots-1.6 {file without its header fails} -body {
    failure {read_table [scratch_file headless.txt [lrange [case_lines plots_gain.txt] 1 end]] 2 frequency}
} -match glob -result {*header '1.0000000000e+00 -3.5000000000e+00' is not frequency*}

test plots-1.7 {scale that runs backwards fails} -body {
    set lines [case_lines plots_gain.txt]
    set lines [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1] {*}[lrange $lines 3 end]]
    failure {read_table [scratch_file backwards.txt $lines] 2 frequency}
} -match glob -result {*line 3: 1.0000000000e+00 is below the line before it}

test plots-1.8 {header alone is too little data} -body {
    failure {read_table [scratch_file empty.txt [lrange [case_lines plots_gain.txt] 0 0]] 2 frequency}
} -match glob -result {*: 0 rows of data, at least 2 are needed}

test plots-1.9 {sweep narrower than the plot fails} -body {
    set rows [read_table [case plots_gain.txt] 2 frequency]
    list [failure {covers $rows 1 1e6 gain.txt}] [failure {covers [lrange $rows 0 end-1] 1 1e6 gain.txt}] \
         [failure {covers [lrange $rows 1 end] 1 1e6 gain.txt}]
} -result {ok {gain.txt spans 1.0000000000e+00 to 1.0000000000e+03, not 1 to 1e6} {gain.txt spans 1.0000000000e+01 to 1.0000000000e+06, not 1 to 1e6}}

# FIGURES AND NETLISTS

test plots-2.1 {figures are read by their whole name} -body {
    list [read_figure [case plots_post.log] ugf_hz] [read_figure [case plots_post.log] pm_deg] \
         [read_figure [case plots_post.log] pm_min_deg]
} -result {19818.3 76.7472 61.25}

test plots-2.2 {absent figure fails} -body {
    failure {read_figure [case plots_post.log] offset_mv}
} -match glob -result {*plots_post.log: no offset_mv}

test plots-2.3 {figure printed twice fails} -body {
    set path [scratch_file twice.log [list {*}[case_lines plots_post.log] "pm_deg = 12.5"]]
    failure {read_figure $path pm_deg}
} -match glob -result {*: pm_deg is printed 2 times}

test plots-2.4 {figure that is not a number fails} -body {
    failure {read_figure [scratch_file nan.log {"offset_mv = nan"}] offset_mv}
} -match glob -result {*: offset_mv = 'nan' is not a number}

test plots-2.5 {extracted cells are named from cells.spice} -body {
    set extracted [file join $scratch extracted]
    set plain [file join $scratch plain]
    file mkdir $extracted $plain
    file copy -force [case plots_cells.spice] [file join $extracted cells.spice]
    set channel [open [file join $plain cells.spice] w]
    puts $channel [join [lsearch -all -inline -not [case_lines plots_cells.spice] {*extracted*}] \n]
    close $channel
    list [netlist_views $extracted] [netlist_views $plain]
} -result {{extracted cadbas_ota, other cells schematic} {all cells schematic}}

test plots-2.6 {run folder without cells.spice fails} -body {
    file mkdir [file join $scratch bare]
    failure {netlist_views [file join $scratch bare]}
} -match glob -result {missing */bare/cells.spice}

# HISTOGRAM

test plots-3.1 {unequal values fill contiguous bins, empty ones included} -body {
    histogram {2.5 -1.2 0.6 0.4} 1.0
} -result {{-2.0 1} {-1.0 0} {0.0 2} {1.0 0} {2.0 1}}

test plots-3.2 {the same values in the other order give the same bins} -body {
    histogram {0.4 0.6 -1.2 2.5} 1.0
} -result {{-2.0 1} {-1.0 0} {0.0 2} {1.0 0} {2.0 1}}

test plots-3.3 {twice the width halves the bins, a value on an edge goes above} -body {
    set fine [lmap bin [histogram {0.3 0.1 0.2} 0.1] {format "%.2f %d" {*}$bin}]
    list [histogram {2.5 -1.2 0.6 0.4} 2.0] $fine
} -result {{{-2.0 1} {0.0 2} {2.0 1}} {{0.10 1} {0.20 1} {0.30 1}}}

test plots-3.4 {no values fail} -body {
    failure {histogram {} 1.0}
} -result {no values to bin}

test plots-3.5 {mean and sample standard deviation} -body {
    lmap value [mean_and_deviation {4.0 1.0 3.0 2.0}] {format %.5f $value}
} -result {2.50000 1.29099}

# DECIMATION

# A flat stretch, an edge at 10 and a slow ramp from 20
set record {}
for {set t 0} {$t <= 30} {incr t} {
    set edge [expr {$t >= 10 ? 0.6 : 0.0}]
    set ramp [expr {$t >= 20 ? 0.3*($t - 20) : 0.0}]
    lappend record [list $t $edge $ramp]
}

test plots-4.1 {flat stretches go, edges keep the row before them} -body {
    lmap row [decimate $record {0.01 1.0} 100] {lindex $row 0}
} -result {0 9 10 23 24 27 28 30}

test plots-4.2 {a step in the scale keeps a row however flat} -body {
    lmap row [decimate $record {0.01 1.0} 8] {lindex $row 0}
} -result {0 7 8 9 10 17 18 23 24 27 28 30}

test plots-4.3 {rows within a window, ends included} -body {
    lmap row [within $record 9 12] {lindex $row 0}
} -result {9 10 11 12}

# ERROR RATE

test plots-5.1 {error rate above 1 fails} -body {
    set lines [case_lines error_rate.txt]
    lset lines 4 "0.75 1.8 0.021"
    failure {error_rate [scratch_file rate.txt $lines]}
} -match glob -result {*: error rate 1.8 at 0.75 mV is not between 0 and 1}

test plots-5.2 {error-rate plot is drawn at 640 by 400} -body {
    set path [file join $scratch error_rate.png]
    draw $path [error_rate [case error_rate.txt]]
    set channel [open $path rb]
    binary scan [read $channel 24] a8x8IuIu signature width height
    close $channel
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $width $height [file exists $path.part]
} -result {1 640 400 0}

# WHOLE SCRIPT

test plots-6.1 {missing run folder fails before any plot} -body {
    set out [file join $scratch out]
    set result [run_script $script --run [file join $scratch absent_run] --out $out \
                    --error-rate [case error_rate.txt]]
    list {*}[refused $result] [dict get $result errors] [file exists $out]
} -match glob -result {1 {} 1 {plots: missing run folder */absent_run} 0}

test plots-6.2 {run folder without one of its benches fails before any plot} -body {
    set run [file join $scratch partial_run]
    set out [file join $scratch partial_out]
    foreach corner {tt ss_cold ff_hot} {
        set folder [file join $run spec chan_ac $corner]
        file mkdir $folder
        file copy -force [case plots_gain.txt] [file join $folder gain.txt]
        file copy -force [case plots_cells.spice] [file join $folder cells.spice]
    }
    set result [run_script $script --run $run --out $out --error-rate [case error_rate.txt]]
    list {*}[refused $result] [dict get $result errors] [file exists $out]
} -match glob -result {1 {} 1 {plots: missing */partial_run/spec/stb1/tt (no stb1 run at tt in *)} 0}

test plots-6.3 {unknown option fails} -body {
    refused [run_script $script --runs build]
} -result {1 {} 1}

cleanupTests
