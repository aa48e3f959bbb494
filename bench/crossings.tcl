set benches {op ota_ac pr_iv avg_sq slicer_dt psrr stb1 stb2 chan_ac chips startup range_10mv range_50mv overload}
set corners {ss_hot ff_low_supply ss_passives_low ff_passives_high}
set config crossings/cadbas_crossings.toml
set runs build/crossings
set out doc/crossings.rst
set slots 2

proc fail {message} {
    puts stderr "crossings: $message"
    exit 2
}

# ARGUMENTS

set run 1
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --benches { set arguments [lassign $arguments benches] }
        --corners { set arguments [lassign $arguments corners] }
        --runs    { set arguments [lassign $arguments runs] }
        --out     { set arguments [lassign $arguments out] }
        --report  { set run 0 }
        default   { fail "unknown option '$option' (--benches LIST, --corners LIST, --runs DIR, --out FILE, --report)" }
    }
}
foreach name [concat $benches $corners] {
    if {![regexp {^\w+$} $name]} {
        fail "'$name' is not a bench or corner name"
    }
}
if {![llength $benches] || ![llength $corners]} {
    fail "no benches or no corners"
}

if {[catch {exec git rev-parse --short HEAD} revision]} {
    set revision "a tree outside git"
} else {
    set changed [catch {exec git diff --quiet HEAD -- spice bench signoff crossings}]
    set revision "commit $revision[expr {$changed ? " with uncommitted changes" : ""}]"
}

# RUNS

# signoff empties its --out folder, so the printed output goes to a log beside it.
proc launch {} {
    if {![llength $::queue]} {
        if {!$::active} {
            set ::done 1
        }
        return
    }
    set ::queue [lassign $::queue bench corner]
    set folder [file join $::runs $bench $corner]
    file delete -force $folder
    file mkdir [file dirname $folder]
    set log [open $folder.log w]
    set command [list signoff sim $::config $bench --corner $corner --samples 0 --out $folder -j 1]
    if {[catch {open |[concat $command {2>@1}] r} channel]} {
        puts $log $channel
        close $log
        puts "$bench $corner: not started, $channel"
        after idle launch
        return
    }
    incr ::active
    chan copy $channel $log -command [list finish $channel $log $bench $corner]
}

proc finish {channel log bench corner bytes {problem {}}} {
    close $log
    fconfigure $channel -blocking 1
    set ended "exit 0"
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - code
        set ended [expr {$kind eq "CHILDSTATUS" ? "exit $code" : $message}]
    }
    puts "$bench $corner: [join [concat [list $ended] $problem] {, }]"
    flush stdout
    incr ::active -1
    launch
}

if {$run} {
    set queue {}
    foreach bench $benches {
        foreach corner $corners {
            lappend queue $bench $corner
        }
    }
    set active 0
    set done 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        after idle launch
    }
    vwait done
}

# TABLES

# Rows of a table.md as signoff writes it, by row text: limit, worst, unit and status.
proc read_table {path} {
    if {![file isfile $path]} {
        error "no table.md"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
            || ![regexp {^(\|-+){8}\|$} [lindex $lines 1]]} {
        error "table.md has no row table"
    }

    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [split [string map {\\| \x00} $line] |]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "unreadable line in table.md: $line"
        }
        set cells [lmap cell [lrange $cells 1 end-1] {string trim [string map {\x00 |} $cell]}]
        lassign $cells text limit worst unit - - - status
        if {$text eq "" || $status eq ""
                || ([lindex [split $status] 0] in {met missed} && ![string is double -strict $worst])} {
            error "unreadable line in table.md: $line"
        }
        if {[dict exists $rows $text]} {
            error "row '$text' twice in table.md"
        }
        dict set rows $text [list $limit $worst $unit $status]
    }
    if {![dict size $rows]} {
        error "table.md has no rows"
    }
    return $rows
}

proc cell {text} {
    string map {| \\| * \\* ` \\`} $text
}

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach item $row {
            lappend lines [string trimright [expr {$first ? "   * - " : "     - "}][cell $item]]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# One table for a bench, with a run line and each row at each corner. A table that cannot be
# read, or a row that signoff did not judge, fails the run. A missed row is only a finding.
proc bench_table {bench failedName missesName} {
    upvar $failedName failed
    upvar $missesName misses

    set tables {}
    set texts {}
    set problems {}
    set found {}
    foreach corner $::corners {
        if {[catch {read_table [file join $::runs $bench $corner spec table.md]} rows]} {
            dict lappend problems $corner $rows
            continue
        }
        dict set tables $corner $rows
        foreach text [dict keys $rows] {
            if {$text ni $texts} {
                lappend texts $text
            }
        }
    }

    set body {}
    foreach text $texts {
        set line [list $text]
        set known {}
        foreach corner $::corners {
            if {![dict exists $tables $corner]} {
                lappend line "no table"
                continue
            }
            if {![dict exists $tables $corner $text]} {
                lappend line absent
                dict lappend problems $corner "row '$text' absent"
                continue
            }
            lassign [dict get $tables $corner $text] limit worst unit status
            # signoff leaves the unit out of a row it could not measure
            if {![llength $known] || ($worst ne "" && ![lindex $known 2])} {
                set known [list $limit $unit [expr {$worst ne ""}]]
            }
            switch -- [lindex [split $status] 0] {
                met {}
                missed {
                    dict lappend found $corner "$bench at $corner: $text, [string trim "$worst $unit"] ($limit), $status"
                }
                default {
                    dict lappend problems $corner "row '$text' $status"
                }
            }
            lappend line [expr {$worst eq "" ? $status : "$worst, $status"}]
        }
        lappend body [linsert $line 1 {*}[lrange $known 0 1]]
    }

    set line [list Run {} {}]
    foreach corner $::corners {
        if {[dict exists $found $corner]} {
            lappend misses {*}[dict get $found $corner]
        }
        if {[dict exists $problems $corner]} {
            dict set failed "$bench at $corner" [dict get $problems $corner]
            lappend line "failed: [join [dict get $problems $corner] {; }]"
        } else {
            lappend line ran
        }
    }
    list_table $bench [concat {Row Limit Unit} $::corners] [linsert $body 0 $line]
}

# NOTE

set failed {}
set misses {}
set tables {}
foreach bench $benches {
    lappend tables {*}[bench_table $bench failed misses]
}

set failures {}
dict for {key reasons} $failed {
    lappend failures "- $key: [join $reasons {; }]"
}
if {![llength $failures]} {
    set failures [list "Every run left a table that could be read, and signoff judged every row in it."]
}
set missed [lmap miss $misses {cell "- $miss"}]
if {![llength $missed]} {
    set missed [list "No row was missed."]
}

set command [join [concat {tclsh bench/crossings.tcl} $argv]]
set lines [list \
    ".. Generated by bench/crossings.tcl from the runs in $runs. Rerun `make crossings` rather than edit it." \
    "" \
    "Crossing runs" \
    "=============" \
    "" \
    "The locked corners pair the slow process with the cold low supply and the fast process with\
     the hot high supply. A crossing takes the process of one locked corner and the temperature,\
     supply or passives of another, where a block can fail although it passes at all three. We\
     run four:" \
    "" \
    "- ss_hot, the slow process at 70 C and 0.54 V with high resistors and capacitors. With a\
       fixed pair gate the input wells draw about five times the junction current of ff_hot here\
       (CADBAS plan review, Crossings)." \
    "- ff_low_supply, the fast process at 70 C and 0.54 V with low passives, which puts the hot\
       leakage on the low supply." \
    "- ss_passives_low, the slow process at 0 C and 0.54 V with low resistors and capacitors." \
    "- ff_passives_high, the fast process at 70 C and 0.66 V with high resistors and capacitors." \
    "" \
    "Every bench runs once at each crossing, outside CI, through `signoff sim` on a configuration\
     that includes the project's own and adds only these corners. The runs take no mismatch\
     samples, so signoff leaves the mismatch rows out. Each table below is read from the\
     table.md that signoff left in the run's folder ($runs/BENCH/CROSSING/spec), and what the run\
     printed is kept beside that folder in CROSSING.log." \
    "" \
    "The figures come from the netlists as signoff used them. The OTA (cadbas_ota) is simulated\
     as its extracted layout and the cells without a layout as their schematics. Each status is\
     signoff's own, and \"on the schematic\" in it means that one or more cells of the bench ran\
     as schematics." \
    "" \
    "A run that left no table.md, or whose table cannot be read, has failed, and so has a run\
     with a row that signoff could not judge. A missed row is a finding at that crossing, not a\
     failure of the run. Note that `signoff sim` judges every row at each crossing, including a\
     row that the configuration holds at fewer corners. Such a row binds at a crossing only where\
     the crossing shares the condition that the row's reason gives." \
    "" \
    "The tables below were made by the following command, on $revision:" \
    "" \
    ".. code-block:: sh" \
    "" \
    "   $command" \
    "" \
    "Failed runs" \
    "-----------" \
    "" \
    {*}[lmap line $failures {cell $line}] \
    "" \
    "Missed rows" \
    "-----------" \
    "" \
    {*}$missed \
    "" \
    "Results" \
    "-------" \
    "" \
    {*}$tables]

set channel [open $out w]
puts -nonewline $channel [join $lines \n]
close $channel

puts "$out: [dict size $failed] failed runs, [llength $misses] missed rows"
exit [expr {[dict size $failed] > 0}]
