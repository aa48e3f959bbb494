package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench chips_source.tcl]
set include [file join $root bench chips_source.inc]

# GENERATED FILES
# The generator runs on a copy in a scratch folder, so the checkout is never rewritten by the test.
# The file is held both to the working tree and to the last commit, because make regenerates the
# working copy before the tests run.
proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc generated {script output} {
    set folder [makeDirectory generated_[file rootname $output]]
    file copy -force $script $folder
    set result [run_script [file join $folder [file tail $script]]]
    if {[dict get $result status] != 0} {
        return "generator failed: [dict get $result errors]"
    }
    read_file [file join $folder $output]
}

proc committed {relative} {
    if {[catch {exec git -C $::root show HEAD:$relative} text]} {
        return "not in the last commit: $text"
    }
    return "$text\n"
}

# PWL READER
proc source_points {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^\+\s+(\S+)\s+(\S+)$} $line -> time value]} {
            lappend points $time $value
        }
    }
    return $points
}

proc level_at {points t} {
    set previous_time 0.0
    set previous_value [lindex $points 1]
    foreach {time value} $points {
        if {$time >= $t} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($t - $previous_time)/($time - $previous_time)*($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

proc judged_pattern {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {name = "chips".*?--pattern ([01]+)[^01]} $text -> pattern]} {
        return {}
    }
    return $pattern
}

# PATTERN

test source-1.1 {the judge's pattern in the configuration is the generator's chip list} -body {
    set result [run_script $script --pattern]
    list [dict get $result status] [dict get $result output] \
         [expr {[judged_pattern [file join $root signoff cadbas.toml]] eq [dict get $result output]}]
} -result {0 10011010010110011010100101011001 1}

# Patterns given to the judge by a bench, in the configuration's order
proc bench_patterns {bench} {
    set channel [open [file join $::root signoff cadbas.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp "name = \"$bench\"\n\[^\n\]*\npost = (\[^\n\]+)" $text -> post]} {
        return {}
    }
    lmap match [regexp -all -inline -- {--pattern [01]+} $post] {lindex $match 1}
}

test source-1.3 {the start-up judge's pattern in the configuration is the preamble and the chips} -body {
    set burst [dict get [run_script $script --burst] output]
    list $burst [expr {[bench_patterns startup] eq [list $burst]}]
} -result {1010101010011010010110011010100101011001 1}

test source-1.4 {the range, overload and brown-out judges' patterns are the preamble and the chips} -body {
    set burst [dict get [run_script $script --burst] output]
    lmap bench {range_10mv range_50mv overload brownout} {expr {[bench_patterns $bench] eq [list $burst]}}
} -result {1 1 1 1}

test source-1.5 {the burst is the preamble ahead of the chip list} -body {
    set burst [dict get [run_script $script --burst] output]
    expr {$burst eq "10101010[dict get [run_script $script --pattern] output]"}
} -result 1

test source-1.2 {Manchester coding puts 1 as 10, so a bit and its two chips never swap} -body {
    string range [dict get [run_script $script --pattern] output] 0 5
} -result {100110}

# WAVEFORM

test source-2.1 {the committed source is what the generator writes} -body {
    set fresh [generated $script chips_source.inc]
    list [expr {$fresh eq [read_file $include]}] [expr {$fresh eq [committed bench/chips_source.inc]}]
} -result {1 1}

test source-2.2 {idle, preamble and chips sit 1 mV above the carrier-off level at each chip centre} -body {
    set points [source_points $include]
    set expected 00000010101010[dict get [run_script $script --pattern] output]
    set found {}
    for {set k 0} {$k < [string length $expected]} {incr k} {
        set centre [expr {($k + 0.5)*0.5e-3}]
        set step [expr {[level_at $points $centre] - 0.3}]
        if {abs($step - 1e-3) < 1e-5} {
            append found 1
        } elseif {abs($step) < 1e-5} {
            append found 0
        } else {
            append found ?
        }
    }
    expr {$found eq $expected ? "ok" : $found}
} -result ok

test source-2.3 {edges take 20 us} -body {
    set points [source_points $include]
    list [near [level_at $points 3.01e-3] 0.3005 1e-6] [near [level_at $points 3.02e-3] 0.301 1e-6]
} -result {ok ok}

# INTEGRATION
# Every whole-circuit transient deck, in which the StrongARM latch decides, integrates with Gear's
# rule. A deck that leaves the option out, names another method, or still includes step marks is
# reported.
proc integration_fault {path} {
    set text [read_file $path]
    set methods [regexp -all -inline -line {^\.options? .*method=(\S+)} $text]
    if {[llength $methods] == 0} {
        return "no method"
    }
    if {[lsort -unique [lmap {- method} $methods {string tolower $method}]] ne "gear"} {
        return "not gear"
    }
    if {[regexp -line {^\.include .*chips_steps} $text]} {
        return "step marks"
    }
    return {}
}

# The decks are found, not listed: every deck under bench/ and model/ that includes the whole
# circuit and runs a transient. The eight known ones must be among them, so a search that finds
# nothing cannot pass.
proc whole_circuit_decks {} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $::root bench/*.sp model/*.sp]] {
        set text [read_file $path]
        if {[regexp -line {^\.include \$ROOT/spice/cadbas\.spice$} $text] && [regexp -line {^tran } $text]} {
            lappend found [string range $path [string length $::root/] end]
        }
    }
    return $found
}

test steps-1.0 {the search finds every known whole-circuit deck} -body {
    set found [whole_circuit_decks]
    lmap deck {bench/chips.sp bench/startup.sp bench/range_10mv.sp bench/range_50mv.sp
               bench/overload.sp bench/supply_step.sp bench/brownout.sp model/kick.sp} {expr {$deck in $found}}
} -result {1 1 1 1 1 1 1 1}

test steps-1.1 {every whole-circuit transient deck integrates with Gear's rule, without marks} -body {
    set bad {}
    foreach deck [whole_circuit_decks] {
        set fault [integration_fault [file join $root $deck]]
        if {$fault ne ""} {
            lappend bad "$deck $fault"
        }
    }
    set bad
} -result {}

test steps-1.2 {a deck without the option, with the trapezoidal rule or with marks is caught} -body {
    set none [makeFile "tran 0.5u 1m" no_method.sp]
    set trap [makeFile ".option method=trap\ntran 0.5u 1m" trap.sp]
    set marks [makeFile ".option method=gear\n.include \$ROOT/bench/chips_steps.inc" marks.sp]
    set both [makeFile ".option method=gear\n.options reltol=1e-4 method=trap" both.sp]
    set good [makeFile ".option method=gear\ntran 0.5u 1m" good.sp]
    list [integration_fault $none] [integration_fault $trap] [integration_fault $marks] \
         [integration_fault $both] [integration_fault $good]
} -result {{no method} {not gear} {step marks} {not gear} {}}

# START-UP SOURCE

set startup [file join $root bench startup_source.inc]

test source-4.1 {the committed start-up source is what the generator writes} -body {
    set fresh [generated $script startup_source.inc]
    list [expr {$fresh eq [read_file $startup]}] [expr {$fresh eq [committed bench/startup_source.inc]}]
} -result {1 1}

test source-4.2 {the carrier-off level ramps from 0 V with the supply in 10 us} -body {
    set points [source_points $startup]
    list [near [level_at $points 0] 0.0 1e-9] [near [level_at $points 5e-6] 0.15 1e-6] \
         [near [level_at $points 10e-6] 0.3 1e-9] [near [level_at $points 5e-3] 0.3 1e-9]
} -result {ok ok ok ok}

test source-4.3 {after 10 ms of idle the preamble and chips sit 1 mV above the carrier-off level} -body {
    set points [source_points $startup]
    set expected [string repeat 0 20]10101010[dict get [run_script $script --pattern] output]
    set found {}
    for {set k 0} {$k < [string length $expected]} {incr k} {
        set step [expr {[level_at $points [expr {($k + 0.5)*0.5e-3}]] - 0.3}]
        if {abs($step - 1e-3) < 1e-5} {
            append found 1
        } elseif {abs($step) < 1e-5} {
            append found 0
        } else {
            append found ?
        }
    }
    expr {$found eq $expected ? "ok" : $found}
} -result ok

# RANGE AND OVERLOAD SOURCES
# Each chip is read at its centre, and each level is held to the step it names.

proc pwl_block {path device} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set inside 0
    foreach line $lines {
        if {[regexp {^(\S+) \S+ 0 pwl\($} $line -> name]} {
            set inside [expr {$name eq $device}]
        } elseif {$inside && [regexp {^\+\s+(\S+)\s+(\S+)$} $line -> time value]} {
            lappend points $time $value
        }
    }
    return $points
}

proc chip_levels {points first size count} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        set step [expr {[level_at $points [expr {$first + ($k + 0.5)*0.5e-3}]] - 0.3}]
        if {abs($step - $size) < 1e-5} {
            append found 1
        } elseif {abs($step) < 1e-5} {
            append found 0
        } else {
            append found ?
        }
    }
    return $found
}

set range [file join $root bench range_source.inc]
set overload [file join $root bench overload_source.inc]
set brownout [file join $root bench brownout_source.inc]

test source-5.1 {the committed range, overload and brown-out sources are what the generator writes} -body {
    set result {}
    foreach path [list $range $overload $brownout] {
        set name [file tail $path]
        set fresh [generated $script $name]
        lappend result [expr {$fresh eq [read_file $path]}] [expr {$fresh eq [committed bench/$name]}]
    }
    return $result
} -result {1 1 1 1 1 1}

test source-5.2 {each source names its generator in its first line} -body {
    lmap path [list $include $startup $range $overload $brownout] {
        set channel [open $path r]
        set line [gets $channel]
        close $channel
        string match "\\* Generated by bench/chips_source.tcl: *" $line
    }
} -result {1 1 1 1 1}

test source-5.3 {range: idle, preamble and chips at 10 mV on vdet10 and at 50 mV on vdet50} -body {
    set expected 000000[dict get [run_script $script --burst] output]
    list [string equal [chip_levels [pwl_block $range vdet10] 0 10e-3 46] $expected] \
         [string equal [chip_levels [pwl_block $range vdet50] 0 50e-3 46] $expected]
} -result {1 1}

test source-5.4 {range: the two steps are not swapped or halved} -body {
    set t [expr {3.25e-3}]
    list [near [level_at [pwl_block $range vdet10] $t] 0.31 1e-9] [near [level_at [pwl_block $range vdet50] $t] 0.35 1e-9]
} -result {ok ok}

test source-5.5 {overload: the detector's own level is idle until 23 ms, the deck adds the carrier} -body {
    set points [pwl_block $overload vdet]
    list [near [level_at $points 0] 0.3 1e-9] [near [level_at $points 3.02e-3] 0.3 1e-9] \
         [near [level_at $points 13.02e-3] 0.3 1e-9] [near [level_at $points 22.99e-3] 0.3 1e-9]
} -result {ok ok ok ok}

test source-5.6 {overload: preamble and chips at 1 mV from 23 ms} -body {
    set found [chip_levels [pwl_block $overload vdet] 23e-3 1e-3 40]
    expr {$found eq [dict get [run_script $script --burst] output] ? "ok" : $found}
} -result ok

test source-5.8 {brown-out: the level ramps up, falls at 14.98 ms and is back at 16 ms, in 10 us each} -body {
    set points [pwl_block $brownout vdet]
    list [near [level_at $points 5e-6] 0.15 1e-6] [near [level_at $points 14.9e-3] 0.3 1e-9] \
         [near [level_at $points 14.985e-3] 0.15 1e-6] [near [level_at $points 15.5e-3] 0.0 1e-9] \
         [near [level_at $points 15.995e-3] 0.15 1e-6] [near [level_at $points 20e-3] 0.3 1e-9]
} -result {ok ok ok ok ok ok}

test source-5.9 {brown-out: preamble and chips at 1 mV from 26 ms, 10 ms after the supply is back} -body {
    set found [chip_levels [pwl_block $brownout vdet] 26e-3 1e-3 40]
    list [expr {$found eq [dict get [run_script $script --burst] output] ? "ok" : $found}] \
         [chip_levels [pwl_block $brownout vdet] 24e-3 1e-3 4]
} -result {ok 0000}

# OVERLOAD CARRIER
# The overload deck lays its carrier on the detector's level in series with the source, so a
# deck that leaves it out of the path to the 100 kOhm, or sets other defaults, is reported.
proc carrier_fault {path} {
    set text [read_file $path]
    foreach {name value} {carrier 50m carrier_edge 20u} {
        if {![regexp -line "^\\.param $name = (\\S+)\$" $text -> found]} {
            return "no $name parameter"
        }
        if {$found ne $value} {
            return "$name is $found"
        }
    }
    set points {0 0 3m 0 {3m + carrier_edge} {carrier} 13m {carrier} {13m + carrier_edge} 0}
    if {![regexp -line {^vcar (\S+) (\S+) pwl\((.*)\)$} $text -> plus minus found] || $found ne $points} {
        return "no carrier from 3 ms to 13 ms"
    }
    if {$minus ne "det" || ![regexp -line "^rdet $plus in 100k\$" $text]} {
        return "carrier not between the detector and its 100 kOhm"
    }
    return {}
}

test source-6.1 {the overload deck puts its carrier between the detector and its 100 kOhm} -body {
    carrier_fault [file join $root bench overload.sp]
} -result {}

test source-6.2 {a deck that bypasses, stretches or weakens the carrier is caught} -body {
    set deck [read_file [file join $root bench overload.sp]]
    set bypass [makeFile [string map {"rdet car in 100k" "rdet det in 100k"} $deck] bypass.sp]
    set late [makeFile [string map {"13m {carrier}" "23m {carrier}"} $deck] late.sp]
    set weak [makeFile [string map {".param carrier = 50m" ".param carrier = 5m"} $deck] weak.sp]
    set none [makeFile [string map {".param carrier_edge = 20u" ""} $deck] none.sp]
    list [carrier_fault $bypass] [carrier_fault $late] [carrier_fault $weak] [carrier_fault $none]
} -result {{carrier not between the detector and its 100 kOhm} {no carrier from 3 ms to 13 ms} {carrier is 5m} {no carrier_edge parameter}}

test source-5.7 {a device that is not in the file has no points} -body {
    pwl_block $range vdet
} -result {}

# ARGUMENTS

test source-3.1 {an unknown option is refused} -body {
    refused [run_script $script --chips]
} -result {1 {} 1}

test source-3.2 {two options together are refused} -body {
    refused [run_script $script --pattern --burst]
} -result {1 {} 1}

cleanupTests
