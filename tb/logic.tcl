set root [file dirname [file dirname [file normalize [info script]]]]

# CASES
# Name, slicer decision time in us, clock shift in us and interference. A shift of 0 puts the
# falling edges on chip centres and boundaries, 62.5 us puts them midway.
set cases {
    {fast_centred       0.2  0.0 0}
    {slow_centred      20.0  0.0 0}
    {fast_shifted       0.2 62.5 0}
    {slow_shifted      20.0 62.5 0}
    {interfered_centred 20.0  0.0 1}
    {interfered_shifted  0.2 62.5 1}
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# PARSING
# Every line that starts with the figure's name must read exactly "name = count".
proc figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\$" $line -> digits]} {
            error "garbled line: $line"
        }
        lappend values [scan $digits %d]
    }
    if {[llength $values] == 0} {
        error "no $name figure"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    lindex $values 0
}

proc total {texts name} {
    if {[llength $texts] == 0} {
        error "no output to sum"
    }
    set sum 0
    foreach text $texts {
        incr sum [figure $text $name]
    }
    return $sum
}

# SIMULATION
proc run {command log} {
    set status [catch {exec {*}$command 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $output}]
        error "[lindex $command 0] failed ($reason), see $log"
    }
    return $output
}

proc simulate {folder name sources parameters} {
    set program [file join $folder $name.vvp]
    file delete $program
    set command [list iverilog -g2012 -o $program]
    foreach {parameter value} $parameters {
        lappend command -P$parameter=$value
    }
    run [concat $command $sources] [file join $folder $name.compile.log]
    run [list vvp -n $program] [file join $folder $name.log]
}

proc main {} {
    global root cases env

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    set rtl [file join $root rtl cadbas_chiprx.sv]
    set model [file join $root model cadbas_channel.sv]
    set bench [file join $root tb cadbas_chiprx_tb.sv]
    set reset [file join $root tb cadbas_chiprx_reset.sv]
    foreach path [list $rtl $model $bench $reset] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set outputs {}
    foreach case $cases {
        lassign $case name decide shift interference
        set parameters [list cadbas_chiprx_tb.T_DECIDE_US $decide cadbas_chiprx_tb.CLOCK_SHIFT_US $shift \
                            cadbas_chiprx_tb.INTERFERENCE $interference]
        set output [simulate $folder $name [list $rtl $model $bench] $parameters]
        if {[catch {figure $output failures} count]} {
            error "$name: $count"
        }
        puts "$name: failures $count"
        lappend outputs $output
    }
    lappend outputs [simulate $folder idle [list $rtl $model [file join $root tb cadbas_chiprx_idle.sv]] {}]
    if {[catch {figure [lindex $outputs end] failures} count]} {
        error "idle: $count"
    }
    puts "idle: failures $count"
    set failures [total $outputs failures]

    set output [simulate $folder reset [list $rtl $reset] {}]
    if {[catch {figure $output unknown_outputs} unknown]} {
        error "reset: $unknown"
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        fail "usage: tclsh tb/logic.tcl"
    }
    if {[catch main message]} {
        fail $message
    }
}
