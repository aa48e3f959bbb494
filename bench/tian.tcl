proc fail {message} {
    puts stderr "tian: $message"
    exit 1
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

# COMPLEX ARITHMETIC

proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

# PROBE FILES

proc read_probe {name} {
    set path [data_path $name]
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $header]} {
            lassign $fields scale voltage voltage_imag current current_imag
            if {[llength $fields] != 5 || $scale ne "frequency"
                    || $voltage ne $voltage_imag || ![string match -nocase v(*) $voltage]
                    || $current ne $current_imag || ![regexp -nocase {^i\(|#branch$} $current]} {
                fail "$path: header '[join $fields]' is not frequency, the probe node voltage twice\
                      and the probe current twice (wrdata of two complex vectors, wr_singlescale, wr_vecnames)"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != 5} {
            fail "$path line $number: [llength $fields] fields, expected 5"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }

    if {[llength $rows] < 3} {
        fail "$path: [llength $rows] frequency points, at least 3 are needed"
    }
    set previous 0.0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= $previous} {
            fail "$path: frequency $frequency is not above the point before it"
        }
        set previous $frequency
    }
    return $rows
}

# ARGUMENTS

if {[llength $argv] != 2} {
    fail "usage: tclsh bench/tian.tcl RUN1 RUN2 (run 1 with the probe voltage source at AC 1,\
          run 2 with the probe current source at AC 1)"
}
lassign $argv name1 name2
set run1 [read_probe $name1]
set run2 [read_probe $name2]

if {[llength $run1] != [llength $run2]} {
    fail "frequency grids differ: $name1 has [llength $run1] points, $name2 has [llength $run2]"
}
foreach row1 $run1 row2 $run2 {
    set f1 [lindex $row1 0]
    set f2 [lindex $row2 0]
    if {abs($f1 - $f2) > 1e-6*$f1} {
        fail "frequency grids differ: $f1 Hz in $name1 against $f2 Hz in $name2"
    }
}

# LOOP GAIN

# The bench must place the probe node x at the + terminal of the 0 V source and drive the AC
# current from ground into x (vprobe x drv and iprobe 0 x, with the signal flowing from drv to x).
# V is then v(x) and I is i(vprobe), and T is the return ratio, positive at low frequency for
# negative feedback. The mirror image, with x on the drv side at the + terminal, gives the same T.
# One reversed source gives T near -1/2 in a loop of high gain, which the 45 degree check
# refuses, but both reversed give a plausible wrong T that no check can see.
set frequencies {}
set magnitudes {}
set principal {}
foreach row1 $run1 row2 $run2 {
    lassign $row1 frequency vr1 vi1 ir1 ii1
    lassign [lrange $row2 1 end] vr2 vi2 ir2 ii2
    set v1 [list $vr1 $vi1]
    set i1 [list $ir1 $ii1]
    set v2 [list $vr2 $vi2]
    set i2 [list $ir2 $ii2]

    set cross [csub [cmul $i1 $v2] [cmul $v1 $i2]]
    set sum [cadd [cadd [cmul {2.0 0.0} $cross] $v1] $i2]
    set rest [csub {1.0 0.0} $sum]
    lassign $rest rr ri
    if {$rr == 0.0 && $ri == 0.0} {
        fail "the loop gain is infinite at $frequency Hz"
    }
    lassign [cdiv $sum $rest] tr ti
    set magnitude [expr {hypot($tr, $ti)}]
    if {$magnitude == 0.0} {
        fail "the loop gain is zero at $frequency Hz"
    }
    lappend frequencies $frequency
    lappend magnitudes $magnitude
    lappend principal [expr {atan2($ti, $tr)*180.0/acos(-1.0)}]
}
set count [llength $frequencies]

# PHASE UNWRAP

# Anchor at the first point of the band where |T| > 1 whose phase lies within 90 degrees of 0.
# A point of small |T| is never the anchor, because far above crossover the phase can pass
# through -360 degrees and would then shift every phase by a whole turn.
set anchor -1
for {set k 0} {$k < $count} {incr k} {
    if {[lindex $magnitudes $k] > 1.0 && abs([lindex $principal $k]) < 90.0} {
        set anchor $k
        break
    }
}
if {$anchor < 0} {
    fail "the loop gain is nowhere above 1 within 90 degrees of 0 (reversed probe source or positive feedback?)"
}
set phases [lrepeat $count 0.0]
lset phases $anchor [lindex $principal $anchor]
for {set k [expr {$anchor + 1}]} {$k < $count} {incr k} {
    set step [expr {[lindex $principal $k] - [lindex $principal $k-1]}]
    set step [expr {$step - 360.0*round($step/360.0)}]
    lset phases $k [expr {[lindex $phases $k-1] + $step}]
}
for {set k [expr {$anchor - 1}]} {$k >= 0} {incr k -1} {
    set step [expr {[lindex $principal $k] - [lindex $principal $k+1]}]
    set step [expr {$step - 360.0*round($step/360.0)}]
    lset phases $k [expr {[lindex $phases $k+1] + $step}]
}

# CROSSOVER

# ugf_hz and pm_deg are read where |T| falls through 1 with the least margin (180 degrees plus
# the phase), which is the usual crossover when there is only one. pm_min_deg takes every
# crossing of 1, rising ones on a plateau too, at 180 degrees less the magnitude of the phase, so
# a lead past +180 degrees counts as negative like a lag past -180 degrees.
set crossings {}
set margins {}
for {set k 0} {$k < $count - 1} {incr k} {
    set left [lindex $magnitudes $k]
    set right [lindex $magnitudes $k+1]
    if {($left < 1.0) == ($right < 1.0)} {
        continue
    }
    set high [expr {log10($left)}]
    set low [expr {log10($right)}]
    set fraction [expr {$high/($high - $low)}]
    set fa [expr {log10([lindex $frequencies $k])}]
    set fb [expr {log10([lindex $frequencies $k+1])}]
    set ugf [expr {10.0**($fa + $fraction*($fb - $fa))}]
    set phase [expr {[lindex $phases $k] + $fraction*([lindex $phases $k+1] - [lindex $phases $k])}]
    lappend margins [expr {180.0 - abs($phase)}]
    if {$left >= 1.0} {
        lappend crossings [list $ugf [expr {180.0 + $phase}]]
    }
}
if {![llength $crossings]} {
    set first [expr {20.0*log10([lindex $magnitudes 0])}]
    set last [expr {20.0*log10([lindex $magnitudes end])}]
    fail [format "|T| never falls through 1 between %g and %g Hz (%.2f dB to %.2f dB)" \
              [lindex $frequencies 0] [lindex $frequencies end] $first $last]
}
lassign [lindex [lsort -real -index 1 $crossings] 0] ugf margin
set margin_least [tcl::mathfunc::min {*}$margins]

# GAIN MARGIN

# gm_db is the least of -20 log10 |T| where the unwrapped phase passes an odd multiple of 180
# degrees, either way. A crossing where |T| > 1 gives a negative figure, so a conditionally
# stable loop fails a minimum on it. A real loop always reaches -180 degrees somewhere, so a phase
# that never gets there means the sweep stops too early, and the script fails rather than guess.
set gains {}
for {set k 0} {$k < $count - 1} {incr k} {
    set pa [lindex $phases $k]
    set pb [lindex $phases $k+1]
    if {floor(($pa + 180.0)/360.0) == floor(($pb + 180.0)/360.0)} {
        continue
    }
    set target [expr {360.0*floor((max($pa, $pb) + 180.0)/360.0) - 180.0}]
    set fraction [expr {($target - $pa)/($pb - $pa)}]
    set ga [expr {log10([lindex $magnitudes $k])}]
    set gb [expr {log10([lindex $magnitudes $k+1])}]
    lappend gains [expr {-20.0*($ga + $fraction*($gb - $ga))}]
}
if {![llength $gains]} {
    set lowest [tcl::mathfunc::min {*}$phases]
    set highest [tcl::mathfunc::max {*}$phases]
    fail [format "the phase stays between %.1f and %.1f degrees from %g to %g Hz, so the gain margin\
                  is not seen (extend the sweep)" $lowest $highest [lindex $frequencies 0] [lindex $frequencies end]]
}

# LOOP GAIN FILE

set path [data_path loop_gain.txt]
if {[catch {open $path w} channel]} {
    fail "cannot write $path"
}
puts $channel "# Generated by bench/tian.tcl from $name1 and $name2"
puts $channel "# frequency_hz magnitude_db phase_deg"
foreach frequency $frequencies magnitude $magnitudes phase $phases {
    puts $channel [format "%.8e %.8e %.8e" $frequency [expr {20.0*log10($magnitude)}] $phase]
}
close $channel

# FIGURES

puts [format "ugf_hz = %.6g" $ugf]
puts [format "pm_deg = %.6g" $margin]
puts [format "pm_min_deg = %.6g" $margin_least]
puts [format "gm_db = %.6g" [tcl::mathfunc::min {*}$gains]]
puts [format "dc_loop_db = %.6g" [expr {20.0*log10([lindex $magnitudes 0])}]]
if {[llength $crossings] > 1} {
    puts "crossings = [llength $crossings]"
}
