set root [file dirname [file dirname [file normalize [info script]]]]

# REPORT PARSING

proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The flow's metrics files are flat JSON objects with one "key": value pair a line. A check
# that runs twice in one stage writes its key twice (the antenna check after routing does), and
# the last value is the final one, as for a JSON reader.
proc metric {text key} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*"([^"]+)"\s*:\s*(.*?)\s*,?\s*$} $line -> name value]} {
            continue
        }
        if {$name ne $key} {
            continue
        }
        if {![string is double -strict $value]} {
            error "unreadable metric $key: [string trim $line]"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "missing metric $key"
    }
    return [lindex $values end]
}

proc count_metric {text key} {
    set value [metric $text $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "metric $key is not a count: $value"
    }
    return $value
}

# Detailed-routing DRC violations plus nets that still break the antenna rule after routing
proc route_violations {text} {
    expr {[count_metric $text detailedroute__route__drc_errors]
          + [count_metric $text detailedroute__antenna__violating__nets]}
}

# The count that the flow's KLayout DRC step writes beside its marker database
proc drc_count {text} {
    set value [string trim $text]
    if {![string is integer -strict $value] || $value < 0} {
        error "unreadable DRC count: '$value'"
    }
    return $value
}

# Slacks of every path of one type (max or min) in an OpenSTA report_checks listing
proc path_slacks {text type} {
    set slacks {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> current]} {
            continue
        }
        if {![string match {*slack (*} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
            || ![string is double -strict $value]} {
            error "unreadable slack line: [string trim $line]"
        }
        if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
            error "slack sign contradicts its state: [string trim $line]"
        }
        if {$current eq ""} {
            error "slack without a path type: [string trim $line]"
        }
        if {$current eq $type} {
            lappend slacks $value
        }
    }
    return $slacks
}

proc worst_slack {text type} {
    set slacks [path_slacks $text $type]
    if {![llength $slacks]} {
        error "no $type paths in the report"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Values of the print-NAME targets of the flow's makefile
proc make_variables {text names} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value] && $name in $names} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "flow variable $name is not set"
        }
    }
    return $values
}

# FLOW RUN

proc run_flow {config run} {
    global env

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set env(TMPDIR) /tmp
    if {![info exists env(NUM_CORES)]} {
        set env(NUM_CORES) 2
    }

    # A make above this script would hand its flags and job server down to the flow's own make.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }

    # Stages left from an earlier run would be taken as up to date.
    file mkdir $run
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }
    cd $run

    set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$run FLOW_VARIANT=base]
    set log [file join $run flow.log]
    set start [clock seconds]
    if {[catch {exec {*}$make finish >& $log}]} {
        error "the flow failed, see $log"
    }

    # The router checks its own rules only, so the final GDS also goes through the kit's
    # KLayout deck.
    set drc_log [file join $run drc.log]
    if {[catch {exec {*}$make drc >& $drc_log}]} {
        error "the flow's DRC failed, see $drc_log"
    }
    set minutes [expr {([clock seconds] - $start) / 60.0}]

    set names {DESIGN_NAME CORNERS SDC_FILE RESULTS_DIR LOG_DIR REPORTS_DIR}
    set printed [exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1]
    set flow [make_variables $printed $names]
    set corners [dict get $flow CORNERS]
    if {"slow" ni $corners || "fast" ni $corners} {
        error "the flow has corners $corners, not slow and fast"
    }
    set names [lmap corner $corners {string cat [string toupper $corner] _LIB_FILES}]
    set printed [exec {*}$make {*}[lmap name $names {string cat print- $name}] 2>@1]
    set flow [dict merge $flow [make_variables $printed $names]]
    dict set flow minutes $minutes
    return $flow
}

# CORNER TIMING
# The final metrics hold only the worst slack over both corners, so OpenSTA times the routed
# netlist once per corner with the committed SDC. Both corners read the flow's one SPEF, which
# OpenRCX extracts at nominal RC.

proc time_corner {flow corner run} {
    set results [dict get $flow RESULTS_DIR]
    set report [file join $run sta_$corner.rpt]
    set script [file join $run sta_$corner.tcl]
    set log [file join $run sta_$corner.log]
    file delete $report

    set libraries {}
    foreach library [dict get $flow [string toupper $corner]_LIB_FILES] {
        lappend libraries [list read_liberty $library]
    }
    set body [string map [list \
        @NETLIST@ [list [file join $results 6_final.v]] \
        @DESIGN@ [list [dict get $flow DESIGN_NAME]] \
        @SPEF@ [list [file join $results 6_final.spef]] \
        @SDC@ [list [dict get $flow SDC_FILE]] \
        @REPORT@ [list $report]] {
read_verilog @NETLIST@
link_design @DESIGN@
read_spef @SPEF@
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# every port timed
foreach port [all_inputs -no_clocks] {
    if {![llength [find_timing_paths -from $port]]} {
        error "no timed path from [get_full_name $port]"
    }
}
foreach port [all_outputs] {
    if {![llength [find_timing_paths -to $port]]} {
        error "no timed path to [get_full_name $port]"
    }
}

report_checks -path_delay min_max -group_path_count 1000 -digits 4 > @REPORT@
}]

    set channel [open $script w]
    puts $channel "# Generated by flow/flow.tcl for the $corner corner"
    puts $channel [join $libraries \n]
    puts -nonewline $channel $body
    close $channel

    if {[catch {exec sta -no_init -no_splash -exit $script >& $log}]} {
        error "OpenSTA failed at the $corner corner, see $log"
    }
    return [read_report $report]
}

# FIGURES

proc main {} {
    global env root

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }
    set flow [run_flow [file join $root flow config.mk] $run]

    set route [read_report [file join [dict get $flow LOG_DIR] 5_2_route.json]]
    set finish [read_report [file join [dict get $flow LOG_DIR] 6_report.json]]
    set drc [drc_count [read_report [file join [dict get $flow REPORTS_DIR] 6_drc_count.rpt]]]
    set violations [expr {[route_violations $route] + $drc}]
    set setup [worst_slack [time_corner $flow slow $run] max]
    set hold [worst_slack [time_corner $flow fast $run] min]
    set area [metric $finish finish__design__die__area]
    set cells [count_metric $finish finish__design__instance__count__stdcell]

    puts "violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts [format "flow: %.0f um2 die, %d cells, %.1f minutes" $area $cells [dict get $flow minutes]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
