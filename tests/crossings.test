package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench crossings.tcl]
set config tests/cases/crossings.toml
set scratch [makeDirectory crossing_runs]
set crossings {ss_hot ff_low_supply ss_passives_low ff_passives_high}
cd $root

# SAVED RUNS

proc write_run {logs bench corner output code} {
    file mkdir [file join $logs $bench]
    set stem [file join $logs $bench $corner]
    foreach {suffix content} [list log $output exit $code] {
        set channel [open $stem.$suffix w]
        puts -nonewline $channel $content
        close $channel
    }
}

proc op_output {corner tail forward} {
    set tail_status [expr {$tail >= 100 ? "met" : "missed"}]
    set forward_status [expr {$forward <= 0 ? "met" : "missed"}]
    join [list \
        "op $corner: tail_vsd_mv=$tail, fwd_mv=$forward, idd_ua=1.01" \
        "row tail_headroom, $tail_status on the schematic: $tail mV (at least 100) at $corner" \
        "row pair_forward_bias_hot, $forward_status on the schematic: $forward mV (at most 0) at $corner" \
        "Not a sign-off. Schematic of cadbas_bias; runs in build/signoff/cadbas_crossings.sim.op/spec"] \n
}

proc stb2_output {corner gain_margin} {
    join [list \
        "stb2 $corner: ugf_hz=19324, pm_deg=98.25, pm_min_deg=98.25, gm_db=$gain_margin, dc_loop_db=69.175" \
        "row stage2_gm, met on the schematic: $gain_margin dB (at least 10) at $corner, 3sigma of 30 samples; 2 values" \
        "Not a sign-off. Schematic of cadbas_ota; runs in build/signoff/cadbas_crossings.sim.stb2/spec"] \n
}

# Every crossing met, op's tail figure falling from 281 to 198 mV.
proc good_runs {name} {
    set logs [file join $::scratch $name]
    file delete -force $logs
    foreach corner $::crossings tail {281.58 260.1 198.31 301.2} gain_margin {17.2 16.6 17.8 16.4} {
        write_run $logs op $corner [op_output $corner $tail -11.5] 0
        write_run $logs stb2 $corner [stb2_output $corner $gain_margin] 0
    }
    return $logs
}

proc report {logs {benches {op stb2}}} {
    set out [file join $::scratch [file tail $logs].rst]
    file delete $out
    set result [run_script $::script --report --config $::config --logs $logs --out $out --benches $benches]
    dict set result note $out
    return $result
}

# A list-table of the note read back as rows of cells.
proc table_of {result title} {
    set path [dict get $result note]
    if {![file exists $path]} {
        return "no note: [dict get $result errors]"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines ".. list-table:: $title"]
    if {$start < 0} {
        return "no table $title"
    }
    set rows {}
    foreach line [lrange $lines $start+3 end] {
        if {[regexp {^   \* - (.*)$} $line -> item]} {
            lappend rows [list $item]
        } elseif {[regexp {^     - (.*)$} $line -> item]} {
            lset rows end [concat [lindex $rows end] [list $item]]
        } else {
            break
        }
    }
    return $rows
}

proc findings_of {result} {
    set channel [open [dict get $result note] r]
    set lines [split [read $channel] \n]
    close $channel
    set start [expr {[lsearch -exact $lines "Failures and missed rows"] + 3}]
    set end [expr {[lsearch -exact $lines "Results"] - 2}]
    lrange $lines $start $end
}

proc row_of {result title name} {
    foreach row [table_of $result $title] {
        if {[lindex $row 0] eq $name} {
            return [lrange $row 1 end]
        }
    }
    return "no row $name"
}

proc summary {result} {
    regexp {(\d+) failed runs, (\d+) missing figures, (\d+) rows missed, (\d+) rows not judged} \
        [dict get $result output] -> runs figures missed unjudged
    list [dict get $result status] $runs $figures $missed $unjudged
}

# KNOWN OUTPUT

test crossings-1.1 {runs that all pass give full tables and a zero exit} -body {
    set result [report [good_runs good]]
    list [summary $result] [table_of $result "op (bias)"]
} -result {{0 0 0 0 0} {{{Figure or row} ss_hot ff_low_supply ss_passives_low ff_passives_high} {run ran ran ran ran} {tail_vsd_mv 281.58 260.1 198.31 301.2} {fwd_mv -11.5 -11.5 -11.5 -11.5} {idd_ua 1.01 1.01 1.01 1.01} {{row tail_headroom} met met met met} {{row pair_forward_bias_hot} {met (held at ff_hot only)} {met (held at ff_hot only)} {met (held at ff_hot only)} {met (held at ff_hot only)}}}}

test crossings-1.2 {row of an included file is read, and a sample note after the corner is allowed} -body {
    set result [report [good_runs included]]
    list [row_of $result "stb2 (stage 2)" gm_db] [row_of $result "stb2 (stage 2)" "row stage2_gm"]
} -result {{17.2 16.6 17.8 16.4} {met met met met}}

test crossings-1.3 {first line of the note says what generated it} -body {
    set result [report [good_runs header]]
    set channel [open [dict get $result note] r]
    set first [gets $channel]
    close $channel
    string match "*Generated by bench/crossings.tcl*" $first
} -result 1

test crossings-1.4 {missed row with exit 1 is a run that ran, and the row counts as missed} -body {
    set logs [good_runs missed]
    write_run $logs op ff_low_supply [op_output ff_low_supply 88.2 -11.5] 1
    set result [report $logs]
    list [summary $result] [row_of $result "op (bias)" run] [row_of $result "op (bias)" "row tail_headroom"]
} -result {{1 0 0 1 0} {ran ran ran ran} {met missed met met}}

test crossings-1.5 {row held at fewer corners is marked with them where missed} -body {
    set logs [good_runs held]
    write_run $logs op ss_passives_low [op_output ss_passives_low 198.31 71.7] 1
    set result [report $logs]
    list [summary $result] [lindex [row_of $result "op (bias)" "row pair_forward_bias_hot"] 2]
} -result {{1 0 0 1 0} {missed (held at ff_hot only)}}

test crossings-1.6 {corner table comes from the configuration} -body {
    table_of [report [good_runs corners]] Crossings
} -result {{Crossing Process {Supply (V)} {Temperature (C)} Resistors Capacitors} {ss_hot ss 0.54 70 high high} {ff_low_supply ff 0.54 70 low low} {ss_passives_low ss 0.54 0 low low} {ff_passives_high ff 0.66 70 high high}}

test crossings-1.7 {findings say when every run ran and every row was met} -body {
    findings_of [report [good_runs quiet]]
} -result {{Every run ran and every row was met.}}

test crossings-1.8 {findings list each failure and missed row with its figure} -body {
    set logs [good_runs listed]
    write_run $logs op ff_low_supply [op_output ff_low_supply 88.2 -11.5] 1
    write_run $logs stb2 ss_hot "SIGNOFF ERROR: ngspice stopped\n" 2
    findings_of [report $logs]
} -result {{- op at ff_low_supply: row tail_headroom missed, 88.2 mV (at least 100)} {- stb2 at ss_hot: failed, exit 2: SIGNOFF ERROR: ngspice stopped} {- stb2 at ss_hot: gm_db missing} {- stb2 at ss_hot: ugf_hz missing} {- stb2 at ss_hot: pm_deg missing} {- stb2 at ss_hot: pm_min_deg missing} {- stb2 at ss_hot: dc_loop_db missing} {- stb2 at ss_hot: row stage2_gm not judged}}

# FAILURES

test crossings-2.1 {figure missing at one crossing is marked and fails} -body {
    set logs [good_runs missing_figure]
    set output [string map {", idd_ua=1.01" ""} [op_output ss_hot 281.58 -11.5]]
    write_run $logs op ss_hot $output 0
    set result [report $logs]
    list [summary $result] [row_of $result "op (bias)" idd_ua]
} -result {{1 0 1 0 0} {missing 1.01 1.01 1.01}}

test crossings-2.2 {crashed run is a failure with every figure missing and every row not judged} -body {
    set logs [good_runs crashed]
    write_run $logs stb2 ff_low_supply "SIGNOFF ERROR: ngspice stopped\n" 2
    set result [report $logs]
    list [summary $result] [lindex [row_of $result "stb2 (stage 2)" run] 1] \
         [lindex [row_of $result "stb2 (stage 2)" gm_db] 1] \
         [lindex [row_of $result "stb2 (stage 2)" "row stage2_gm"] 1]
} -result {{1 1 5 0 1} {failed, exit 2: SIGNOFF ERROR: ngspice stopped} missing {not judged}}

test crossings-2.3 {crossing that was never run is a failure} -body {
    set logs [good_runs absent]
    file delete [file join $logs op ff_passives_high.exit]
    set result [report $logs]
    list [summary $result] [lindex [row_of $result "op (bias)" run] 3]
} -result {{1 1 3 0 2} {not run}}

test crossings-2.4 {bench with no deck is listed as missing at every crossing} -body {
    set logs [good_runs no_deck]
    foreach corner $crossings {
        write_run $logs startup $corner "bench/startup.sp does not exist" missing
    }
    set result [report $logs {op stb2 startup}]
    list [summary $result] [row_of $result "startup (whole circuit from a cold supply)" run]
} -result {{1 4 0 0 0} {{missing: bench/startup.sp does not exist} {missing: bench/startup.sp does not exist} {missing: bench/startup.sp does not exist} {missing: bench/startup.sp does not exist}}}

test crossings-2.5 {garbled row line fails the run} -body {
    set logs [good_runs garbled_row]
    write_run $logs op ss_hot [string map {"at ss_hot" "at"} [op_output ss_hot 281.58 -11.5]] 0
    set result [report $logs]
    list [summary $result] [string match "failed: unparsed row line*" [lindex [row_of $result "op (bias)" run] 0]]
} -result {{1 1 0 0 2} 1}

test crossings-2.6 {figure that is not a number fails the run and is missing} -body {
    set logs [good_runs not_number]
    write_run $logs stb2 ss_hot [string map {gm_db=17.2 gm_db=nan} [stb2_output ss_hot 17.2]] 0
    set result [report $logs]
    list [summary $result] [lindex [row_of $result "stb2 (stage 2)" run] 0] \
         [lindex [row_of $result "stb2 (stage 2)" gm_db] 0]
} -result {{1 1 1 0 0} {failed: gm_db is not a number (nan)} missing}

test crossings-2.7 {run with a zero exit and no figures is a failure} -body {
    set logs [good_runs silent]
    write_run $logs op ss_hot "Not a sign-off.\n" 0
    set result [report $logs]
    list [summary $result] [lindex [row_of $result "op (bias)" run] 0]
} -result {{1 1 3 0 2} {failed: 0 lines of figures}}

test crossings-2.8 {exit 1 with every row met is a failure} -body {
    set logs [good_runs exit_one]
    write_run $logs op ss_hot [op_output ss_hot 281.58 -11.5] 1
    set result [report $logs]
    list [summary $result] [string match "failed, exit 1:*" [lindex [row_of $result "op (bias)" run] 0]]
} -result {{1 1 0 0 0} 1}

test crossings-2.9 {run with a figure line of another corner is a failure} -body {
    set logs [good_runs other_corner]
    write_run $logs op ss_hot [op_output ff_hot 281.58 -11.5] 0
    set result [report $logs]
    lindex [summary $result] 1
} -result 1

# REFUSED ARGUMENTS

test crossings-3.1 {unknown option is refused} -body {
    refused [run_script $script --report --nothing]
} -result {2 {} 1}

test crossings-3.2 {configuration without the crossing corners is refused} -body {
    refused [run_script $script --report --config tests/cases/crossings_limits.toml \
                 --logs [file join $scratch none] --out [file join $scratch none.rst]]
} -result {2 {} 1}

test crossings-3.3 {missing configuration is refused} -body {
    refused [run_script $script --report --config tests/cases/absent.toml]
} -result {2 {} 1}

test crossings-3.4 {bench outside the crossing list is refused} -body {
    refused [run_script $script --report --config $config --benches {op noise}]
} -result {2 {} 1}

cleanupTests
