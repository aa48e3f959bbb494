proc run_script {script args} {
    set out [file join [temporaryDirectory] stdout.txt]
    set err [file join [temporaryDirectory] stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status]
    foreach key {output errors} path [list $out $err] {
        set channel [open $path r]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    file delete $out $err
    return $result
}

proc figures {result} {
    set values {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# A refused input gives status 1, no figures and one line of message from the script itself,
# so a Tcl error trace does not count as a refusal.
proc refused {result} {
    set message [regexp {^(tian|chips_judge|chips_source|crossings_join|model|offsets|plots): [^\n]+$} [dict get $result errors]]
    list [dict get $result status] [dict get $result output] $message
}
