package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench crossings.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory crossing_runs]
set well "Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor"
set headroom "Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias"
set forward "Pair source-well forward bias at 70 C"
cd $root

# RUN FOLDERS

# Run folders as signoff sim leaves them, from bench, corner and case triples. A case of
# "none" gives the folder without a table.md.
proc runs_of {name triples} {
    set runs [file join $::scratch $name]
    file delete -force $runs
    foreach {bench corner case} $triples {
        set folder [file join $runs $bench $corner spec]
        file mkdir $folder
        if {$case ne "none"} {
            file copy [file join $::cases $case] [file join $folder table.md]
        }
    }
    return $runs
}

# op at three crossings, missed at the first and the last
proc op_runs {name} {
    runs_of $name {
        op ss_hot crossings_op_ss_hot.md
        op ff_low_supply crossings_op_ff_low_supply.md
        op ss_passives_low crossings_op_ss_passives_low.md
    }
}

proc report {runs {benches op} {corners {ss_hot ff_low_supply ss_passives_low}}} {
    set out $runs.rst
    file delete $out
    set result [run_script $::script --report --benches $benches --corners $corners --runs $runs --out $out]
    dict set result note $out
    return $result
}

proc note_lines {result} {
    set path [dict get $result note]
    if {![file exists $path]} {
        return [list "no note: [dict get $result errors]"]
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# A list-table of the note read back as rows of cells.
proc table_of {result title} {
    set lines [note_lines $result]
    set start [lsearch -exact $lines ".. list-table:: $title"]
    if {$start < 0} {
        return "no table $title"
    }
    set rows {}
    foreach line [lrange $lines $start+3 end] {
        if {[regexp {^   \* - ?(.*)$} $line -> item]} {
            lappend rows [list $item]
        } elseif {[regexp {^     - ?(.*)$} $line -> item]} {
            lset rows end [concat [lindex $rows end] [list $item]]
        } else {
            break
        }
    }
    return $rows
}

proc row_of {result title name} {
    foreach row [table_of $result $title] {
        if {[lindex $row 0] eq $name} {
            return [lrange $row 1 end]
        }
    }
    return "no row $name"
}

# The lines of a section of the note, between its underline and the next heading.
proc section_of {result title} {
    set lines [note_lines $result]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        return "no section $title"
    }
    set found {}
    foreach line [lrange $lines $start+3 end] {
        if {$line eq ""} {
            break
        }
        lappend found $line
    }
    return $found
}

proc summary {result} {
    set counts "no summary"
    regexp {: (\d+ failed runs, \d+ missed rows)$} [dict get $result output] -> counts
    list [dict get $result status] $counts
}

# KNOWN TABLES

test crossings-1.1 {met and missed rows give the table as signoff wrote it and a zero exit} -body {
    set result [report [op_runs both]]
    list [summary $result] [table_of $result op]
} -result [list {0 {0 failed runs, 2 missed rows}} [list \
    {Row Limit Unit ss_hot ff_low_supply ss_passives_low} \
    {Run {} {} ran ran ran} \
    [list $headroom {at least 100} mV {189.79, met on the schematic} {188.17, met on the schematic} {177.44, met on the schematic}] \
    [list $forward {at most 0} mV {-11.687, met on the schematic} {-5.3162, met on the schematic} {71.59, missed on the schematic}] \
    [list $well {at most 1} {} {1.0007, missed on the schematic} {0.65432, met on the schematic} {0.00079152, met on the schematic}]]]

test crossings-1.2 {missed rows are listed in crossing order with value and limit} -body {
    set result [report [op_runs listed]]
    list [section_of $result "Missed rows"] [section_of $result "Failed runs"]
} -result [list [list \
    "- op at ss_hot: $well, 1.0007 (at most 1), missed on the schematic" \
    "- op at ss_passives_low: $forward, 71.59 mV (at most 0), missed on the schematic"] \
    {{Every run left a table that could be read, and signoff judged every row in it.}}]

test crossings-1.3 {columns follow the order of the crossings given} -body {
    set result [report [op_runs reversed] op {ss_passives_low ff_low_supply ss_hot}]
    list [row_of $result op $forward] [section_of $result "Missed rows"]
} -result [list {{at most 0} mV {71.59, missed on the schematic} {-5.3162, met on the schematic} {-11.687, met on the schematic}} [list \
    "- op at ss_passives_low: $forward, 71.59 mV (at most 0), missed on the schematic" \
    "- op at ss_hot: $well, 1.0007 (at most 1), missed on the schematic"]]

test crossings-1.4 {a crossing with every row met has no findings} -body {
    set result [report [op_runs quiet] op ff_low_supply]
    list [summary $result] [section_of $result "Missed rows"]
} -result {{0 {0 failed runs, 0 missed rows}} {{No row was missed.}}}

test crossings-1.5 {note says what generated it, and the command and tree it ran on} -body {
    set lines [note_lines [report [op_runs header]]]
    list [string match "*Generated by bench/crossings.tcl*" [lindex $lines 0]] \
         [llength [lsearch -all -regexp $lines {^The tables below were made by the following command, on (commit [0-9a-f]+( with uncommitted changes)?|a tree outside git):$}]] \
         [llength [lsearch -all -glob $lines "   tclsh bench/crossings.tcl --report --benches op *"]]
} -result {1 1 1}

test crossings-1.6 {escaped bar in a row is read as text and escaped again in the note} -body {
    set result [report [runs_of bar {chips ss_hot crossings_chips.md}] chips ss_hot]
    list [dict get $result status] [lsearch -all -inline -glob [note_lines $result] "*out - avg*"]
} -result {0 {{   * - Smallest judged margin \|out - avg\| at the slicer, 1 mV input}}}

# FAILED RUNS

test crossings-2.1 {run with no table.md fails, and the note lists it} -body {
    set result [report [runs_of absent {
        op ss_hot crossings_op_ss_hot.md
        op ff_low_supply none
        op ss_passives_low crossings_op_ss_passives_low.md
    }]]
    list [summary $result] [row_of $result op Run] [lindex [row_of $result op $well] 3] \
         [section_of $result "Failed runs"] [llength [section_of $result "Missed rows"]]
} -result {{1 {1 failed runs, 2 missed rows}} {{} {} ran {failed: no table.md} ran} {no table} {{- op at ff_low_supply: no table.md}} 2}

test crossings-2.2 {garbled table.md fails the run} -body {
    set result [report [runs_of garbled {
        op ss_hot crossings_garbled.md
        op ff_low_supply crossings_op_ff_low_supply.md
    }] op {ss_hot ff_low_supply}]
    list [summary $result] [lrange [row_of $result op Run] 2 end] [section_of $result "Failed runs"]
} -result {{1 {1 failed runs, 0 missed rows}} {{failed: unreadable line in table.md: \| Pair source-well forward bias at 70 C \| at most 0 \| -11.687 \| mV \| ss_h} ran} {{- op at ss_hot: unreadable line in table.md: \| Pair source-well forward bias at 70 C \| at most 0 \| -11.687 \| mV \| ss_h}}}

test crossings-2.3 {row that signoff could not measure fails the run} -body {
    set result [report [runs_of unmeasured {
        op ss_hot crossings_op_ss_hot.md
        op ff_low_supply crossings_not_measured.md
    }] op {ss_hot ff_low_supply}]
    list [summary $result] [row_of $result op $headroom] [lindex [row_of $result op Run] 3]
} -result [list {1 {1 failed runs, 1 missed rows}} {{at least 100} mV {189.79, met on the schematic} {not measured}} \
               "failed: row '$headroom' not measured; row '$forward' not measured; row '$well' not measured"]

test crossings-2.4 {table.md with no rows fails the run} -body {
    set result [report [runs_of empty {op ss_hot crossings_no_rows.md}] op ss_hot]
    list [summary $result] [section_of $result "Failed runs"]
} -result {{1 {1 failed runs, 0 missed rows}} {{- op at ss_hot: table.md has no rows}}}

test crossings-2.5 {another file in place of table.md fails the run} -body {
    set result [report [runs_of csv {op ss_hot crossings_values.csv}] op ss_hot]
    list [summary $result] [section_of $result "Failed runs"]
} -result {{1 {1 failed runs, 0 missed rows}} {{- op at ss_hot: table.md has no row table}}}

test crossings-2.6 {bench unknown to the configuration fails at every crossing} -body {
    set result [report [op_runs unknown] {op range}]
    list [summary $result] [table_of $result range] [section_of $result "Failed runs"]
} -result {{1 {3 failed runs, 2 missed rows}} {{Row Limit Unit ss_hot ff_low_supply ss_passives_low} {Run {} {} {failed: no table.md} {failed: no table.md} {failed: no table.md}}} {{- range at ss_hot: no table.md} {- range at ff_low_supply: no table.md} {- range at ss_passives_low: no table.md}}}

test crossings-2.7 {tables with different rows fail both runs} -body {
    set result [report [runs_of different {
        op ss_hot crossings_op_ss_hot.md
        op ff_low_supply crossings_chips.md
    }] op {ss_hot ff_low_supply}]
    list [summary $result] [row_of $result op $headroom] \
         [lindex [row_of $result op {Smallest judged margin \|out - avg\| at the slicer, 1 mV input}] 2]
} -result {{1 {2 failed runs, 1 missed rows}} {{at least 100} mV {189.79, met on the schematic} absent} absent}

test crossings-2.8 {runs fail at every crossing when signoff cannot be started} -body {
    set runs [file join $scratch no_tool]
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    try {
        set result [run_script $script --benches {op pr_iv} --corners {ss_hot ff_low_supply} \
                        --runs $runs --out $runs.rst]
    } finally {
        set env(PATH) $saved
    }
    dict set result note $runs.rst
    list [summary $result] [llength [section_of $result "Failed runs"]] \
         [llength [glob -nocomplain -directory [file join $runs pr_iv] *.log]]
} -result {{1 {4 failed runs, 0 missed rows}} 4 2}

# REFUSED ARGUMENTS

test crossings-3.1 {unknown option is refused} -body {
    refused [run_script $script --report --nothing]
} -result {2 {} 1}

test crossings-3.2 {bench name that is no word is refused} -body {
    refused [run_script $script --report --benches {op ../op} --runs [file join $scratch none]]
} -result {2 {} 1}

test crossings-3.3 {empty crossing list is refused} -body {
    refused [run_script $script --report --corners {} --runs [file join $scratch none]]
} -result {2 {} 1}

cleanupTests
