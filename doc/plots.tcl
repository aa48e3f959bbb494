proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e300}
}

# READING

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a numeric table whose first column never decreases. Lines starting with # are
# comments. With a scale name, the first other line must be the header that ngspice writes
# under wr_vecnames, beginning with that name.
proc read_table {path count {scale {}}} {
    set rows {}
    set header [expr {$scale eq ""}]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {[llength $fields] != $count || [lindex $fields 0] ne $scale} {
                error "$path: header '[join $fields]' is not $scale and [expr {$count - 1}] more columns"
            }
            set header 1
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $number: [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] < [lindex $rows end 0]} {
            error "$path line $number: [lindex $fields 0] is below the line before it"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] rows of data, at least 2 are needed"
    }
    return $rows
}

# A figure printed once as "name = value", as in a run log or a post-processing log
proc read_figure {path name} {
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" [read_text $path]]
    if {![llength $found]} {
        error "$path: no $name"
    }
    if {[llength $found] > 2} {
        error "$path: $name is printed [expr {[llength $found]/2}] times"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "$path: $name = '$value' is not a number"
    }
    return $value
}

# Which cells of a run were extracted, from the cells.spice that signoff writes in its folder
proc netlist_views {folder} {
    set extracted [regexp -all -inline -line {^\* (\S+), extracted\M} [read_text [file join $folder cells.spice]]]
    set cells [lsort -unique [dict values $extracted]]
    if {![llength $cells]} {
        return "all cells schematic"
    }
    return "extracted [join $cells { and }], other cells schematic"
}

proc run_folder {run bench point} {
    set folder [file join $run spec $bench $point]
    if {![file isdirectory $folder]} {
        error "missing $folder (no $bench run at $point in $run)"
    }
    return $folder
}

# Caption naming the run, the bench with its corners and the netlists
proc caption {run bench points views} {
    set views [join [lsort -unique $views] " / "]
    return "Run $run, $bench at [join $points {, }] ($views)"
}

# DATA HANDLING

proc within {rows low high} {
    set kept {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$x >= $low && $x <= $high} {
            lappend kept $row
        }
    }
    return $kept
}

proc covers {rows low high path} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $low*(1 + 1e-9) || $last < $high*(1 - 1e-9)} {
        error "$path spans $first to $last, not $low to $high"
    }
}

# Bins of equal width at whole multiples of it, from the lowest value to the highest, as
# pairs of lower edge and count, empty bins included. A value on an edge goes to the bin above.
proc histogram {values width} {
    if {![llength $values]} {
        error "no values to bin"
    }
    if {$width <= 0} {
        error "bin width $width is not positive"
    }
    set counts {}
    foreach value $values {
        dict incr counts [expr {int(floor($value/$width + 1e-9))}]
    }
    set indices [lsort -integer [dict keys $counts]]
    set bins {}
    for {set index [lindex $indices 0]} {$index <= [lindex $indices end]} {incr index} {
        set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 0}]
        lappend bins [list [expr {$index*$width}] $count]
    }
    return $bins
}

# Keeps a row where a column has moved by more than its tolerance since the last kept row, or
# where the scale has advanced by a step, and the row before it too, so an edge keeps its shape.
proc decimate {rows tolerances step} {
    set last [lindex $rows 0]
    set kept [list $last]
    set previous $last
    set previous_kept 1
    foreach row [lrange $rows 1 end] {
        set keep [expr {[lindex $row 0] - [lindex $last 0] >= $step}]
        foreach value [lrange $row 1 end] reference [lrange $last 1 end] tolerance $tolerances {
            if {abs($value - $reference) > $tolerance} {
                set keep 1
            }
        }
        if {$keep} {
            if {!$previous_kept} {
                lappend kept $previous
            }
            lappend kept $row
            set last $row
        }
        set previous_kept $keep
        set previous $row
    }
    if {!$previous_kept} {
        lappend kept $previous
    }
    return $kept
}

proc mean_and_deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    list $mean [expr {sqrt($squares/($count - 1))}]
}

# GNUPLOT

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return "[join $lines \n]\n"
}

proc caption_label {text} {
    return "set label 100 [quoted $text] at screen 0.01, screen 0.025 font \",8\" noenhanced\n"
}

# The picture goes to a partial file first, so a failed run of gnuplot leaves no plot behind.
# Any message from gnuplot fails the plot, because its warnings are about data left undrawn.
proc draw {path body} {
    set partial $path.part
    file delete $partial
    set script "set terminal pngcairo size 640,400 font \"sans,9\"\n"
    append script "set output [quoted $partial]\n"
    append script "set label 101 \"Generated by doc/plots.tcl\" at screen 0.01, screen 0.97 left font \",7\" textcolor rgb \"#808080\"\n"
    append script "$body\nunset output\n"
    set failed [catch {exec gnuplot << $script 2>@1} output]
    if {$failed || $output ne ""} {
        file delete $partial
        error "gnuplot failed on $path: $output"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
        error "gnuplot wrote nothing for $path"
    }
    file rename -force $partial $path
}

# PLOTS

proc channel_gain {run} {
    set corners {tt ss_cold ff_hot}
    set body ""
    set views {}
    set curves {}
    foreach corner $corners {
        set folder [run_folder $run chan_ac $corner]
        set path [file join $folder gain.txt]
        set rows [read_table $path 2 frequency]
        covers $rows 1 1e6 $path
        append body [datablock $corner [within $rows 1 1e6]]
        lappend views [netlist_views $folder]
        lappend curves "\$$corner using 1:2 with lines linewidth 1.5 title [quoted $corner] noenhanced"
    }
    append body [caption_label [caption $run chan_ac $corners $views]]
    append body {
set title "Channel gain"
set bmargin 5
set logscale x
set xrange [1:1e6]
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set grid
set key bottom center
}
    append body "plot [join $curves {, }]\n"
}

proc loop_gain {run} {
    set body ""
    set views {}
    set magnitudes {}
    set phases {}
    set arrows ""
    foreach stage {1 2} color {"#0060ad" "#dd181f"} {
        set folder [run_folder $run stb$stage tt]
        set rows [read_table [file join $folder loop_gain.txt] 3]
        set log [file join $folder post.log]
        set ugf [read_figure $log ugf_hz]
        set margin [read_figure $log pm_deg]
        append body [datablock stage$stage $rows]
        lappend views [netlist_views $folder]
        set name [format "Stage %d, crossover %.3g kHz, phase margin %.1f deg" $stage [expr {$ugf/1e3}] $margin]
        lappend magnitudes "\$stage$stage using 1:2 with lines linewidth 1.5 linecolor rgb \"$color\" notitle"
        append body [datablock crossover$stage [list [list $ugf 0 [expr {$margin - 180.0}]]]]
        lappend magnitudes "\$crossover$stage using 1:2 with points pointtype 7 linecolor rgb \"$color\" notitle"
        lappend phases "\$stage$stage using 1:3 with lines linewidth 1.5 linecolor rgb \"$color\" title [quoted $name]"
        lappend phases "\$crossover$stage using 1:3 with points pointtype 7 linecolor rgb \"$color\" notitle"
        append arrows "set arrow from $ugf, -180 to $ugf, [expr {$margin - 180.0}] heads size screen 0.006, 90 linecolor rgb \"$color\"\n"
    }
    append body [caption_label [caption $run "stb1, stb2" tt $views]]
    append body {
set multiplot layout 2, 1 title "Loop gain of both stages (Tian)" margins 0.1, 0.97, 0.17, 0.92 spacing 0, 0.04
set logscale x
set xrange [1:1e7]
set grid
set ylabel "|T| (dB)"
set format x ""
}
    append body "plot [join $magnitudes {, }], 0 with lines dashtype 3 linecolor rgb \"black\" notitle\n"
    append body {
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set ytics 90
set key bottom left Left reverse
}
    append body $arrows
    append body "plot [join $phases {, }], -180 with lines dashtype 3 linecolor rgb \"black\" notitle\n"
    append body "unset multiplot\n"
}

proc chips {run corner start stop} {
    set folder [run_folder $run chips $corner]
    set rows [within [read_table [file join $folder chips.txt] 9 time] $start $stop]
    if {[llength $rows] < 2} {
        error "[file join $folder chips.txt] holds no time points from $start to $stop s"
    }
    set rows [lmap row $rows {lrange $row 0 4}]
    set rows [decimate $rows {5e-3 5e-3 0.5e-3 0.5e-3} [expr {($stop - $start)/400.0}]]
    set body [datablock chips [lmap row $rows {
        lassign $row time clock chip out avg
        list [expr {$time*1e3}] $clock $chip $out $avg
    }]]
    append body [caption_label [caption $run chips $corner [list [netlist_views $folder]]]]
    append body "set xrange \[[expr {$start*1e3}]:[expr {$stop*1e3}]\]\n"
    append body {
set multiplot layout 2, 1 title "Chips, channel output and its average" margins 0.1, 0.97, 0.17, 0.92 spacing 0, 0.02
set grid
set ylabel "Voltage (V)"
set format x ""
set key top right horizontal
set offsets 0, 0, graph 0.25, 0
plot $chips using 1:4 with lines linewidth 1 title "out", \
     $chips using 1:5 with lines linewidth 1.5 title "avg"
set format x "%g"
set xlabel "Time (ms)"
set yrange [-0.05:*]
set offsets 0, 0, graph 0.3, 0
set ytics 0.2
plot $chips using 1:2 with lines linecolor rgb "#999999" title "clk", \
     $chips using 1:3 with lines linewidth 1.5 linecolor rgb "#dd181f" title "chip"
unset multiplot
}
}

proc slicer_offset {run width} {
    set pattern [file join $run spec slicer_os tt_sample_*]
    set folders [glob -nocomplain -type d $pattern]
    if {[llength $folders] < 2} {
        error "[llength $folders] mismatch samples match $pattern, at least 2 are needed"
    }
    set folders [lsort -dictionary $folders]
    set offsets {}
    set views {}
    foreach folder $folders {
        lappend offsets [read_figure [file join $folder run.log] offset_mv]
        lappend views [netlist_views $folder]
    }
    lassign [mean_and_deviation $offsets] mean deviation
    set bins [histogram $offsets $width]
    set body [datablock bins $bins]
    append body [caption_label [caption $run slicer_os [list "tt, [llength $offsets] mismatch samples"] $views]]
    set most [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
    append body "set offsets $width, $width, 0, 0\nset yrange \[0:[expr {$most + 1}]\]\n"
    append body [format "set title %s\n" [quoted [format "Slicer offset, mean %.2f mV, standard deviation %.2f mV" $mean $deviation]]]
    append body {
set bmargin 5
set xlabel "Offset (mV)"
set ylabel "Samples"
set style fill solid 0.5 border
set ytics 1
set grid ytics
}
    append body "plot \$bins using (\$1 + $width/2.0):2:($width) with boxes linecolor rgb \"#0060ad\" notitle\n"
}

proc noise {run} {
    set corners {tt ss_cold}
    set body ""
    set views {}
    set curves {}
    foreach corner $corners {
        set folder [run_folder $run noise $corner]
        set rows [read_table [file join $folder inoise.txt] 2 frequency]
        append body [datablock $corner [lmap row $rows {
            list [lindex $row 0] [expr {[lindex $row 1]*1e9}]
        }]]
        lappend views [netlist_views $folder]
        lappend curves "\$$corner using 1:2 with linespoints pointtype 7 pointsize 0.5 linewidth 1.5 title [quoted $corner] noenhanced"
    }
    append body [caption_label [caption $run noise $corners $views]]
    append body {
set title "Input-referred noise density (.noise)"
set bmargin 5
set logscale xy
set autoscale xfix
set xtics ("200" 200, "500" 500, "1k" 1e3, "2k" 2e3, "4k" 4e3)
set xlabel "Frequency (Hz)"
set ylabel "Noise (nV/sqrt(Hz))"
set grid xtics ytics mxtics mytics
set key top right
}
    append body "plot [join $curves {, }]\n"
}

proc error_rate {path} {
    set rows [read_table $path 3]
    foreach row $rows {
        foreach rate [lrange $row 1 2] {
            if {$rate < 0 || $rate > 1} {
                error "$path: error rate $rate at [lindex $row 0] mV is not between 0 and 1"
            }
        }
    }
    set counted [lmap row $rows {
        if {[lindex $row 1] <= 0} continue
        lrange $row 0 1
    }]
    set estimated [lmap row $rows {
        if {[lindex $row 2] <= 0} continue
        list [lindex $row 0] [lindex $row 2]
    }]
    if {![llength $estimated]} {
        error "$path: no estimated error rate above 0"
    }
    set body [datablock estimated $estimated]
    set curves [list "\$estimated using 1:2 with lines linewidth 1.5 title \"estimated\""]
    if {[llength $counted]} {
        append body [datablock counted $counted]
        lappend curves "\$counted using 1:2 with points pointtype 7 title \"counted\""
    }
    append body [caption_label "Channel model, $path. Counted rates of 0 are not drawn."]
    append body {
set title "Chip error rate against input level"
set bmargin 5
set logscale y
set format y "10^{%T}"
set xlabel "Input level (mV)"
set ylabel "Chip error rate"
set grid
set key top right
}
    append body "plot [join $curves {, }]\n"
}

# MAIN

proc main {arguments} {
    set options [dict create --run build/signoff/cadbas --out doc --chips-corner ss_cold \
                     --error-rate doc/error_rate.txt --chips-from 6.5e-3 --chips-to 10.5e-3 --bin-mv 0.5]
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $options] {, }]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name, known: [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    dict with options {}
    if {![file isdirectory ${--run}]} {
        error "missing run folder ${--run}"
    }

    # Every input is read before the first plot is drawn.
    set plots [dict create \
        plot_channel_gain.png [channel_gain ${--run}] \
        plot_loop_gain.png [loop_gain ${--run}] \
        plot_chips.png [chips ${--run} ${--chips-corner} ${--chips-from} ${--chips-to}] \
        plot_slicer_offset.png [slicer_offset ${--run} ${--bin-mv}] \
        plot_noise.png [noise ${--run}] \
        plot_error_rate.png [error_rate ${--error-rate}]]

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir ${--out}
    dict for {name body} $plots {
        set path [file join ${--out} $name]
        draw $path $body
        puts "plots: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        fail $message
    }
}
