# FIGURES
# A figure is a line "name = number", as ngspice prints measures and the model prints records.
proc read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} {
        fail "$source printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || abs($value) > 1e30} {
        fail "$source printed $name = $value"
    }
    return $value
}

# STAGE GAIN
# A stage is one high-pass and one low-pass pole, so its midband gain is the 1 kHz gain less the
# two poles' loss there.
proc midband_db {gain_db f_low f_high} {
    expr {$gain_db + 10*log10(1 + ($f_low/1e3)**2) + 10*log10(1 + (1e3/$f_high)**2)}
}
