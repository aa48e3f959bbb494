proc fail {message} {
    puts stderr "crossings: $message"
    exit 2
}

# BENCHES, SHORTEST FIRST FOR EACH BLOCK

set benches {
    op        bias
    ota_ac    OTA
    pr_iv     pseudo-resistor
    avg_sq    averager
    slicer_dt slicer
    stb1      {stage 1}
    stb2      {stage 2}
    chan_ac   channel
    chips     {whole circuit}
    startup   {whole circuit from a cold supply}
}

# Decks that may not be written yet. A missing deck is listed as a failure at every crossing.
set decks {startup bench/startup.sp}

# CONFIGURATION FILES

# Reads the [[corner]] and [[spec]] tables of a configuration and of the files it
# includes, one key a line, as the project writes them. Include paths are relative to the
# project's root, which is the working directory.
proc read_config {path {found {}}} {
    if {![dict size $found]} {
        set found [dict create corners {} rows {}]
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set table {}
    set entry {}
    foreach line [concat $lines {{[end]}}] {
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> header]} {
            if {$table in {corner spec} && [dict exists $entry name]} {
                set key [dict get {corner corners spec rows} $table]
                dict set found $key [dict get $entry name] $entry
            }
            set table $header
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [regexp -all -inline {[^",\s]+} $items]
        }
        if {$table eq "" && $key eq "include"} {
            foreach included $value {
                set found [read_config $included $found]
            }
        } elseif {$table ne ""} {
            dict set entry $key $value
        }
    }
    return $found
}

# SIGNOFF SIM OUTPUT

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# One run of `signoff sim CONFIG BENCH --corner CORNER`, from its output and its exit code (an
# integer, or "missing" with the reason in the output). Any problem makes the run a failure.
proc parse_run {bench corner output code} {
    set run [dict create figures {} rows {} problems {}]
    if {$code eq "missing"} {
        dict set run status "missing: [string trim $output]"
        return $run
    }
    if {![string is integer -strict $code]} {
        dict set run status "crashed: $code"
        return $run
    }

    set seen 0
    foreach line [split $output \n] {
        if {[regexp "^[list $bench $corner]: (.*)\$" $line -> text]} {
            incr seen
            foreach pair [split $text ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict lappend run problems "unparsed figure '[string trim $pair]'"
                    continue
                }
                if {![is_number $value]} {
                    dict lappend run problems "$name is not a number ($value)"
                    continue
                }
                dict set run figures $name $value
            }
        } elseif {[string match "row *" $line]} {
            if {![regexp {^row (\w+), ([^:]+): (.*) at ([^\s,]+)(, .*)?$} $line -> name status detail at]
                    || $at ne $corner} {
                dict lappend run problems "unparsed row line '$line'"
                continue
            }
            dict set run rows $name [list $status $detail]
        }
    }

    # signoff sim exits with 1 when a row is missed, so that alone is no failure of the run.
    set missed 0
    foreach judged [dict values [dict get $run rows]] {
        if {[lindex $judged 0 0] ne "met"} {
            incr missed
        }
    }
    if {$code != 0 && !($code == 1 && $missed)} {
        set message [lindex [lsearch -all -inline -regexp [split $output \n] {\S}] end]
        dict set run status "failed, exit $code: $message"
    } elseif {$seen != 1} {
        dict set run status "failed: $seen lines of figures"
    } elseif {[llength [dict get $run problems]]} {
        dict set run status "failed: [join [dict get $run problems] {; }]"
    } else {
        dict set run status ran
    }
    return $run
}

proc read_run {logs bench corner} {
    set stem [file join $logs $bench $corner]
    if {![file exists $stem.exit]} {
        return [dict create status "not run" figures {} rows {} problems {}]
    }
    set output ""
    if {[file exists $stem.log]} {
        set channel [open $stem.log r]
        set output [read $channel]
        close $channel
    }
    set channel [open $stem.exit r]
    set code [string trim [read $channel]]
    close $channel
    parse_run $bench $corner $output $code
}

# TABLES

proc cell {text} {
    string map {| \\| * \\* ` \\`} $text
}

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach item $row {
            lappend lines [expr {$first ? "   * - " : "     - "}][cell $item]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# One table for a bench: its run status, the figures of its rows and every other figure it
# printed, then its rows. Failures are counted in the caller's tally and listed in its findings.
proc bench_table {bench label crossings runs config tallyName findingsName} {
    upvar $tallyName tally
    upvar $findingsName findings

    set rows {}
    set figures {}
    dict for {name entry} [dict get $config rows] {
        if {![dict exists $entry figure]} {
            continue
        }
        lassign [split [dict get $entry figure] .] figure_bench figure
        if {$figure_bench eq $bench} {
            lappend rows $name
            if {$figure ni $figures} {
                lappend figures $figure
            }
        }
    }
    foreach corner $crossings {
        foreach figure [dict keys [dict get $runs $corner figures]] {
            if {$figure ni $figures} {
                lappend figures $figure
            }
        }
        foreach name [dict keys [dict get $runs $corner rows]] {
            if {$name ni $rows} {
                lappend rows $name
            }
        }
    }

    set body {}
    set line run
    foreach corner $crossings {
        set status [dict get $runs $corner status]
        if {$status ne "ran"} {
            dict incr tally failed_runs
            lappend findings "$bench at $corner: $status"
        }
        lappend line $status
    }
    lappend body $line

    foreach figure $figures {
        set line [list $figure]
        foreach corner $crossings {
            set values [dict get $runs $corner figures]
            if {[dict exists $values $figure]} {
                lappend line [dict get $values $figure]
            } else {
                lappend line missing
                dict incr tally missing_figures
                lappend findings "$bench at $corner: $figure missing"
            }
        }
        lappend body $line
    }

    foreach name $rows {
        set held {}
        if {[dict exists $config rows $name corners]} {
            set held " (held at [join [dict get $config rows $name corners] {, }] only)"
        }
        set line [list "row $name"]
        foreach corner $crossings {
            set judged [dict get $runs $corner rows]
            if {![dict exists $judged $name]} {
                lappend line "not judged"
                dict incr tally unjudged_rows
                lappend findings "$bench at $corner: row $name not judged"
                continue
            }
            lassign [dict get $judged $name] status detail
            set word [lindex $status 0]
            if {$word ni {met missed}} {
                set word $status
            }
            if {$word ne "met"} {
                dict incr tally missed_rows
                lappend findings "$bench at $corner: row $name $word$held, $detail"
            }
            lappend line "$word$held"
        }
        lappend body $line
    }

    list_table "$bench ($label)" [concat {{Figure or row}} $crossings] $body
}

# NOTE

proc corner_table {config crossings} {
    set body {}
    foreach name $crossings {
        set corner [dict get $config corners $name]
        set line [list $name]
        foreach key {process vdd temp res cap} {
            lappend line [expr {[dict exists $corner $key] ? [dict get $corner $key] : "kit default"}]
        }
        lappend body $line
    }
    list_table "Crossings" {Crossing Process {Supply (V)} {Temperature (C)} Resistors Capacitors} $body
}

proc write_note {path config crossings logs command revision tallyName} {
    upvar $tallyName tally
    set tables {}
    set findings {}
    foreach {bench label} $::benches {
        set runs {}
        foreach corner $crossings {
            dict set runs $corner [read_run $logs $bench $corner]
        }
        lappend tables {*}[bench_table $bench $label $crossings $runs $config tally findings]
    }
    if {[llength $findings]} {
        set findings [lmap finding $findings {cell "- $finding"}]
    } else {
        set findings [list "Every run ran and every row was met."]
    }

    set lines [list \
        ".. Generated by bench/crossings.tcl from the runs in $logs. Rerun `make crossings` rather than edit it." \
        "" \
        "Crossing runs" \
        "=============" \
        "" \
        "The locked corners pair the slow process with the cold low supply and the fast process with\
         the hot high supply. A crossing takes the process of one locked corner and the\
         temperature, supply or passives of another, where a block can fail although it passes at\
         all three. We run four:" \
        "" \
        "- ss_hot, the slow process at 70 C and 0.54 V. With a fixed pair gate the input wells draw\
           about five times the junction current of ff_hot here (CADBAS plan review, Crossings)." \
        "- ff_low_supply, the fast process at 70 C and 0.54 V, which puts the hot leakage on the low\
           supply." \
        "- ss_passives_low and ff_passives_high, the passives against the transistors: slow\
           transistors with low resistors and capacitors, and fast transistors with high ones." \
        "" \
        {*}[corner_table $config $crossings] \
        "Each block's shortest bench and the whole circuit run once at each crossing, outside CI,\
         through `signoff sim` on a configuration that includes the project's own and adds only\
         these corners. The tables give each figure as printed and each row as signoff judged\
         it. A run that fails, crashes, prints no figures or was never made is listed as a\
         failure, a figure that a run did not print is marked missing, and a row that was not\
         printed is marked not judged. The runs take no mismatch samples, so the mismatch rows\
         are not judged here." \
        "" \
        "Note that `signoff sim` judges every row at every corner it runs. A row that the\
         configuration holds at fewer corners is marked with them, and binds at a crossing only\
         where the crossing shares the condition that the row's reason gives." \
        "" \
        "The tables below were made by the following command, on $revision:" \
        "" \
        ".. code-block:: sh" \
        "" \
        "   $command" \
        "" \
        "Failures and missed rows" \
        "------------------------" \
        "" \
        {*}$findings \
        "" \
        "Results" \
        "-------" \
        "" \
        {*}$tables]

    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# RUNS

proc launch {bench} {
    set corner [lindex [dict get $::waiting $bench] 0]
    dict set ::waiting $bench [lrange [dict get $::waiting $bench] 1 end]
    set stem [file join $::logs $bench $corner]
    file mkdir [file dirname $stem]

    if {[dict exists $::decks $bench] && ![file exists [dict get $::decks $bench]]} {
        finish $bench $corner "[dict get $::decks $bench] does not exist" missing
        return
    }
    set command [list signoff sim $::config_path $bench --corner $corner --samples 0]
    if {[catch {open "|$command 2>@1" r} channel]} {
        finish $bench $corner $channel "could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list collect $channel $bench $corner]
}

proc collect {channel bench corner} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code "[lindex $error 0] $message"
        }
    }
    set text $::output($channel)
    unset ::output($channel)
    finish $bench $corner $text $code
}

# The next corner of the same bench starts only now, because runs of one bench share its folder
# under build/signoff.
proc finish {bench corner text code} {
    set stem [file join $::logs $bench $corner]
    foreach {suffix content} [list log $text exit $code] {
        set channel [open $stem.$suffix w]
        puts -nonewline $channel $content
        close $channel
    }
    puts "$bench $corner: [dict get [parse_run $bench $corner $text $code] status]"
    flush stdout

    if {[llength [dict get $::waiting $bench]]} {
        after idle [list launch $bench]
        return
    }
    incr ::active -1
    if {[llength $::queue]} {
        set next [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        incr ::active
        after idle [list launch $next]
    } elseif {!$::active} {
        set ::done 1
    }
}

# ARGUMENTS

set config_path crossings/cadbas_crossings.toml
set logs build/crossings
set out doc/crossings.rst
set jobs 2
set run 1
set crossings {ss_hot ff_low_supply ss_passives_low ff_passives_high}

set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --config  { set arguments [lassign $arguments config_path] }
        --logs    { set arguments [lassign $arguments logs] }
        --out     { set arguments [lassign $arguments out] }
        --jobs    { set arguments [lassign $arguments jobs] }
        --benches { set arguments [lassign $arguments chosen] }
        --report  { set run 0 }
        default   { fail "unknown option '$option' (--config FILE, --logs DIR, --out FILE, --jobs N,\
                          --benches LIST, --report)" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
    fail "--jobs must be 1 to 4, not '$jobs'"
}
if {[info exists chosen]} {
    set kept {}
    foreach bench $chosen {
        set index [lsearch -exact $benches $bench]
        if {$index < 0 || $index % 2} {
            fail "no crossing bench '$bench'"
        }
        lappend kept $bench [lindex $benches $index+1]
    }
    set benches $kept
}

set config [read_config $config_path]
foreach corner $crossings {
    if {![dict exists $config corners $corner]} {
        fail "$config_path has no corner $corner"
    }
}

set command "tclsh bench/crossings.tcl --config $config_path --logs $logs --out $out"
if {[info exists chosen]} {
    append command " --benches [list $chosen]"
}
if {$run} {
    # The whole-circuit benches go first, because each of their runs takes minutes.
    set waiting {}
    set queue {}
    foreach bench {chips startup op ota_ac pr_iv avg_sq slicer_dt stb1 stb2 chan_ac} {
        if {[dict exists $benches $bench]} {
            file delete -force [file join $logs $bench]
            dict set waiting $bench $crossings
            lappend queue $bench
        }
    }
    set active 0
    set done 0
    while {$active < $jobs && [llength $queue]} {
        set queue [lassign $queue bench]
        incr active
        after idle [list launch $bench]
    }
    vwait done
    append command " --jobs $jobs"
} else {
    append command " --report"
}

if {[catch {exec git rev-parse --short HEAD} revision]} {
    set revision "a tree outside git"
} else {
    set changed [catch {exec git diff --quiet HEAD -- spice bench signoff crossings}]
    set revision "commit $revision[expr {$changed ? " with uncommitted changes" : ""}]"
}

set tally [dict create failed_runs 0 missing_figures 0 missed_rows 0 unjudged_rows 0]
write_note $out $config $crossings $logs $command $revision tally
puts [format "%s: %d failed runs, %d missing figures, %d rows missed, %d rows not judged" \
          $out {*}[dict values $tally]]
exit [expr {[tcl::mathop::+ {*}[dict values $tally]] > 0}]
