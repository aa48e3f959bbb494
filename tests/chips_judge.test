package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench chips_judge.tcl]
set scratch [makeDirectory chips]
set env(SIGNOFF_DIR) $scratch

# BURST

set vdd 0.6
set chip 0.5e-3
set off_slots 6
set preamble 10101010
set record_end 23.1e-3
set fall_offset 280e-6 ;# falling edge nearest the chip centre

proc manchester {bits} {
    string map {1 10 0 01} $bits
}

set data [manchester 1011001110001011]
set burst $preamble$data
set data_slot [expr {$off_slots + [string length $preamble]}]
set first [expr {$data_slot*$chip}]

# PIECEWISE-LINEAR WAVEFORMS

proc pwl_value {points t} {
    set low 0
    set high [expr {[llength $points] - 1}]
    if {$t <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$t >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $points $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] t0 v0
    lassign [lindex $points $high] t1 v1
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($t - $t0)/($t1 - $t0)*($v1 - $v0)}
}

# Offset of out above avg in mV for every slot, carrier off first. A change replaces the
# level of one data chip with {start end}, ramped across the chip.
proc offsets {changes} {
    set points {}
    set slots [expr {$::off_slots + [string length $::burst]}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set bit [expr {$slot < $::off_slots ? 0 : [string index $::burst $slot-$::off_slots]}]
        set level [expr {$bit ? 50.0 : -50.0}]
        lassign [list $level $level] begin end
        set index [expr {$slot - $::data_slot}]
        if {[dict exists $changes $index]} {
            lassign [dict get $changes $index] begin end
        }
        set start [expr {$slot*$::chip}]
        if {$slot == 0} {
            lappend points [list 0.0 $begin]
        }
        lappend points [list [expr {$start + 1e-6}] $begin] [list [expr {$start + $::chip}] $end]
    }
    return $points
}

proc clock_points {stop period} {
    set points [list [list 0.0 $::vdd]]
    for {set k 0} {30e-6 + $k*$period < $::record_end} {incr k} {
        set fall [expr {30e-6 + $k*$period}]
        set rise [expr {$fall + $period/2}]
        if {$fall > $stop} {
            break
        }
        lappend points [list [expr {$fall - 100e-9}] $::vdd] [list [expr {$fall + 100e-9}] 0.0] \
                       [list [expr {$rise - 100e-9}] 0.0] [list [expr {$rise + 100e-9}] $::vdd]
    }
    return $points
}

# Falling and rising clock instants, the data chip judged at each falling edge or -1, and the
# place of the edge as data chip and quarter (0 holds the chip boundary), if in the data
proc clock_edges {clock} {
    set edges {}
    foreach {high low rising risen} [lrange $clock 1 end] {
        set fall [expr {[lindex $high 0] + 100e-9}]
        set index [expr {($fall - $::fall_offset - $::first)/$::chip}]
        set judged -1
        if {abs($index - round($index)) < 1e-6 && round($index) >= 0} {
            set judged [expr {int(round($index))}]
        }
        set quarter [expr {round(($fall - $::first)/($::chip/4) - 0.5)}]
        set place {}
        if {$quarter >= 0 && $quarter < 4*[string length $::data]} {
            set place [expr {$quarter/4}],[expr {$quarter%4}]
        }
        lappend edges [list $fall [expr {[lindex $rising 0] + 100e-9}] $judged $place]
    }
    return $edges
}

proc option_at {options key judged default} {
    set values [dict get $options $key]
    if {$judged >= 0 && [dict exists $values $judged]} {
        return [dict get $values $judged]
    }
    return $default
}

# Slicer model: at each falling edge the latch nodes part at the decision instant and chip
# follows 1 us later. The reset pulls outp and outn low while clk is high.
proc slicer_points {edges offset options} {
    set chip [list {0.0 0.0}]
    set plus [list {0.0 0.0}]
    set minus [list {0.0 0.0}]
    set state 0.0
    for {set k 0} {$k < [llength $edges]} {incr k} {
        lassign [lindex $edges $k] fall rise judged place
        set next [lindex $edges $k+1 2]
        set decide [option_at $options late $judged [dict get $options decide]]
        set decided [expr {[pwl_value $offset $fall] > 0}]
        if {[dict get $options invert] || $place in [dict get $options wrong]} {
            set decided [expr {!$decided}]
        }
        set decided [expr {$decided ? $::vdd : 0.0}]
        if {[option_at $options silent $judged 0]} {
            continue
        }
        set winner [expr {$decided > 0 ? "plus" : "minus"}]
        set t [expr {$fall + $decide}]
        lappend $winner [list [expr {$t - 100e-9}] 0.0] [list [expr {$t + 100e-9}] $::vdd]
        lappend chip [list $t $state] [list [expr {$t + 1e-6}] $decided]
        set state $decided
        if {$next eq "" || ![option_at $options held $next 0]} {
            lappend $winner [list $rise $::vdd] [list [expr {$rise + 50e-9}] 0.0]
        } else {
            lappend $winner [list [expr {[lindex $edges $k+1 0] + 1e-6}] $::vdd]
        }
    }
    list $chip $plus $minus
}

# Kick added to out - avg: it ramps from the middle of the edge to the decision and holds
# through evaluate.
proc kick_points {edges options} {
    set points [list {0.0 0.0}]
    foreach edge $edges {
        lassign $edge fall rise judged
        set size [dict get $options every]
        if {$judged >= 0} {
            set size [option_at $options kicks $judged 0.0]
        }
        if {$size == 0} {
            continue
        }
        set decide [option_at $options late $judged [dict get $options decide]]
        lappend points [list $fall 0.0] [list [expr {$fall + $decide}] $size] \
                       [list $rise $size] [list [expr {$rise + 100e-9}] 0.0]
    }
    return $points
}

# Difference between the pair's gates and out - avg, held over the judged edge
proc pair_points {edges options} {
    set points [list {0.0 0.0}]
    foreach edge $edges {
        lassign $edge fall rise judged
        set extra [option_at $options pair $judged 0.0]
        if {$extra == 0} {
            continue
        }
        lappend points [list [expr {$fall - 20e-6}] 0.0] [list [expr {$fall - 19e-6}] $extra] \
                       [list $rise $extra] [list [expr {$rise + 1e-6}] 0.0]
    }
    return $points
}

# Writes a record like wrdata's. Options: stop (clock held high after it), period (of the
# clock), end (record end), swap (out and avg exchanged), columns (how many to keep), decide
# (decision delay after the edge), every (kick in mV at edges that judge no chip), invert (every
# decision the wrong way), wrong (places of edges decided the wrong way, as data chip and
# quarter) and, by data chip, kicks (kick at its edge), late (its decision delay), pair (gate
# difference added), silent (no decision) and held (latch not reset before its edge).
proc write_record {name changes args} {
    set defaults [dict create stop 1.0 period 125e-6 end $::record_end swap 0 columns 9 \
                      decide 5e-6 every 0.0 invert 0 wrong {} kicks {} late {} pair {} silent {} held {}]
    set options [dict merge $defaults $args]
    set offset [offsets $changes]
    set clock [clock_points [dict get $options stop] [dict get $options period]]
    set edges [clock_edges $clock]
    lassign [slicer_points $edges $offset $options] latch plus minus
    set kick [kick_points $edges $options]
    set pair [pair_points $edges $options]
    set average [list {0.0 0.300} [list $::record_end 0.302]]

    set times {}
    foreach waveform [list $offset $clock $latch $plus $minus $kick $pair] {
        foreach point $waveform {
            lappend times [lindex $point 0]
        }
    }
    # irregular steps, as a simulator takes them
    set t 0.0
    for {set k 0} {$t < $::record_end} {incr k} {
        lappend times $t
        set t [expr {$t + 9e-6 + 4e-6*sin($k)}]
    }
    set end [dict get $options end]
    set kept [list $end]
    foreach t $times {
        if {$t < $end} {
            lappend kept $t
        }
    }
    set times [lsort -real -unique $kept]

    set vectors {time v(clk) v(chip) v(out) v(avg) v(outp) v(outn) v(gatep) v(gaten)}
    set vectors [lrange $vectors 0 [dict get $options columns]-1]
    set rows [list [join [lmap vector $vectors {format " %-15s" $vector}] ""]]
    foreach t $times {
        set reference [pwl_value $average $t]
        set channel [expr {$reference + 1e-3*([pwl_value $offset $t] + [pwl_value $kick $t])}]
        if {[dict get $options swap]} {
            lassign [list $reference $channel] channel reference
        }
        set gate [expr {$channel + 1e-3*[pwl_value $pair $t]}]
        set values [list $t [pwl_value $clock $t] [pwl_value $latch $t] $channel $reference \
                        [pwl_value $plus $t] [pwl_value $minus $t] $gate $reference]
        set values [lrange $values 0 [dict get $options columns]-1]
        lappend rows [join [lmap value $values {format " %.8e" $value}] " "]
    }
    set channel [open [file join $::scratch $name] w]
    puts $channel [join $rows \n]
    close $channel
    return $name
}

proc margin_at {changes index offset} {
    set slot [expr {$::data_slot + $index}]
    set value [pwl_value [offsets $changes] [expr {$slot*$::chip + $offset}]]
    expr {[string index $::data $index] ? $value : -$value}
}

proc judge {file args} {
    set options [dict create --file $file --pattern $::data --first $::first --chip $::chip --vdd $::vdd]
    run_script $::script {*}[dict merge $options $args]
}

proc judged {result errors margin} {
    set values [figures $result]
    if {[dict size $values] < 5} {
        return [list [dict get $result status] [dict get $result errors]]
    }
    list [dict get $result status] [dict keys $values] [dict get $values chip_errors] \
        [near [dict get $values margin_mv] $margin 1e-4] [dict get $values chips_judged]
}

# Kick, margin and margin at the pair's gates, each against its expected value
proc kicked {result margin kick pair} {
    set values [figures $result]
    if {[dict get $result status] != 0 || [dict size $values] < 5} {
        return [list [dict get $result status] [dict get $result errors]]
    }
    list [dict get $values chip_errors] [near [dict get $values margin_mv] $margin 1e-3] \
        [near [dict get $values kick_mv] $kick 1e-3] [near [dict get $values pair_margin_mv] $pair 1e-3]
}

proc file_lines {name} {
    set channel [open [file join $::scratch $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc rewrite {name lines} {
    set channel [open [file join $::scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
    return $name
}

# Data chip 2 is a 0 and data chip 28 a 1, so the weak chips test both signs.
set weak_early {2 {-12.0 -12.0} 28 {18.0 18.0}}
set weak_late {2 {-18.0 -18.0} 28 {12.0 12.0}}
set slow {9 {-20.0 30.0}}
set clean [write_record clean.txt $weak_early]

# KNOWN ANSWERS

test chips-1.1 {clean burst, worst chip early} -body {
    list [string index $data 2] [string index $data 28] {*}[judged [judge $clean] 0 12.0]
} -result {0 1 0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

test chips-1.2 {clean burst, worst chip late} -body {
    judged [judge [write_record late.txt $weak_late]] 0 12.0
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

test chips-1.3 {pattern with one chip flipped counts one error and a negative margin} -body {
    set flipped [string replace $data 5 5 [expr {![string index $data 5]}]]
    judged [judge $clean --pattern $flipped] 1 -50.0
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 1 ok 32}

test chips-1.4 {chip decided on the wrong side counts one error} -body {
    set wrong [dict merge $weak_early {20 {7.0 7.0}}]
    list [string index $data 20] {*}[judged [judge [write_record wrong.txt $wrong]] 1 -7.0]
} -result {0 0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 1 ok 32}

test chips-1.5 {out and avg exchanged turn every margin negative} -body {
    judged [judge [write_record swapped.txt $weak_early swap 1]] 0 -50.0
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

test chips-1.6 {file name is read from SIGNOFF_DIR and an absolute path as given} -body {
    set env(SIGNOFF_DIR) [file join $scratch nowhere]
    set result [judge [file join $scratch $clean]]
    set env(SIGNOFF_DIR) $scratch
    judged $result 0 12.0
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

# CLOCK EDGE AND SAMPLE DELAY

set decide 5e-6

# The slow chip is still below avg at the second falling edge and above it from the third.
test chips-2.1 {slow chip judged on falling edges, its margin read at the decision} -body {
    set file [write_record slow.txt $slow]
    judged [judge $file] 0 [margin_at $slow 9 [expr {$fall_offset + $decide}]]
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

test chips-2.2 {slow chip read at the decision and not at the edge} -body {
    set file [write_record slow_late.txt $slow late {9 40e-6}]
    set margin [margin_at $slow 9 [expr {$fall_offset + 40e-6}]]
    set at_edge [margin_at $slow 9 $fall_offset]
    set kick [expr {$margin - [margin_at $slow 9 [expr {$fall_offset - 90e-9}]]}]
    list [expr {$margin > $at_edge + 3}] {*}[kicked [judge $file] $margin $kick $margin]
} -result {1 0 ok ok ok}

test chips-2.3 {sampling before the latch settles reads the earlier decision} -body {
    set file [write_record slow.txt $slow]
    judged [judge $file --delay 2e-6] 1 [margin_at $slow 9 [expr {$fall_offset + $decide}]]
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 1 ok 32}

# KICK

test chips-5.1 {kick toward the threshold on a 0 chip} -body {
    kicked [judge [write_record kick_up.txt $weak_early kicks {2 4.0}]] 8.0 4.0 8.0
} -result {0 ok ok ok}

test chips-5.2 {kick away from the threshold on a 0 chip} -body {
    kicked [judge [write_record kick_down.txt $weak_early kicks {2 -4.0}]] 16.0 4.0 16.0
} -result {0 ok ok ok}

test chips-5.3 {kick toward the threshold on a 1 chip} -body {
    kicked [judge [write_record kick_one.txt $weak_early kicks {28 -7.5}]] 10.5 7.5 10.5
} -result {0 ok ok ok}

test chips-5.4 {larger kick first} -body {
    kicked [judge [write_record kicks_first.txt $weak_early kicks {2 -3.5 28 1.5}]] 15.5 3.5 15.5
} -result {0 ok ok ok}

test chips-5.5 {larger kick last} -body {
    kicked [judge [write_record kicks_last.txt $weak_early kicks {2 1.5 28 -3.5}]] 10.5 3.5 10.5
} -result {0 ok ok ok}

test chips-5.6 {kicks at edges that judge no chip are left out} -body {
    kicked [judge [write_record kicks_between.txt $weak_early every 6.0 kicks {2 1.0 28 -1.0}]] 11.0 1.0 11.0
} -result {0 ok ok ok}

test chips-5.7 {kick after an early decision is not counted} -body {
    set file [write_record kick_early.txt $weak_early decide 0.2e-6 late {28 30e-6} kicks {28 -5.0}]
    kicked [judge $file] 12.0 5.0 12.0
} -result {0 ok ok ok}

# PAIR GATES

test chips-6.1 {gates closer than out and avg on a 0 chip} -body {
    kicked [judge [write_record pair_zero.txt $weak_early pair {2 3.0}]] 12.0 0.0 9.0
} -result {0 ok ok ok}

test chips-6.2 {gates closer than out and avg on a 1 chip, worst of the two} -body {
    kicked [judge [write_record pair_one.txt $weak_early pair {2 1.0 28 -10.0}]] 12.0 0.0 8.0
} -result {0 ok ok ok}

test chips-6.3 {gates closer on the other chip} -body {
    kicked [judge [write_record pair_other.txt $weak_early pair {2 5.0 28 -1.0}]] 12.0 0.0 7.0
} -result {0 ok ok ok}

# SLIPS BY A FACTOR OF TWO

test chips-3.1 {twice the chip length runs off the record} -body {
    refused [judge $clean --chip [expr {2*$chip}]]
} -result {1 {} 1}

test chips-3.2 {half the chip length gives errors} -body {
    set result [judge $clean --chip [expr {$chip/2}]]
    list [dict get $result status] [expr {[dict get [figures $result] chip_errors] > 0}]
} -result {0 1}

test chips-3.3 {twice the first-chip time runs off the record} -body {
    refused [judge $clean --first [expr {2*$first}]]
} -result {1 {} 1}

test chips-3.4 {half the first-chip time judges the preamble} -body {
    set shift [expr {int(round(($first/2)/$chip)) - $off_slots}]
    set expected 0
    for {set index 0} {$index < [string length $data]} {incr index} {
        incr expected [expr {[string index $burst $index+$shift] != [string index $data $index]}]
    }
    set result [judge $clean --first [expr {$first/2}]]
    set errors [dict get [figures $result] chip_errors]
    list $shift [expr {$expected > 0}] [dict get $result status] [expr {$errors == $expected}]
} -result {1 1 0 1}

# REFUSED INPUT

test chips-4.1 {missing file is refused} -body {
    refused [judge absent.txt]
} -result {1 {} 1}

test chips-4.2 {record without the avg column is refused} -body {
    refused [judge [write_record four.txt $weak_early columns 4]]
} -result {1 {} 1}

test chips-4.3 {garbled number is refused} -body {
    set lines [file_lines $clean]
    lset lines 500 [string map {e- O-} [lindex $lines 500]]
    refused [judge [rewrite garbled.txt $lines]]
} -result {1 {} 1}

test chips-4.4 {record ending before the last chip is sampled is refused} -body {
    set end [expr {$first + 31*$chip + $fall_offset + 30e-6}]
    refused [judge [write_record short.txt $weak_early end $end]]
} -result {1 {} 1}

test chips-4.5 {clock that stops mid-burst is refused} -body {
    refused [judge [write_record stopped.txt $weak_early stop 15e-3]]
} -result {1 {} 1}

test chips-4.6 {clock edge outside the middle half of a chip is refused} -body {
    refused [judge [write_record slow_clock.txt $weak_early period $chip]]
} -result {1 {} 1}

test chips-4.7 {row with a missing value is refused} -body {
    set lines [file_lines $clean]
    lset lines 700 [lrange [lindex $lines 700] 0 3]
    refused [judge [rewrite short_row.txt $lines]]
} -result {1 {} 1}

test chips-4.8 {missing option is refused} -body {
    refused [run_script $script --file $clean --pattern $data --first $first --chip $chip]
} -result {1 {} 1}

test chips-4.9 {pattern with a character other than 0 and 1 is refused} -body {
    refused [judge $clean --pattern 10x1]
} -result {1 {} 1}

test chips-4.10 {option that is no longer read is refused} -body {
    refused [judge $clean --edge fall]
} -result {1 {} 1}

test chips-4.12 {record without the gaten column is refused} -body {
    refused [judge [write_record eight.txt $weak_early columns 8]]
} -result {1 {} 1}

test chips-4.13 {garbled latch node is refused} -body {
    set lines [file_lines $clean]
    set row [lindex $lines 900]
    lset row 5 nan
    lset lines 900 [join $row " "]
    refused [judge [rewrite garbled_latch.txt $lines]]
} -result {1 {} 1}

test chips-4.14 {slicer that does not decide at a judged edge is refused} -body {
    refused [judge [write_record silent.txt $weak_early silent {11 1}]]
} -result {1 {} 1}

test chips-4.15 {latch not reset before a judged edge is refused} -body {
    refused [judge [write_record held.txt $weak_early held {17 1}]]
} -result {1 {} 1}

test chips-4.11 {time running backwards is refused} -body {
    set lines [file_lines $clean]
    set swapped [lreplace $lines 300 301 [lindex $lines 301] [lindex $lines 300]]
    refused [judge [rewrite backwards.txt $swapped]]
} -result {1 {} 1}

# EVERY DECISION
# Three of the four decisions in each chip are judged, the one at the boundary is not.

proc decisions {result errors margin} {
    set values [figures $result]
    if {[dict size $values] < 3} {
        return [list [dict get $result status] [dict get $result errors]]
    }
    list [dict get $result status] [dict keys $values] [dict get $values decision_errors] \
        [near [dict get $values decision_margin_mv] $margin 1e-4] [dict get $values decisions_judged]
}

set every_keys {decision_errors decisions_judged decision_margin_mv}

test every-1.1 {clean burst, worst chip early} -body {
    decisions [judge $clean --every 1] 0 12.0
} -result [list 0 $every_keys 0 ok 96]

test every-1.2 {clean burst, worst chip late} -body {
    decisions [judge [write_record late.txt $weak_late] --every 1] 0 12.0
} -result [list 0 $every_keys 0 ok 96]

test every-1.3 {wrong decision at a chip boundary is not counted} -body {
    set file [write_record wrong_boundary.txt $weak_early wrong {5,0}]
    list {*}[decisions [judge $file --every 1] 0 12.0] [judged [judge $file] 0 12.0]
} -result [list 0 $every_keys 0 ok 96 {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}]

test every-1.4 {wrong last decision inside a chip counts, where the centre judge misses it} -body {
    set file [write_record wrong_late.txt $weak_early wrong {5,3}]
    list {*}[decisions [judge $file --every 1] 1 12.0] [judged [judge $file] 0 12.0]
} -result [list 0 $every_keys 1 ok 96 {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}]

test every-1.5 {wrong decisions inside two chips count, the boundary one does not} -body {
    decisions [judge [write_record wrong_three.txt $weak_early wrong {5,0 5,1 20,2}] --every 1] 2 12.0
} -result [list 0 $every_keys 2 ok 96]

test every-1.6 {inverted decisions are all wrong} -body {
    decisions [judge [write_record inverted.txt $weak_early invert 1] --every 1] 96 12.0
} -result [list 0 $every_keys 96 ok 96]

test every-1.7 {out and avg exchanged turn every margin negative} -body {
    decisions [judge [write_record swapped.txt $weak_early swap 1] --every 1] 0 -50.0
} -result [list 0 $every_keys 0 ok 96]

# Data chip 6 is a 1 that starts below avg, so the slicer reads 0 at its boundary.
test every-1.8 {out - avg of the wrong sign at a chip boundary is left out} -body {
    set changes [dict merge $weak_early {6 {-10.0 90.0}}]
    set at_boundary [margin_at $changes 6 [expr {30e-6 + $decide}]]
    set file [write_record late_rise.txt $changes]
    list [string index $data 6] [expr {$at_boundary < 0}] {*}[decisions [judge $file --every 1] 0 12.0]
} -result [list 1 1 0 $every_keys 0 ok 96]

test every-1.9 {smallest margin at the first decision inside a chip} -body {
    set changes {2 {-8.0 -40.0}}
    set margin [margin_at $changes 2 [expr {155e-6 + $decide}]]
    set at_boundary [margin_at $changes 2 [expr {30e-6 + $decide}]]
    set file [write_record fading.txt $changes]
    list [expr {$at_boundary < $margin - 5}] {*}[decisions [judge $file --every 1] 0 $margin]
} -result [list 1 0 $every_keys 0 ok 96]

test every-1.10 {smallest margin at the last decision inside a chip} -body {
    set changes {2 {-40.0 -8.0}}
    set margin [margin_at $changes 2 [expr {405e-6 + $decide}]]
    set file [write_record growing.txt $changes]
    list [expr {$margin < [margin_at $changes 2 [expr {280e-6 + $decide}]] - 5}] \
        {*}[decisions [judge $file --every 1] 0 $margin]
} -result [list 1 0 $every_keys 0 ok 96]

# Data chip 13 is a 0 that crosses avg before its last decision.
test every-1.11 {out - avg crossing late in a chip is one error and a negative margin} -body {
    set changes [dict merge $weak_early {13 {-60.0 20.0}}]
    set margin [margin_at $changes 13 [expr {405e-6 + $decide}]]
    set file [write_record late_cross.txt $changes]
    list [string index $data 13] [expr {$margin < 0}] {*}[decisions [judge $file --every 1] 1 $margin] \
        [judged [judge $file] 0 12.0]
} -result [list 0 1 0 $every_keys 1 ok 96 {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}]

# FIGURE NAMES

test every-2.1 {suffix on the figures of every decision} -body {
    dict keys [figures [judge $clean --every 1 --suffix _10mv]]
} -result {decision_errors_10mv decisions_judged_10mv decision_margin_mv_10mv}

test every-2.2 {suffix on the figures of the centre decisions} -body {
    dict keys [figures [judge $clean --suffix _first]]
} -result {chip_errors_first margin_mv_first kick_mv_first pair_margin_mv_first chips_judged_first}

test every-2.3 {every 0 is the centre judge} -body {
    judged [judge $clean --every 0] 0 12.0
} -result {0 {chip_errors margin_mv kick_mv pair_margin_mv chips_judged} 0 ok 32}

# SLIPS BY A FACTOR OF TWO, EVERY DECISION

test every-3.1 {twice the chip length runs off the record} -body {
    refused [judge $clean --every 1 --chip [expr {2*$chip}]]
} -result {1 {} 1}

test every-3.2 {half the chip length gives errors} -body {
    set result [judge $clean --every 1 --chip [expr {$chip/2}]]
    list [dict get $result status] [expr {[dict get [figures $result] decision_errors] > 0}]
} -result {0 1}

test every-3.3 {half the first-chip time gives errors} -body {
    set result [judge $clean --every 1 --first [expr {$first/2}]]
    list [dict get $result status] [expr {[dict get [figures $result] decision_errors] > 0}]
} -result {0 1}

# REFUSED INPUT, EVERY DECISION

test every-4.1 {every other than 0 or 1 is refused} -body {
    list [refused [judge $clean --every 2]] [refused [judge $clean --every yes]]
} -result {{1 {} 1} {1 {} 1}}

test every-4.2 {suffix with a space or a dash is refused} -body {
    list [refused [judge $clean --suffix "10 mv"]] [refused [judge $clean --suffix -10mv]]
} -result {{1 {} 1} {1 {} 1}}

test every-4.3 {clock edges only at chip boundaries are refused} -body {
    refused [judge [write_record boundary_clock.txt $weak_early period $chip] --every 1]
} -result {1 {} 1}

test every-4.4 {clock that stops mid-burst is refused} -body {
    refused [judge [write_record stopped.txt $weak_early stop 15e-3] --every 1]
} -result {1 {} 1}

test every-4.5 {missing file is refused} -body {
    refused [judge absent.txt --every 1]
} -result {1 {} 1}

test every-4.6 {garbled number is refused} -body {
    set lines [file_lines $clean]
    lset lines 500 [string map {e- O-} [lindex $lines 500]]
    refused [judge [rewrite garbled.txt $lines] --every 1]
} -result {1 {} 1}

test every-4.7 {record without the avg column is refused} -body {
    refused [judge [write_record four.txt $weak_early columns 4] --every 1]
} -result {1 {} 1}

test every-4.8 {latch not reset before a decision inside a chip is refused} -body {
    refused [judge [write_record held.txt $weak_early held {17 1}] --every 1]
} -result {1 {} 1}

test every-4.9 {slicer that does not decide inside a chip is refused} -body {
    refused [judge [write_record silent.txt $weak_early silent {11 1}] --every 1]
} -result {1 {} 1}

test every-4.10 {record ending before the last decision is sampled is refused} -body {
    set end [expr {$first + 31*$chip + 405e-6 + 30e-6}]
    set file [write_record short_last.txt $weak_early end $end]
    list [dict get [judge $file] status] [refused [judge $file --every 1]]
} -result {0 {1 {} 1}}

cleanupTests
