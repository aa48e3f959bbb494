package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
set script [file join $root bench tian.tcl]
set deck [file join $root tests cases tian_loop.cir]
set scratch [makeDirectory tian]
set env(SIGNOFF_DIR) $scratch
set pi [expr {acos(-1.0)}]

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

proc cpolar {magnitude degrees} {
    set radians [expr {$degrees*acos(-1.0)/180.0}]
    list [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set term1 [cmul $a [csub [cmul $e $i] [cmul $f $h]]]
    set term2 [cmul $b [csub [cmul $d $i] [cmul $f $g]]]
    set term3 [cmul $c [csub [cmul $d $h] [cmul $e $g]]]
    cadd [csub $term1 $term2] $term3
}

# PROBE MODEL

# The loop outside the probe is a two-port between the driver side a and the load side x, with
# port currents Ia = Ya Va + Gf Vx and Ix = Gr Va + Yx Vx. Gf carries the signal from x round
# to a, so T = Gf / (Ya + Yx) when Gr = 0.
set orientations {
    documented {plus x minus a feed x sign 1}
    mirrored   {plus a minus x feed a sign 1}
    reversed_v {plus a minus x feed x sign 1}
    reversed_i {plus x minus a feed x sign -1}
}

proc probe_readings {ports orientation vsource isource} {
    lassign $ports ya yx gf gr
    dict with orientation {}
    foreach node {a x} {
        set stamp($node) [expr {($plus eq $node) - ($minus eq $node)}]
    }
    set matrix [list \
        [list $ya $gf [list $stamp(a) 0.0]] \
        [list $gr $yx [list $stamp(x) 0.0]] \
        [list [list $stamp(a) 0.0] [list $stamp(x) 0.0] {0.0 0.0}]]
    set drive [list \
        [list [expr {$feed eq "a" ? $sign*$isource : 0.0}] 0.0] \
        [list [expr {$feed eq "x" ? $sign*$isource : 0.0}] 0.0] \
        [list $vsource 0.0]]

    set determinant [det3 $matrix]
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $drive $row]
        }
        lappend solution [cdiv [det3 $replaced] $determinant]
    }
    lassign $solution va vx current
    list [expr {$feed eq "a" ? $va : $vx}] $current
}

proc write_probe {name frequencies model orientation} {
    set rows1 {}
    set rows2 {}
    foreach frequency $frequencies {
        set ports [{*}$model $frequency]
        lassign [probe_readings $ports $orientation 1.0 0.0] v1 i1
        lassign [probe_readings $ports $orientation 0.0 1.0] v2 i2
        lappend rows1 [format " %.8e  %.8e  %.8e  %.8e  %.8e" $frequency {*}$v1 {*}$i1]
        lappend rows2 [format " %.8e  %.8e  %.8e  %.8e  %.8e" $frequency {*}$v2 {*}$i2]
    }
    set header " frequency       v(x)            v(x)            i(vprobe)       i(vprobe)"
    foreach run {1 2} rows [list $rows1 $rows2] {
        set channel [open [file join $::scratch ${name}_run$run.txt] w]
        puts $channel $header
        puts $channel [join $rows \n]
        close $channel
    }
    list ${name}_run1.txt ${name}_run2.txt
}

proc log_sweep {start stop per_decade} {
    set points {}
    set count [expr {int(round(log10($stop/$start)*$per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {$start*10.0**(double($k)/$per_decade)}]
    }
    return $points
}

# LOOP MODELS

# same element values and delay as tests/cases/tian_loop.cir
proc two_pole_ports {gain delay frequency} {
    set omega [expr {2*$::pi*$frequency}]
    set r1 1e6
    set c1 [expr {1/(2*$::pi*100*$r1)}]
    set r2 30e3
    set c2 50e-12
    set rx 60e3
    set cx [expr {(1/$r2 + 1/$rx)/(2*$::pi*100e3) - $c2}]
    set first [cdiv [list [expr {100e-6*$r1}] 0.0] [list 1.0 [expr {$omega*$r1*$c1}]]]
    set lag [cpolar 1.0 [expr {-360.0*$frequency*$delay}]]
    list [list [expr {1/$r2}] [expr {$omega*$c2}]] \
         [list [expr {1/$rx}] [expr {$omega*$cx}]] \
         [cmul [cmul [list [expr {$gain*500e-6}] 0.0] $first] $lag] \
         {0.0 0.0}
}

proc two_pole_loop {gain delay what frequency} {
    set f $frequency
    if {$what eq "magnitude"} {
        return [expr {1000.0*$gain/(hypot(1, $f/100.0)*hypot(1, $f/100e3))}]
    }
    expr {-(atan($f/100.0) + atan($f/100e3))*180/$::pi - 360.0*$f*$delay}
}

proc ports_for {loop frequency} {
    set omega [expr {2*$::pi*$frequency}]
    set ya [list [expr {1/30e3}] [expr {$omega*50e-12}]]
    set yx [list [expr {1/60e3}] [expr {$omega*30e-12}]]
    set gain [cpolar [{*}$loop magnitude $frequency] [{*}$loop phase $frequency]]
    list $ya $yx [cmul $gain [cadd $ya $yx]] {0.0 0.0}
}

proc notch_loop {delay what frequency} {
    set f $frequency
    set zero [expr {1 - ($f/20e3)**2}]
    if {$what eq "magnitude"} {
        return [expr {1000.0*hypot($zero, $f/(5*20e3))
                      /(hypot(1, $f/100.0)*hypot(1, $f/1e6)*hypot($zero, $f/(0.5*20e3)))}]
    }
    expr {(atan2($f/(5*20e3), $zero) - atan2($f/(0.5*20e3), $zero)
           - atan($f/100.0) - atan($f/1e6))*180/$::pi - 360.0*$f*$delay}
}

proc three_pole_loop {what frequency} {
    set f $frequency
    if {$what eq "magnitude"} {
        return [expr {1000.0/(hypot(1, $f/100.0)*(1 + ($f/10e3)**2))}]
    }
    expr {-(atan($f/100.0) + 2*atan($f/10e3))*180/$::pi}
}

proc one_pole_loop {what frequency} {
    if {$what eq "magnitude"} {
        return [expr {1e4/hypot(1, $frequency/10.0)}]
    }
    expr {-atan($frequency/10.0)*180/$::pi}
}

# Three zeros at the origin put the phase at +250 degrees at the bottom of the sweep.
proc high_pass_loop {what frequency} {
    set f $frequency
    if {$what eq "magnitude"} {
        return [expr {100.0*($f/10.0)**3/(hypot(1, $f/10.0)**3*hypot(1, $f/1e3)*hypot(1, $f/300e3))}]
    }
    expr {(3*(90 - atan($f/10.0)*180/$::pi)) - (atan($f/1e3) + atan($f/300e3))*180/$::pi}
}

# A dominant pole below the sweep keeps the phase beyond -45 degrees at its bottom, and four
# poles at 20 kHz carry it through -360 degrees far above crossover.
proc lag_loop {what frequency} {
    set f $frequency
    if {$what eq "magnitude"} {
        return [expr {1e4/(hypot(1, $f/0.3)*hypot(1, $f/20e3)**4)}]
    }
    expr {-(atan($f/0.3) + 4*atan($f/20e3))*180/$::pi}
}

proc delayed {delay loop what frequency} {
    set value [{*}$loop $what $frequency]
    if {$what eq "magnitude"} {
        return $value
    }
    expr {$value - 360.0*$frequency*$delay}
}

# One pole at 10 Hz with its crossover at 10 kHz, bent by Gaussian bumps over log f (dB for
# |T|, degrees for the phase) and a delay. It need not be causal, because the probe model takes
# any T.
proc bump {height center width frequency} {
    set x [expr {(log10($frequency) - $center)/$width}]
    expr {$height*exp(-$x*$x)}
}

proc shaped_loop {gain_bumps phase_bumps delay what frequency} {
    set f $frequency
    if {$what eq "magnitude"} {
        set db 0.0
        foreach shape $gain_bumps {
            set db [expr {$db + [bump {*}$shape $f]}]
        }
        return [expr {1e3/hypot(1, $f/10.0)*10.0**($db/20.0)}]
    }
    set degrees [expr {-atan($f/10.0)*180/$::pi - 360.0*$f*$delay}]
    foreach shape $phase_bumps {
        set degrees [expr {$degrees + [bump {*}$shape $f]}]
    }
    return $degrees
}

proc low_loop {what frequency} {
    if {$what eq "magnitude"} {
        return [expr {0.5/hypot(1, $frequency/100.0)}]
    }
    expr {-atan($frequency/100.0)*180/$::pi}
}

# EXACT ANSWERS

# Crossings of an analytic loop, bracketed on a fine grid and refined by bisection: where |T|
# passes 1 (frequency, phase, falling or not) and where the phase passes an odd multiple of 180
# degrees (frequency, |T|).
proc refine {test low high} {
    set side [{*}$test $low]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[{*}$test $middle] == $side} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc below_unity {loop frequency} {
    expr {[{*}$loop magnitude $frequency] < 1.0}
}

proc phase_turn {loop frequency} {
    expr {floor(([{*}$loop phase $frequency] + 180.0)/360.0)}
}

proc loop_crossings {loop start stop} {
    set unity {}
    set turns {}
    set grid [log_sweep $start $stop 2000]
    for {set k 0} {$k < [llength $grid] - 1} {incr k} {
        set low [lindex $grid $k]
        set high [lindex $grid $k+1]
        if {[below_unity $loop $low] != [below_unity $loop $high]} {
            set f [refine [list below_unity $loop] $low $high]
            lappend unity [list $f [{*}$loop phase $f] [below_unity $loop $high]]
        }
        if {[phase_turn $loop $low] != [phase_turn $loop $high]} {
            set f [refine [list phase_turn $loop] $low $high]
            lappend turns [list $f [{*}$loop magnitude $f]]
        }
    }
    list $unity $turns
}

# The figures that bench/tian.tcl must print for an analytic loop swept from start to stop.
proc loop_answer {loop start stop} {
    lassign [loop_crossings $loop $start $stop] unity turns
    set falling {}
    set margins {}
    foreach crossing $unity {
        lassign $crossing frequency phase falls
        lappend margins [expr {180.0 - abs($phase)}]
        if {$falls} {
            lappend falling [list $frequency [expr {180.0 + $phase}]]
        }
    }
    lassign [lindex [lsort -real -index 1 $falling] 0] ugf pm
    set gains [lmap turn $turns {expr {-20*log10([lindex $turn 1])}}]
    dict create ugf_hz $ugf pm_deg $pm pm_min_deg [tcl::mathfunc::min {*}$margins] \
        gm_db [tcl::mathfunc::min {*}$gains] \
        dc_loop_db [expr {20*log10([{*}$loop magnitude $start])}] \
        unity $unity turns $turns
}

# RUNNING THE SCRIPT

proc run_tian {args} {
    run_script $::script {*}$args
}

set tolerances {ugf_hz 1e-3 pm_deg 0.1 pm_min_deg 0.1 gm_db 0.05 dc_loop_db 0.01}

# ugf_hz is held to a relative tolerance, the others to absolute ones.
proc judged {result answer {names {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db}}} {
    set values [figures $result]
    set judgement [list [dict get $result status] [dict keys $values]]
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend judgement "$name missing: [dict get $result errors]"
            continue
        }
        set expected [dict get $answer $name]
        set tolerance [dict get $::tolerances $name]
        if {$name eq "ugf_hz"} {
            set tolerance [expr {$tolerance*$expected}]
        }
        lappend judgement [near [dict get $values $name] $expected $tolerance]
    }
    return $judgement
}

proc rewrite {name lines} {
    set channel [open [file join $::scratch $name] w]
    puts $channel [join $lines \n]
    close $channel
    return $name
}

proc file_lines {name} {
    set channel [open [file join $::scratch $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

set sweep [log_sweep 10 10e6 200]
set short_sweep [log_sweep 10 1e6 200]
set documented [dict get $orientations documented]

# The 100 ns delay takes the phase through -180 degrees near 400 kHz, 24 dB below unity.
set delay 100e-9
set plain_files [write_probe plain $sweep [list two_pole_ports 1.0 $delay] $documented]
set plain_answer [loop_answer [list two_pole_loop 1.0 $delay] 10 10e6]

# KNOWN ANSWERS

test tian-1.1 {two-pole loop with loads at both sides gives the exact figures} -body {
    judged [run_tian {*}$plain_files] $plain_answer
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-1.2 {probe mirrored to the driver side gives the same loop gain} -body {
    set files [write_probe mirrored $sweep [list two_pole_ports 1.0 $delay] [dict get $orientations mirrored]]
    judged [run_tian {*}$files] $plain_answer
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-1.3 {twice the forward gain moves the crossover and takes 6.02 dB off the gain margin} -body {
    set files [write_probe double $sweep [list two_pole_ports 2.0 $delay] $documented]
    set double [figures [run_tian {*}$files]]
    set single [figures [run_tian {*}$plain_files]]
    list {*}[lrange [judged [run_tian {*}$files] [loop_answer [list two_pole_loop 2.0 $delay] 10 10e6]] 2 end] \
         [expr {[dict get $double ugf_hz] > 1.3*[dict get $single ugf_hz]}] \
         [near [expr {[dict get $single gm_db] - [dict get $double gm_db]}] [expr {20*log10(2)}] 0.01] \
         [expr {[dict get $single gm_db] > 20}]
} -result {ok ok ok ok ok 1 ok 1}

test tian-1.4 {phase is unwrapped past -180 degrees, so an unstable loop has negative margins} -body {
    set files [write_probe unstable $short_sweep {ports_for three_pole_loop} $documented]
    set answer [loop_answer three_pole_loop 10 1e6]
    list {*}[judged [run_tian {*}$files] $answer] \
         [expr {[dict get $answer pm_deg] < -30}] [expr {[dict get $answer gm_db] < -10}]
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok 1 1}

# The delay takes the phase through -180 degrees near 10 MHz. The gain margin is not judged on
# a grid this coarse.
test tian-1.5 {coarse grid is interpolated on logarithmic axes} -body {
    set loop {delayed 25e-9 one_pole_loop}
    set files [write_probe coarse [log_sweep 1.3 13e6 5] [list ports_for $loop] $documented]
    judged [run_tian {*}$files] [loop_answer $loop 1.3 13e6] {ugf_hz pm_deg pm_min_deg dc_loop_db}
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok}

# The rising crossing near 2 Hz has a lead past +180 degrees, so pm_min_deg is negative there,
# and the phase passes +180 degrees near 6 Hz with |T| above 1.
test tian-1.6 {phase is anchored at the first point near 0 degrees, not at the first point} -body {
    set files [write_probe high_pass [log_sweep 1 10e6 200] {ports_for high_pass_loop} $documented]
    set answer [loop_answer high_pass_loop 1 10e6]
    list [llength [dict get $answer unity]] [expr {[high_pass_loop phase 1] > 200}] \
         [expr {[dict get $answer pm_min_deg] < -50}] [expr {[dict get $answer gm_db] < -20}] \
         {*}[judged [run_tian {*}$files] $answer]
} -result {2 1 1 1 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

# The folder exists but holds no probe files, because the script writes its loop gain there.
test tian-1.7 {absolute paths are read as given} -body {
    set env(SIGNOFF_DIR) [file join $scratch nowhere]
    file mkdir $env(SIGNOFF_DIR)
    set result [run_tian {*}[lmap name $plain_files {file join $scratch $name}]]
    set env(SIGNOFF_DIR) $scratch
    judged $result $plain_answer
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-1.8 {phase is anchored where |T| exceeds 1, not far above crossover} -body {
    set files [write_probe lagging [log_sweep 1 10e6 100] {ports_for lag_loop} $documented]
    set answer [loop_answer lag_loop 1 10e6]
    list [llength [dict get $answer unity]] [expr {[lag_loop phase 1] < -45}] \
         [expr {[lag_loop phase 10e6] < -360}] {*}[judged [run_tian {*}$files] $answer]
} -result {1 1 1 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

# LOOP GAIN FILE

proc loop_gain_rows {} {
    set channel [open [file join $::scratch loop_gain.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lrange $lines 0 1] [lrange $lines 2 end]
}

test tian-1.9 {loop gain is written in the run folder, in dB and unwrapped degrees} -body {
    file delete [file join $scratch loop_gain.txt]
    set result [run_tian {*}$plain_files]
    lassign [loop_gain_rows] header rows
    set frequencies {}
    set worst_db 0.0
    set worst_deg 0.0
    foreach row $rows {
        lassign $row frequency db degrees
        lappend frequencies $frequency
        set expected_db [expr {20*log10([two_pole_loop 1.0 $delay magnitude $frequency])}]
        set expected_deg [two_pole_loop 1.0 $delay phase $frequency]
        set worst_db [expr {max($worst_db, abs($db - $expected_db))}]
        set worst_deg [expr {max($worst_deg, abs($degrees - $expected_deg))}]
    }
    list [dict get $result status] [lindex $header 1] [llength $rows] \
         [near [lindex $frequencies 0] 10 1e-6] [near [lindex $frequencies end] 10e6 1e-1] \
         [near [lindex $rows 0 1] 59.957 0.005] [near [lindex $rows end 2] -539.43 0.05] \
         [expr {$worst_db < 0.01}] [expr {$worst_deg < 0.1}]
} -result {0 {# frequency_hz magnitude_db phase_deg} 1201 ok ok ok ok 1 1}

# ORIENTATION

test tian-2.1 {reversed probe voltage source is refused} -body {
    set ports [list two_pole_ports 1.0 $delay]
    refused [run_tian {*}[write_probe reversed_v $sweep $ports [dict get $orientations reversed_v]]]
} -result {1 {} 1}

test tian-2.2 {reversed probe current source is refused} -body {
    set ports [list two_pole_ports 1.0 $delay]
    refused [run_tian {*}[write_probe reversed_i $sweep $ports [dict get $orientations reversed_i]]]
} -result {1 {} 1}

# SEVERAL CROSSINGS

# Margin at each crossing of unity, in frequency order.
proc unity_margins {answer} {
    lmap crossing [dict get $answer unity] {
        expr {round(180.0 - abs([lindex $crossing 1]))}
    }
}

test tian-3.1 {two falling crossings, the lower one with less margin} -body {
    set loop {notch_loop 0.3e-6}
    set files [write_probe notch $short_sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 1e6]
    set result [run_tian {*}$files]
    list [unity_margins $answer] {*}[judged $result $answer] [dict get [figures $result] crossings]
} -result {{40 140 97} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db crossings} ok ok ok ok ok 2}

test tian-3.2 {two falling crossings, the upper one with less margin} -body {
    set loop {notch_loop 3e-6}
    set files [write_probe notch_delay $short_sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 1e6]
    set result [run_tian {*}$files]
    list [unity_margins $answer] {*}[judged $result $answer] [dict get [figures $result] crossings]
} -result {{24 115 10} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db crossings} ok ok ok ok ok 2}

# A 14 dB bump near 40 kHz holds |T| near unity from 12 to 47 kHz, where it crosses three times.
set plateau {{14 4.6 0.35}}

test tian-3.3 {plateau with the phase falling, least margin at the last crossing} -body {
    set loop [list shaped_loop $plateau {{-70 5.0 0.6}} 1e-7]
    set files [write_probe plateau_falling $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    set result [run_tian {*}$files]
    list [unity_margins $answer] {*}[judged $result $answer] [dict get [figures $result] crossings]
} -result {{83 76 36} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db crossings} ok ok ok ok ok 2}

test tian-3.4 {plateau with the phase rising, least margin at the first crossing} -body {
    set loop [list shaped_loop $plateau {{-80 4.0 0.5} {60 5.0 0.4}} 1e-7]
    set files [write_probe plateau_rising $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    set result [run_tian {*}$files]
    list [unity_margins $answer] {*}[judged $result $answer] [dict get [figures $result] crossings]
} -result {{12 27 106} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db crossings} ok ok ok ok ok 2}

test tian-3.5 {plateau with the least margin where |T| rises back through 1} -body {
    set loop [list shaped_loop $plateau {{-50 4.23 0.1}} 1e-7]
    set files [write_probe plateau_dip $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    set values [figures [run_tian {*}$files]]
    list [unity_margins $answer] [judged [run_tian {*}$files] $answer] \
         [expr {[dict get $values pm_min_deg] < [dict get $values pm_deg] - 30}]
} -result {{86 39 88} {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db crossings} ok ok ok ok ok} 1}

# REFUSED INPUT

test tian-4.1 {loop gain below 1 everywhere is refused} -body {
    refused [run_tian {*}[write_probe low $sweep {ports_for low_loop} $documented]]
} -result {1 {} 1}

test tian-4.2 {missing file is refused} -body {
    refused [run_tian [lindex $plain_files 0] absent_run2.txt]
} -result {1 {} 1}

test tian-4.3 {garbled number is refused} -body {
    set lines [file_lines [lindex $plain_files 1]]
    lset lines 40 [string map {e+ x+} [lindex $lines 40]]
    refused [run_tian [lindex $plain_files 0] [rewrite garbled_run2.txt $lines]]
} -result {1 {} 1}

test tian-4.4 {row with a missing column is refused} -body {
    set lines [file_lines [lindex $plain_files 0]]
    lset lines 100 [lrange [lindex $lines 100] 0 3]
    refused [run_tian [rewrite short_row_run1.txt $lines] [lindex $plain_files 1]]
} -result {1 {} 1}

test tian-4.5 {header of real vectors is refused} -body {
    set lines [file_lines [lindex $plain_files 0]]
    lset lines 0 " frequency       v(x)            vp(x)           i(vprobe)       i(vprobe)"
    refused [run_tian [rewrite real_run1.txt $lines] [lindex $plain_files 1]]
} -result {1 {} 1}

test tian-4.6 {current and voltage columns in the wrong order are refused} -body {
    set lines [file_lines [lindex $plain_files 0]]
    lset lines 0 " frequency       i(vprobe)       i(vprobe)       v(x)            v(x)"
    refused [run_tian [rewrite order_run1.txt $lines] [lindex $plain_files 1]]
} -result {1 {} 1}

test tian-4.7 {frequency grids that differ are refused} -body {
    set lines [file_lines [lindex $plain_files 1]]
    set row [lindex $lines 300]
    lset row 0 [format %.8e [expr {[lindex $row 0]*1.01}]]
    lset lines 300 " [join $row {  }]"
    refused [run_tian [lindex $plain_files 0] [rewrite shifted_run2.txt $lines]]
} -result {1 {} 1}

test tian-4.8 {grids of different length are refused} -body {
    set lines [lrange [file_lines [lindex $plain_files 1]] 0 end-1]
    refused [run_tian [lindex $plain_files 0] [rewrite fewer_run2.txt $lines]]
} -result {1 {} 1}

test tian-4.9 {two points that straddle the crossover are too few} -body {
    set files {}
    foreach run {0 1} {
        set lines [file_lines [lindex $plain_files $run]]
        set kept [list [lindex $lines 0] [lindex $lines 1] [lindex $lines 1000]]
        lappend files [rewrite two_run[expr {$run + 1}].txt $kept]
    }
    refused [run_tian {*}$files]
} -result {1 {} 1}

test tian-4.10 {one argument is refused} -body {
    refused [run_tian [lindex $plain_files 0]]
} -result {1 {} 1}

# SIMULATOR

# The deck is run in the scratch folder because wrdata writes to the working directory.
proc simulate {text} {
    set path [file join $::scratch deck.cir]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    file delete [file join $::scratch tian_run1.txt] [file join $::scratch tian_run2.txt]
    set here [pwd]
    cd $::scratch
    set failed [catch {exec ngspice -b $path >ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
}

proc deck_text {} {
    set channel [open $::deck r]
    set text [read $channel]
    close $channel
    return $text
}

test tian-5.1 {ngspice deck with the documented probe gives the exact figures} -body {
    simulate [deck_text]
    judged [run_tian tian_run1.txt tian_run2.txt] $plain_answer
} -result {0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-5.2 {ngspice deck with the probe voltage source reversed is refused} -body {
    set text [deck_text]
    set reversed [string map {"vprobe x drv" "vprobe drv x"} $text]
    simulate $reversed
    list [expr {$reversed ne $text}] {*}[refused [run_tian tian_run1.txt tian_run2.txt]]
} -result {1 1 {} 1}

# GAIN MARGIN

# Phase crossings of -180 degrees, frequency and |T| in dB, in frequency order.
proc phase_gains {answer} {
    lmap turn [dict get $answer turns] {
        format "%.2g %.1f" [lindex $turn 0] [expr {20*log10([lindex $turn 1])}]
    }
}

test tian-6.1 {two dips of the phase past -180 degrees, the lower one nearer unity} -body {
    set loop {shaped_loop {} {{-100 5.0 0.15} {-100 6.0 0.15}} 0}
    set files [write_probe dips_lower $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    list [phase_gains $answer] {*}[judged [run_tian {*}$files] $answer]
} -result {{{8.9e+04 -19.0} {1.1e+05 -21.0} {8.9e+05 -39.0} {1.1e+06 -41.0}} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-6.2 {two dips of the phase past -180 degrees, the upper one nearer unity} -body {
    set loop {shaped_loop {{30 6.0 0.15}} {{-100 5.0 0.15} {-100 6.0 0.15}} 0}
    set files [write_probe dips_upper $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    list [phase_gains $answer] {*}[judged [run_tian {*}$files] $answer]
} -result {{{8.9e+04 -19.0} {1.1e+05 -21.0} {8.9e+05 -12.0} {1.1e+06 -14.0}} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok}

test tian-6.3 {phase past -180 degrees where |T| is above 1 gives a negative gain margin} -body {
    set loop {shaped_loop {} {{-110 3.5 0.1}} 1e-7}
    set files [write_probe conditional $sweep [list ports_for $loop] $documented]
    set answer [loop_answer $loop 10 10e6]
    set values [figures [run_tian {*}$files]]
    list [phase_gains $answer] {*}[judged [run_tian {*}$files] $answer] \
         [expr {[dict get $values pm_deg] > 80}]
} -result {{{2.9e+03 10.9} {3.5e+03 9.1} {2.5e+06 -48.0}} 0 {ugf_hz pm_deg pm_min_deg gm_db dc_loop_db} ok ok ok ok ok 1}

test tian-6.4 {phase that never reaches -180 degrees within the sweep is refused} -body {
    set files [write_probe no_delay $sweep {two_pole_ports 1.0 0.0} $documented]
    set result [run_tian {*}$files]
    list {*}[refused $result] [regexp {extend the sweep} [dict get $result errors]]
} -result {1 {} 1 1}

test tian-6.5 {value that is not a number at the phase crossing is refused} -body {
    set frequency [lindex [dict get $plain_answer turns] 0 0]
    set lines [file_lines [lindex $plain_files 0]]
    set index [lsearch -real -sorted -bisect [lmap line [lrange $lines 1 end] {lindex $line 0}] $frequency]
    set row [lindex $lines $index+1]
    lset row 3 nan
    lset lines $index+1 " [join $row {  }]"
    refused [run_tian [rewrite nan_run1.txt $lines] [lindex $plain_files 1]]
} -result {1 {} 1}

cleanupTests
