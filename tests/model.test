package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]

proc fail {message} {
    error "model: $message"
}
source [file join $root model measure.tcl]

# FIGURES

test figures-ngspice "a measure line of ngspice gives its value" -body {
    set figures [read_figures "Doing analysis\ngain_1k_db          =  3.997829e+01\nf_low_hz = 22.1 at= 1.0\n"]
    list [figure $figures gain_1k_db deck] [figure $figures f_low_hz deck]
} -result {3.997829e+01 22.1}

test figures-missing "a figure that was not printed fails" -body {
    figure [read_figures "gain_1k_db = 40\n"] f_low_hz deck
} -returnCodes error -result {model: deck printed no f_low_hz}

test figures-garbled "a garbled number fails" -body {
    figure [read_figures "gain_1k_db = 4.0.1\n"] gain_1k_db deck
} -returnCodes error -match glob -result {model: deck printed gain_1k_db = 4.0.1}

# STAGE GAIN

test midband-known "a 1 kHz high-pass corner costs 3.01 dB at 1 kHz" -body {
    near [midband_db 17.0 1000.0 1e12] 20.0103 1e-3
} -result ok

test midband-low-pass "a 1 kHz low-pass corner costs the same" -body {
    near [midband_db 17.0 1e-9 1000.0] 20.0103 1e-3
} -result ok

# MODEL RECORDS
# The model and its records in Icarus, on the parameters of tests/cases/model_corner.svh.

set scratch [makeDirectory model_records]
file copy -force [file join $root tests cases model_corner.svh] [file join $scratch corner.svh]
set binary [file join $scratch twins.vvp]
exec iverilog -g2012 -I $scratch -o $binary [file join $root model cadbas_channel.sv] \
    [file join $root model cadbas_channel_tb.sv]

proc model_record {args} {
    read_figures [exec vvp -n $::binary {*}$args]
}

test record-gain "two 20 dB stages with far corners give 40 dB at 1 kHz" -body {
    near [figure [model_record +mode=gain] model_gain_db model] 40.0 0.02
} -result ok

test record-offset-sides "only the side whose offset exceeds the swing misses its 1 chips" -body {
    set figures [model_record +mode=chips +level_mv=1.0 +chips=200 +seed=5]
    list [figure $figures errors_plus model] [figure $figures errors_minus model] \
        [near [figure $figures q_plus model] 0.5 0.01] [expr {[figure $figures q_minus model] < 1e-6}]
} -result {100 0 ok 1}

test record-no-options "a record with no options is refused" -body {
    exec vvp -n $binary
} -match glob -result {error:*}

# DECISION DELAY AND AVERAGER SHIFT
# The checks bench of tests/cases/model_checks_tb.sv, on the model's own parameters.

set checks [file join $scratch checks.vvp]
exec iverilog -g2012 -o $checks [file join $root model cadbas_channel.sv] \
    [file join $root tests cases model_checks_tb.sv]
set checked [read_figures [exec vvp -n $checks]]

test delay-fast "chip rises 0.2 us after the falling edge" -body {
    near [figure $checked fast_delay_us model] 0.2 1e-3
} -result ok

test delay-slow "chip rises 20 us after the falling edge, not on the rising one" -body {
    near [figure $checked slow_delay_us model] 20.0 1e-3
} -result ok

test averager-shift "a 3 mV shift puts avg about 3 mV above the square's mean" -body {
    near [figure $checked avg_shift_mv model] 3.0 0.5
} -result ok

# BENCH

test bench-outside-signoff "the bench refuses to run without signoff's corner" -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set result [run_script [file join $root model model.tcl]]
    array set env $saved
    refused $result
} -result {1 {} 1}

cleanupTests
