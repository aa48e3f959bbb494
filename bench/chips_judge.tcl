proc fail {message} {
    puts stderr "chips_judge: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh bench/chips_judge.tcl --file F --pattern BITS --first T0 --chip TC --vdd V\
          \[--delay TD\] \[--every 0|1\] \[--suffix NAME\]"
}

proc data_path {name} {
    if {[file pathtype $name] eq "absolute" || ![info exists ::env(SIGNOFF_DIR)]} {
        return $name
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e300}
}

# Linear interpolation. The caller keeps t inside the record.
proc sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    expr {$v0 + ($t - $t0)/($t1 - $t0)*([lindex $values $high] - $v0)}
}

# OPTIONS

if {[llength $argv] % 2} {
    usage
}
set options {--delay 60e-6 --every 0 --suffix {}}
foreach {key value} $argv {
    if {$key ni {--file --pattern --first --chip --vdd --delay --every --suffix}} {
        fail "unknown option $key"
    }
    dict set options $key $value
}
foreach key {--file --pattern --first --chip --vdd} {
    if {![dict exists $options $key]} {
        fail "$key is missing"
    }
}
foreach key {--first --chip --vdd --delay} {
    if {![is_number [dict get $options $key]]} {
        fail "$key [dict get $options $key] is not a number"
    }
}
set pattern [dict get $options --pattern]
set first [expr {double([dict get $options --first])}]
set chip [expr {double([dict get $options --chip])}]
set vdd [expr {double([dict get $options --vdd])}]
set delay [expr {double([dict get $options --delay])}]
set every [dict get $options --every]
set suffix [dict get $options --suffix]
if {![regexp {^[01]+$} $pattern]} {
    fail "pattern '$pattern' is not a string of 0 and 1"
}
if {$every ni {0 1}} {
    fail "--every '$every' is not 0 or 1"
}
if {![regexp {^\w*$} $suffix]} {
    fail "--suffix '$suffix' holds a character other than a letter, digit or underscore"
}
if {$chip <= 0 || $vdd <= 0 || $delay < 0} {
    fail "--chip and --vdd must be positive and --delay must not be negative"
}
set threshold [expr {$vdd/2}]
set start_level [expr {0.95*$vdd}]

# WAVEFORMS

set path [data_path [dict get $options --file]]
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel

set columns {time clock latched out avg outp outn gatep gaten}
set width [llength $columns]
set header {}
set number 0
foreach column $columns {
    set $column {}
}
foreach line [split $text \n] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {![llength $fields]} {
        continue
    }
    if {![llength $header]} {
        if {[llength $fields] != $width || [lindex $fields 0] ne "time"} {
            fail "$path: header '[join $fields]' is not time, v(clk), v(chip), v(out), v(avg), v(outp),\
                  v(outn), v(gatep), v(gaten) (wrdata with wr_singlescale and wr_vecnames)"
        }
        set header $fields
        continue
    }
    if {[llength $fields] != $width} {
        fail "$path line $number: [llength $fields] fields, expected $width"
    }
    foreach field $fields {
        if {![is_number $field]} {
            fail "$path line $number: '$field' is not a number"
        }
    }
    if {[llength $time] && [lindex $fields 0] < [lindex $time end]} {
        fail "$path line $number: time [lindex $fields 0] runs backwards"
    }
    foreach column $columns field $fields {
        lappend $column $field
    }
}
if {[llength $time] < 2} {
    fail "$path: [llength $time] time points, too few to judge"
}
set last [lindex $time end]

proc crossing {values k level} {
    set t0 [lindex $::time $k]
    set before [lindex $values $k]
    set after [lindex $values $k+1]
    expr {$t0 + ($level - $before)/($after - $before)*([lindex $::time $k+1] - $t0)}
}

# CLOCK EDGES
# An evaluate edge starts where clk falls through 95 % of vdd, before the tail conducts at any
# corner, and is placed in its chip by the vdd/2 crossing. Evaluate ends where clk rises
# through vdd/2.

set edges {}
set start {}
for {set k 0} {$k < [llength $time] - 1} {incr k} {
    set before [lindex $clock $k]
    set after [lindex $clock $k+1]
    if {$before >= $start_level && $after < $start_level} {
        set start [crossing $clock $k $start_level]
    }
    if {$before >= $threshold && $after < $threshold && $start ne ""} {
        lappend edges [list $start [crossing $clock $k $threshold]]
        set start {}
    }
}

# The decision is the first instant after the edge at which the latch nodes outp and outn stand
# vdd/2 apart. Both are low in reset, so every edge has one, whether or not chip moves.
proc separation {t} {
    expr {abs([sample $::time $::outp $t] - [sample $::time $::outn $t])}
}

proc decision {from} {
    set t0 $from
    set before [separation $from]
    set k [expr {max([lsearch -sorted -real -bisect $::time $from], 0)}]
    for {} {$k < [llength $::time] - 1} {incr k} {
        set t1 [lindex $::time $k+1]
        if {$t1 <= $from} {
            continue
        }
        if {[lindex $::clock $k] < $::threshold && [lindex $::clock $k+1] >= $::threshold} {
            return {}
        }
        set after [expr {abs([lindex $::outp $k+1] - [lindex $::outn $k+1])}]
        if {$after > $::threshold} {
            return [expr {$t0 + ($::threshold - $before)/($after - $before)*($t1 - $t0)}]
        }
        set t0 $t1
        set before $after
    }
    return {}
}

proc difference {plus minus t} {
    expr {[sample $::time $plus $t] - [sample $::time $minus $t]}
}

# The latch must have been reset before the edge and must decide in its evaluate phase. The
# label names the chip or edge in a refusal.
proc checked_decision {label start middle} {
    set at [expr {$middle + $::delay}]
    if {$at > $::last} {
        fail [format "record ends at %.6g s, before %s is sampled at %.6g s" $::last $label $at]
    }
    if {[separation $start] > $::threshold} {
        fail [format "the latch nodes are apart at the edge of %s (%.6g s), so it was not reset" \
                  $label $start]
    }
    set decided_at [decision $start]
    if {$decided_at eq ""} {
        fail [format "the slicer does not decide in the evaluate phase of %s (edge at %.6g s)" \
                  $label $middle]
    }
    list $decided_at [expr {[sample $::time $::latched $at] > $::threshold}]
}

proc figure {name value} {
    puts "$name$::suffix = $value"
}

# CHIPS
# Margins are read at the decision and signed by the expected chip. The kick is the change of
# out - avg from the start of the edge to the decision, largest in magnitude over the chips.

if {!$every} {
    set errors 0
    set margin {}
    set pair_margin {}
    set kick {}
    for {set index 0} {$index < [string length $pattern]} {incr index} {
        set begin [expr {$first + $index*$chip}]
        set centre [expr {$begin + $chip/2}]
        set nearest {}
        foreach candidate $edges {
            if {$nearest eq "" || abs([lindex $candidate 1] - $centre) < abs([lindex $nearest 1] - $centre)} {
                set nearest $candidate
            }
        }
        if {$nearest eq "" || abs([lindex $nearest 1] - $centre) > $chip/4} {
            fail [format "no falling clock edge in the middle half of chip %d (%.6g s to %.6g s)" \
                      $index [expr {$centre - $chip/4}] [expr {$centre + $chip/4}]]
        }
        lassign $nearest start middle
        lassign [checked_decision "chip $index" $start $middle] decided_at decided

        set expected [string index $pattern $index]
        if {$decided != $expected} {
            incr errors
        }
        set sign [expr {$expected ? 1000.0 : -1000.0}]
        set value [expr {$sign*[difference $out $avg $decided_at]}]
        if {$margin eq "" || $value < $margin} {
            set margin $value
        }
        set value [expr {$sign*[difference $gatep $gaten $decided_at]}]
        if {$pair_margin eq "" || $value < $pair_margin} {
            set pair_margin $value
        }
        set change [expr {1000.0*abs([difference $out $avg $decided_at] - [difference $out $avg $start])}]
        if {$kick eq "" || $change > $kick} {
            set kick $change
        }
    }

    figure chip_errors $errors
    figure margin_mv [format %.6g $margin]
    figure kick_mv [format %.6g $kick]
    figure pair_margin_mv [format %.6g $pair_margin]
    figure chips_judged [string length $pattern]
    exit 0
}

# EVERY DECISION
# Each decision belongs to the chip that holds its edge. The one whose clock period, from the
# previous edge, holds the chip boundary can read either chip, so it is left out.

set count [string length $pattern]
set end [expr {$first + $count*$chip}]
set errors 0
set judged 0
set margin {}
set inside [lrepeat $count 0]
set previous {}
foreach edge $edges {
    lassign $edge start middle
    set window $previous
    set previous $middle
    if {$middle < $first || $middle >= $end} {
        continue
    }
    set index [expr {min(int(floor(($middle - $first)/$chip)), $count - 1)}]
    set boundary [expr {$first + $index*$chip}]
    if {$window eq "" || $window < $boundary} {
        continue
    }
    set label [format "the edge at %.6g s in chip %d" $middle $index]
    lassign [checked_decision $label $start $middle] decided_at decided

    set expected [string index $pattern $index]
    if {$decided != $expected} {
        incr errors
    }
    set sign [expr {$expected ? 1000.0 : -1000.0}]
    set value [expr {$sign*[difference $out $avg $decided_at]}]
    if {$margin eq "" || $value < $margin} {
        set margin $value
    }
    incr judged
    lset inside $index [expr {[lindex $inside $index] + 1}]
}

set index [lsearch -exact $inside 0]
if {$index >= 0} {
    fail [format "no decision inside chip %d (%.6g s to %.6g s) away from its boundary" \
              $index [expr {$first + $index*$chip}] [expr {$first + ($index + 1)*$chip}]]
}

figure decision_errors $errors
figure decisions_judged $judged
figure decision_margin_mv [format %.6g $margin]
