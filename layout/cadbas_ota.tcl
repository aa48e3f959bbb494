snap internal
units microns
cellname rename (UNNAMED) cadbas_ota
load cadbas_ota

# GEOMETRY
# Coordinates are in um and are rounded to Magic's 5 nm grid.
set grid_gap 2.0      ;# between device bounding boxes, above the 1.27 um n-well spacing
set mim_gap 3.0       ;# leaves room for the top-plate wire above each MIM
set trunk_pitch 1.0
set diff_pitch 0.29   ;# contact strip, so finger pitch is l + 0.29

proc snap5 {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

# VIAS
# Enclosures as the kit's own via procedures draw them.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# BUSES
# Each terminal leaves its device on a metal2 bar to a metal3 trunk of its net. A bus is the
# row of trunks to the right of a device column, and the two buses are joined in metal4. Each
# trunk is drawn last, over the span of its taps.
proc bus {name x0 nets} {
    global trunk trunk_pitch
    set x $x0
    foreach net $nets {
        set trunk($name,$net) $x
        set x [expr {$x + $trunk_pitch}]
    }
    return [expr {$x - $trunk_pitch + 0.2}]
}

proc tap {bus net y} {
    global taps
    lappend taps($bus,$net) $y
}

# Metal2 bar from x0 to the trunk of net, at height y
proc bar {bus net x0 y} {
    global trunk
    set xt $trunk($bus,$net)
    rect m2 [expr {$x0 - 0.13}] [expr {$y - 0.18}] [expr {$xt + 0.14}] [expr {$y + 0.18}]
    via2 $xt $y
    tap $bus $net $y
}

# Metal4 wire from x0 to the trunk of net, at height y
proc wire4 {bus net x0 y} {
    global trunk
    set xt $trunk($bus,$net)
    rect m4 $x0 [expr {$y - 0.25}] [expr {$xt + 0.165}] [expr {$y + 0.25}]
    via3 $xt $y
    tap $bus $net $y
}

proc draw_trunks {} {
    global trunk taps
    foreach key [array names taps] {
        set ys [lsort -real $taps($key)]
        set x $trunk($key)
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    }
}

# Metal4 link between the trunks of one net on the two buses
proc link {net y} {
    global trunk
    via3 $trunk(P,$net) $y
    via3 $trunk(N,$net) $y
    rect m4 $trunk(P,$net) [expr {$y - 0.2}] $trunk(N,$net) [expr {$y + 0.2}]
    tap P $net $y
    tap N $net $y
}

# DEVICES
# Places a generator cell with its bounding box's right edge at x and bottom at y, and returns
# the box.
proc place {gencell name parameters x y} {
    box values 0 0 0 0
    magic::gencell $gencell $name {*}$parameters
    select clear
    select cell $name
    box select
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [snap5 [expr {$x - $width}]] [snap5 $y]
    select clear
    return [list [expr {$x - $width}] $y $x [expr {$y + $height}]]
}

# Draws one MOS and records its geometry: centre, finger width, length, fingers, the distance
# from the centre to the gate contact rows and to the right-hand tap of the guard ring.
proc mos {name model w l nf x y} {
    global device diff_pitch
    # gate contact rows and guard ring spacing as the generator draws them
    if {[string match *pfet* $model]} {
        set gate_row 0.32
    } else {
        set gate_row 0.275
    }
    set parameters [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 1 viagr 100]]
    set bbox [place sky130::$model $name $parameters $x $y]
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {$l + $diff_pitch}]
    set core [expr {$nf * $pitch + $diff_pitch}]
    set device($name) [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        w $w l $l nf $nf pitch $pitch \
        gate [expr {$w / 2.0 + $gate_row}] \
        guard [expr {($core + 0.85) / 2.0}] bbox $bbox]
    return $bbox
}

proc geometry {name key} {
    global device
    return [dict get $device($name) $key]
}

proc stripe_x {name k} {
    set nf [geometry $name nf]
    return [expr {[geometry $name cx] + ($k - $nf / 2.0) * [geometry $name pitch]}]
}

proc gate_x {name i} {
    set nf [geometry $name nf]
    return [expr {[geometry $name cx] + ($i - ($nf - 1) / 2.0) * [geometry $name pitch]}]
}

# Metal1 straps over the top and bottom gate contacts. Returns the x of the last gate.
proc strap_gates {name} {
    set nf [geometry $name nf]
    set cy [geometry $name cy]
    set first [gate_x $name 0]
    set last [gate_x $name [expr {$nf - 1}]]
    foreach side {1 -1} {
        set y [expr {$cy + $side * [geometry $name gate]}]
        rect m1 [expr {$first - 0.23}] [expr {$y - 0.115}] [expr {$last + 0.23}] [expr {$y + 0.115}]
    }
    return $last
}

# Via1 on every contact strip of one parity (0: the outer strips and every second one)
proc tap_stripes {name parity y} {
    set nf [geometry $name nf]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via1 [stripe_x $name $k] $y
    }
    return [stripe_x $name $parity]
}

# A plain device: source on the outer strips, drain on the others, bulk on the guard ring
proc wire_mos {bus name source drain gate bulk} {
    set cy [geometry $name cy]
    set quarter [expr {[geometry $name w] / 4.0}]

    set xg [strap_gates $name]
    set yg [expr {$cy + [geometry $name gate]}]
    via1 $xg $yg
    bar $bus $gate $xg $yg

    set ys [expr {$cy + $quarter}]
    bar $bus $source [tap_stripes $name 0 $ys] $ys
    set yd [expr {$cy - $quarter}]
    bar $bus $drain [tap_stripes $name 1 $yd] $yd

    set xb [expr {[geometry $name cx] + [geometry $name guard]}]
    via1 $xb $cy
    bar $bus $bulk $xb $cy
}

# Column of devices, right-aligned at x, bottom up from y
proc column {bus x y items} {
    global grid_gap
    foreach item $items {
        lassign $item name model w l nf source drain gate bulk
        set bbox [mos $name $model $w $l $nf $x $y]
        wire_mos $bus $name $source $drain $gate $bulk
        set y [expr {[lindex $bbox 3] + $grid_gap}]
    }
    return $y
}

# MIM unit right-aligned at x with its bottom at y. The bottom plate comes up to a metal4 strip
# on the cell's right edge; the top-plate wire leaves over the cell's top to clear that strip.
proc mim {bus name top bottom x y} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]
    lassign [place sky130::sky130_fd_pr__cap_mim_m3_1 $name $parameters $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    wire4 $bus $bottom [expr {$cx + 5.93}] $cy
    set ytop [expr {$cy + 6.45}]
    rect m4 [expr {$cx + 3.5}] [expr {$cy + 5.0}] [expr {$cx + 4.5}] [expr {$ytop + 0.25}]
    wire4 $bus $top [expr {$cx + 3.5}] $ytop
    return $y2
}

# PLACEMENT
# Column P holds the pMOS and the MIMs, column N the nMOS; each has its bus on its right.
set pair_width 4.83   ;# n-well of a W = 10 um, four-finger unit as the generator draws it
set column_p 48.0
set bus_p [expr {$column_p + 2.0}]
set bus_p_end [bus P $bus_p {vdd vbp t5 tail vgp inn inp fa fb p8 o1x p9 o1 p7 out}]
set column_n [expr {$bus_p_end + 16.0}]
set bus_n_end [bus N [expr {$column_n + 2.0}] {vss o1x fa fb o1 vbn0 n6 out}]

# INPUT PAIR
# Common centroid A B B A (A on inn, B on inp) with a dummy at each end. Every unit has its own
# n-well, tapped by its guard ring to its input, 2 um from the next well. The dummies sit on vdd
# so that both outer units see a well beside them as the inner ones do.
set pair_row {
    dummy_w vdd vdd
    xm1a fa inn
    xm2a fb inp
    xm2b fb inp
    xm1b fa inn
    dummy_e vdd vdd
}
set units [expr {[llength $pair_row] / 3}]
set x [expr {$column_p - ($units - 1) * ($pair_width + $grid_gap)}]
set y 0.0
set wells {}
foreach {name drain well} $pair_row {
    set bbox [mos $name sky130_fd_pr__pfet_01v8_lvt 10 0.5 4 $x $y]
    if {$well ne "vdd"} {
        lappend wells $name $well $bbox
    }
    set x [expr {$x + $pair_width + $grid_gap}]
}
set row_top [expr {[lindex $bbox 3] + $grid_gap}]

# Bars across the row, by height above the row's centre
# The dummies' vdd bar runs below the wells. Across them, at the bottom gate strap, it put
# 0.7 fF of supply onto inp and 0.2 fF onto inn.
set cy [geometry xm1a cy]
set row_left [expr {[geometry dummy_w cx] - 3.0}]
set row_bars [dict create vgp [geometry xm1a gate] tail 3.6 fa 1.8 fb 0.0 inn -1.8 inp -3.6]
set dummy_strap [expr {$cy - [geometry xm1a gate]}]
set vdd_bar -0.6
foreach {name drain well} $pair_row {
    set xg [strap_gates $name]
    set xb [expr {[geometry $name cx] + [geometry $name guard]}]
    if {$well eq "vdd"} {
        # dummy: strips, gates and guard ring joined on the bottom strap, all on vdd
        rect m1 [expr {[stripe_x $name 0] - 0.115}] [expr {$dummy_strap - 0.115}] \
            $xb [expr {$dummy_strap + 0.115}]
        for {set k 0} {$k <= 4} {incr k} {
            set xs [stripe_x $name $k]
            rect m1 [expr {$xs - 0.115}] $dummy_strap [expr {$xs + 0.115}] [expr {$cy - 4.0}]
        }
        via1 $xb $dummy_strap
        rect m2 [expr {$xb - 0.13}] $vdd_bar [expr {$xb + 0.13}] $dummy_strap
        continue
    }
    via1 $xg [expr {$cy + [dict get $row_bars vgp]}]
    tap_stripes $name 0 [expr {$cy + [dict get $row_bars tail]}]
    tap_stripes $name 1 [expr {$cy + [dict get $row_bars $drain]}]
    via1 $xb [expr {$cy + [dict get $row_bars $well]}]
}
dict for {net height} $row_bars {
    bar P $net $row_left [expr {$cy + $height}]
}
bar P vdd $row_left $vdd_bar

# PMOS COLUMN
# name model w l nf source drain gate bulk, w per finger
set y [column P $column_p $row_top {
    {xm5b sky130_fd_pr__pfet_01v8_lvt 8 0.5 56 t5 tail vbp vdd}
    {xm5a sky130_fd_pr__pfet_01v8_lvt 8 1 28 vdd t5 vbp vdd}
    {xm8a sky130_fd_pr__pfet_01v8_lvt 16 2 8 vdd p8 vbp vdd}
    {xm8b sky130_fd_pr__pfet_01v8_lvt 16 1 16 p8 o1x vbp vdd}
    {xm9a sky130_fd_pr__pfet_01v8_lvt 16 2 8 vdd p9 vbp vdd}
    {xm9b sky130_fd_pr__pfet_01v8_lvt 16 1 16 p9 o1 vbp vdd}
    {xm7a sky130_fd_pr__pfet_01v8_lvt 16 2 16 vdd p7 vbp vdd}
    {xm7b sky130_fd_pr__pfet_01v8_lvt 16 1 32 p7 out vbp vdd}
}]
set links_from $y

# COMPENSATION
# C2, four 11 um units from out to fb, top plate on out
set y [expr {$y + 1.0}]
foreach {name bottom} {xc2 fb xc2b fb xc2c fb xc2d fb} {
    set y [expr {[mim P $name out $bottom $column_p $y] + $mim_gap}]
}

# NMOS COLUMN
column N $column_n 0.0 {
    {xm3a sky130_fd_pr__nfet_01v8_lvt 28 2 4 vss fa o1x vss}
    {xm3b sky130_fd_pr__nfet_01v8_lvt 28 1 8 fa o1x o1x vss}
    {xm4a sky130_fd_pr__nfet_01v8_lvt 28 2 4 vss fb o1x vss}
    {xm4b sky130_fd_pr__nfet_01v8_lvt 28 1 8 fb o1 o1x vss}
    {xm6a sky130_fd_pr__nfet_01v8_lvt 16 2 4 vss n6 o1 vss}
    {xm6b sky130_fd_pr__nfet_01v8_lvt 16 1 16 n6 out o1 vss}
}

# BUS LINKS
set y [expr {$links_from - 8.0}]
foreach net {fa fb o1x o1 out} {
    link $net $y
    set y [expr {$y - 1.0}]
}

# No device uses vbn0 any more, so its pin is a short trunk of its own.
tap N vbn0 0.0
tap N vbn0 2.0
draw_trunks

# LABELS
# Ports in the schematic's order, then the inner nets that the testbenches probe
set ports {vdd vss inp inn out vbp vgp vbn0}
set inner {tail fa fb o1 o1x t5 p7 p8 p9 n6}
set index 0
foreach net [concat $ports $inner] {
    if {[info exists trunk(P,$net)]} {
        set bus P
    } else {
        set bus N
    }
    set ys [lsort -real $taps($bus,$net)]
    set x $trunk($bus,$net)
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    box values [snap5 [expr {$x - 0.15}]] [snap5 [expr {$y - 0.15}]] [snap5 [expr {$x + 0.15}]] [snap5 [expr {$y + 0.15}]]
    label $net center metal3
    if {[lsearch $ports $net] >= 0} {
        port make [incr index]
    }
}

# OUTPUT
file mkdir build/gds build/layout
gds write build/gds/cadbas_ota.gds

# Input well diodes, one a drawn well, sized from the well's rectangle
set out [open build/layout/cadbas_ota_wells.spice w]
puts $out "* Written by layout/cadbas_ota.tcl from the drawn input wells of cadbas_ota"
puts $out ".subckt cadbas_ota_wells inp inn vss"
puts $out ""
puts $out "* INPUT WELLS"
puts $out "* Magic extracts no n-well to substrate diode, so each pair unit's own well is placed here."
foreach {name net bbox} $wells {
    lassign $bbox x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set area [format %.4g [expr {$width * $height}]]
    set perimeter [format %.4g [expr {2.0 * ($width + $height)}]]
    puts $out [format "xd%s vss %s sky130_fd_pr__model__parasitic__diode_pd2nw area=%s perim=%s ; %.2f um by %.2f um" \
        [string range $name 2 end] $net $area $perimeter $width $height]
}
puts $out ""
puts $out ".ends cadbas_ota_wells"
close $out

# EXTRACTION
# Magic gives each input well an area capacitance to the substrate (120 aF/um2), but the wells
# cell already carries that junction as the kit's diode. The capacitors from inn and inp to vss
# are dropped from the extracted netlist so that the well is counted once.
# The cell is flattened first, because ext2spice with hierarchy off lumps each net's junction
# area onto one of its devices, whatever that device's bulk.
flatten cadbas_ota_flat
load cadbas_ota_flat
extract path build/layout
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p build/layout -o build/layout/cadbas_ota_magic.spice

# FINGER MERGE
# Magic writes one device a finger, which makes the whole-circuit transients eight times slower.
# Fingers with the same gate, bulk, length and pair of diffusion nets are merged into one device
# with their widths, finger count and each net's junction area and perimeter summed. Magic's own
# merge keeps one finger's junctions times M and so moves area between the two input wells.
proc spice_number {text} {
    set scale {T 1e12 G 1e9 MEG 1e6 k 1e3 K 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+0-9.eE]+)(MEG|[TGkKmunpf])?$} $text -> value suffix]} {
        if {$suffix eq ""} {
            return [expr {double($value)}]
        }
        return [expr {$value*[dict get $scale $suffix]}]
    }
    error "cannot read '$text' as a number"
}

set in [open build/layout/cadbas_ota_magic.spice]
set lines [split [string trimright [read $in] \n] \n]
close $in

set kept {}
set order {}
set dropped 0.0
foreach line $lines {
    regsub {^\.subckt cadbas_ota_flat } $line {.subckt cadbas_ota } line
    if {[regexp {^C\S* (\S+) (\S+) ([0-9.eE+-]+)f} $line -> a b value]
            && [lsort [list $a $b]] in {{inn vss} {inp vss}}} {
        set dropped [expr {$dropped + $value}]
        continue
    }
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> drain gate source bulk model rest]} {
        lappend kept $line
        continue
    }
    set size [dict create]
    foreach pair $rest {
        lassign [split $pair =] key value
        dict set size $key [spice_number $value]
    }
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk [dict get $size l] {*}$ends]
    if {![info exists merged($key)]} {
        lappend order $key
        set merged($key) [dict create w 0.0 nf 0 [lindex $ends 0] {0.0 0.0} [lindex $ends 1] {0.0 0.0}]
    }
    dict with merged($key) {
        set w [expr {$w + [dict get $size w]}]
        incr nf
    }
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        lassign [dict get $merged($key) $net] a p
        dict set merged($key) $net [list [expr {$a + [dict get $size $area]}] [expr {$p + [dict get $size $perimeter]}]]
    }
}

set out [open build/layout/cadbas_ota.spice w]
set index 0
foreach line $kept {
    if {[string match .ends* $line]} {
        foreach key $order {
            lassign $key model gate bulk length first second
            lassign [dict get $merged($key) $first] ad pd
            lassign [dict get $merged($key) $second] as ps
            puts $out [format "Xm%d %s %s %s %s %s w=%.4g l=%.4g nf=%d ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
                           $index $first $gate $second $bulk $model [dict get $merged($key) w] $length \
                           [dict get $merged($key) nf] $ad $pd $as $ps]
            incr index
        }
    }
    puts $out $line
}
close $out
puts "input well capacitance left out of the extraction: $dropped fF"

quit -noprompt
