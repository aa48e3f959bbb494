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

test source-1.4 {the range and overload judges' patterns are the preamble and the chips} -body {
    set burst [dict get [run_script $script --burst] output]
    lmap bench {range_10mv range_50mv overload} {expr {[bench_patterns $bench] eq [list $burst]}}
} -result {1 1 1}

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

# TIME-STEP MARKS

proc seconds {text} {
    if {![regexp {^(\d+)n$} $text -> count]} {
        error "'$text' is not a whole number of ns"
    }
    expr {$count*1e-9}
}

# Every mark line must parse, so a garbled one cannot drop its breakpoints unnoticed.
proc mark_corners {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners {}
    foreach line [split $text \n] {
        if {![string match vmark* $line]} {
            continue
        }
        if {[regexp {^vmarkend mark0 0 0$} $line]} {
            continue
        }
        if {![regexp {^vmark\d+ \S+ \S+ pulse\(0 1m \{marks_from \+ (\S+)\} (\S+) (\S+) (\S+) \{marks_period\}\)$} $line -> delay rise width fall]} {
            error "unparsed mark: $line"
        }
        lassign [lmap value [list $delay $rise $width $fall] {seconds $value}] delay rise width fall
        lappend corners $delay [expr {$delay + $rise}] [expr {$delay + $rise + $width}] \
            [expr {$delay + $rise + $width + $fall}]
    }
    lsort -real $corners
}

proc largest_gap {corners from to} {
    set gap 0.0
    set previous $from
    foreach corner $corners {
        if {$corner < $from || $corner > $to} {
            continue
        }
        set gap [expr {max($gap, $corner - $previous)}]
        set previous $corner
    }
    expr {max($gap, $to - $previous)}
}

proc gap_at {corners t} {
    set previous {}
    foreach corner $corners {
        if {$corner > $t} {
            if {$previous eq ""} {
                return {}
            }
            return [expr {$corner - $previous}]
        }
        set previous $corner
    }
    return {}
}

set steps_script [file join $root bench chips_steps.tcl]
set steps_include [file join $root bench chips_steps.inc]

test steps-1.1 {the committed marks are what the generator writes} -body {
    set fresh [generated $steps_script chips_steps.inc]
    list [expr {$fresh eq [read_file $steps_include]}] [expr {$fresh eq [committed bench/chips_steps.inc]}]
} -result {1 1}

test steps-1.2 {marks start at marks_from, and are 5 ns apart to 0.5 us} -body {
    set corners [mark_corners $steps_include]
    list [expr {[lindex $corners 0] == 0}] [near [largest_gap $corners 0 0.5e-6] 5e-9 1e-12] \
         [near [gap_at $corners 0.49e-6] 5e-9 1e-12]
} -result {1 ok ok}

test steps-1.3 {past 0.5 us the gap is 3 % of the time since the edge} -body {
    set corners [mark_corners $steps_include]
    list [near [gap_at $corners 0.6e-6] 18e-9 1.5e-9] [near [gap_at $corners 1e-6] 30e-9 1.5e-9] \
         [near [gap_at $corners 5e-6] 150e-9 6e-9]
} -result {ok ok ok}

test steps-1.4 {the marks end between 10 us and 11 us after the edge, with no gap over 330 ns} -body {
    set corners [mark_corners $steps_include]
    set end [lindex $corners end]
    list [expr {$end >= 10e-6 && $end <= 11e-6}] [expr {[largest_gap $corners 0 $end] < 330e-9}]
} -result {1 1}

test steps-1.5 {an argument is refused} -body {
    refused [run_script $steps_script extra]
} -result {1 {} 1}

test steps-1.6 {a garbled mark or a mark with a fixed period or start is refused by the reader} -body {
    set garbled [makeFile "vmark0 mark0 mark1 pulse(0 1m {marks_from + 0n} 5n 5n)" garbled_marks.inc]
    set period [makeFile "vmark0 mark0 mark1 pulse(0 1m {marks_from + 0n} 5n 5n 5n 62500n)" period_marks.inc]
    set absolute [makeFile "vmark0 mark0 mark1 pulse(0 1m 125000n 5n 5n 5n {marks_period})" absolute_marks.inc]
    list [catch {mark_corners $garbled}] [catch {mark_corners $period}] [catch {mark_corners $absolute}]
} -result {1 1 1}

# Each deck that includes the marks starts them on a falling clock edge, 125 us apart from t = 0,
# no later than the first chip its judge reads.
proc si_seconds {text} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(m|u)?$} $text -> number unit]} {
        error "'$text' is not a time"
    }
    expr {$number*[dict get {m 1e-3 u 1e-6 {} 1} $unit]}
}

proc deck_param {path name} {
    if {![regexp -line "^\\.param $name = (\\S+)\$" [read_file $path] -> value]} {
        error "$path sets no $name"
    }
    si_seconds $value
}

# The judge's options as a dict of --first, --chip and --every, from the bench's post command in
# the configuration, or from the model script for the kick deck.
proc judge_options {deck} {
    if {$deck eq "model/kick.sp"} {
        set text [read_file [file join $::root model model.tcl]]
    } else {
        set text {}
        foreach block [regexp -all -inline {\[\[bench\]\][^\[]*} [read_file [file join $::root signoff cadbas.toml]]] {
            if {[string first "deck = \"$deck\"" $block] >= 0} {
                set text $block
            }
        }
    }
    set options {--every 0}
    foreach key {--first --chip --every} {
        set values [lsort -unique [lmap {- value} [regexp -all -inline -- "$key (\\S+)" $text] {string trim $value "\"\}"}]]
        if {[llength $values] > 1} {
            error "$deck: two values of $key"
        } elseif {[llength $values]} {
            dict set options $key [lindex $values 0]
        }
    }
    foreach key {--first --chip} {
        if {![dict exists $options $key]} {
            error "$deck: no judge with $key"
        }
    }
    return $options
}

# Every decision judged: marks on every clock period from an edge at or before the first chip.
# The decision at each chip's centre alone: marks once a chip, on the edge at the first centre.
proc marks_fault {path options} {
    set from [deck_param $path marks_from]
    set period [deck_param $path marks_period]
    set first [dict get $options --first]
    set chip [dict get $options --chip]
    set edges [expr {$from/125e-6}]
    if {abs($edges - round($edges)) > 1e-6} {
        return "off a falling edge"
    }
    if {[dict get $options --every]} {
        if {abs($period - 125e-6) > 1e-12} {
            return "not every clock period"
        }
        if {$from > $first + 1e-12} {
            return "after the first judged chip"
        }
    } else {
        if {abs($period - $chip) > 1e-12} {
            return "not once a chip"
        }
        if {abs($from - ($first + $chip/2)) > 1e-12} {
            return "not at the first chip's centre"
        }
    }
    return {}
}

test steps-1.7 {every deck with the marks covers exactly the decisions its judge reads} -body {
    set bad {}
    foreach deck {bench/chips.sp bench/startup.sp bench/range_10mv.sp bench/range_50mv.sp
                  bench/overload.sp bench/supply_step.sp model/kick.sp} {
        set fault [marks_fault [file join $root $deck] [judge_options $deck]]
        if {$fault ne ""} {
            lappend bad "$deck $fault"
        }
    }
    set bad
} -result {}

test steps-1.8 {marks off an edge, after the judge, at the wrong period or missing are caught} -body {
    set every {--first 7e-3 --chip 0.5e-3 --every 1}
    set centre {--first 7e-3 --chip 0.5e-3 --every 0}
    set off [makeFile ".param marks_from = 7.06m\n.param marks_period = 125u" off_edge.sp]
    set late [makeFile ".param marks_from = 7.25m\n.param marks_period = 125u" late.sp]
    set sparse [makeFile ".param marks_from = 7m\n.param marks_period = 500u" sparse.sp]
    set early [makeFile ".param marks_from = 7m\n.param marks_period = 500u" early.sp]
    set good [makeFile ".param marks_from = 7.25m\n.param marks_period = 500u" good.sp]
    set none [makeFile "* no marks here" none.sp]
    list [marks_fault $off $every] [marks_fault $late $every] [marks_fault $sparse $every] \
         [marks_fault $early $centre] [marks_fault $good $centre] [catch {marks_fault $none $every}] \
         [catch {si_seconds 7ms}]
} -result {{off a falling edge} {after the first judged chip} {not every clock period} {not at the first chip's centre} {} 1 1}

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

test source-5.1 {the committed range and overload sources are what the generator writes} -body {
    set result {}
    foreach path [list $range $overload] {
        set name [file tail $path]
        set fresh [generated $script $name]
        lappend result [expr {$fresh eq [read_file $path]}] [expr {$fresh eq [committed bench/$name]}]
    }
    return $result
} -result {1 1 1 1}

test source-5.2 {each source names its generator in its first line} -body {
    lmap path [list $include $startup $range $overload] {
        set channel [open $path r]
        set line [gets $channel]
        close $channel
        string match "\\* Generated by bench/chips_source.tcl: *" $line
    }
} -result {1 1 1 1}

test source-5.3 {range: idle, preamble and chips at 10 mV on vdet10 and at 50 mV on vdet50} -body {
    set expected 000000[dict get [run_script $script --burst] output]
    list [string equal [chip_levels [pwl_block $range vdet10] 0 10e-3 46] $expected] \
         [string equal [chip_levels [pwl_block $range vdet50] 0 50e-3 46] $expected]
} -result {1 1}

test source-5.4 {range: the two steps are not swapped or halved} -body {
    set t [expr {3.25e-3}]
    list [near [level_at [pwl_block $range vdet10] $t] 0.31 1e-9] [near [level_at [pwl_block $range vdet50] $t] 0.35 1e-9]
} -result {ok ok}

test source-5.5 {overload: 50 mV carrier from 3 ms to 13 ms, idle to 23 ms} -body {
    set points [pwl_block $overload vdet]
    list [near [level_at $points 2.99e-3] 0.3 1e-9] [near [level_at $points 3.02e-3] 0.35 1e-9] \
         [near [level_at $points 12.99e-3] 0.35 1e-9] [near [level_at $points 13.02e-3] 0.3 1e-9] \
         [near [level_at $points 22.99e-3] 0.3 1e-9] [near [level_at $points 3.01e-3] 0.325 1e-9]
} -result {ok ok ok ok ok ok}

test source-5.6 {overload: preamble and chips at 1 mV from 23 ms} -body {
    set found [chip_levels [pwl_block $overload vdet] 23e-3 1e-3 40]
    expr {$found eq [dict get [run_script $script --burst] output] ? "ok" : $found}
} -result ok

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
