package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts measure.tcl]

# a shaped pulse of known height and peaking time on a baseline
proc shaped {start height peaking baseline} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        set x [expr {($t - $start) / $peaking}]
        set v $baseline
        if {$x > 0} {
            set v [expr {$baseline + $height * pow($x, 4) * exp(4 * (1 - $x))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test peak-time {peak of a shaped pulse lands on its peaking time} -body {
    lassign [shaped 1e-6 0.4 250e-9 0.1] times values
    lassign [measure::peak $times $values 1e-6 3e-6] when level
    list [format %.1f [expr {($when - 1e-6) * 1e9}]] [format %.4f $level]
} -result {250.0 0.5000}

test peak-negative {sign -1 finds the lowest point, not the highest} -body {
    lassign [shaped 1e-6 -0.2 400e-9 0.0] times values
    lassign [measure::peak $times $values 0 4e-6 -1] when level
    list [format %.0f [expr {$when * 1e9}]] [format %.3f $level]
} -result {1400 -0.200}

test mean-known {mean of a ramp over a window is its midpoint} -body {
    format %.6f [measure::mean {0 1 2 3 4} {0 10 20 30 40} 0.5 3.5]
} -result 20.000000

test mean-outside {a window past the waveform fails} -body {
    measure::mean {0 1 2} {0 1 2} 1 5
} -returnCodes error -match glob -result {*outside the waveform*}

test crossing-rise-fall {a rising and a falling edge are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [measure::crossing $times $values 0.5 0 5 rise] [measure::crossing $times $values 0.5 0 5 fall]
} -result {1.5 3.5}

test crossing-none {no crossing gives an empty answer} -body {
    measure::crossing {0 1 2} {0 0 0} 0.5 0 2 rise
} -result {}

test crossing-direction {a wrong direction word fails} -body {
    measure::crossing {0 1 2} {0 0 0} 0.5 0 2 up
} -returnCodes error -match glob -result {*rise or fall*}

test fit-slope {a line with known slope and intercept} -body {
    lassign [measure::line_fit {{0 1} {1 3} {2 5} {3 7}}] slope intercept
    list [format %.3f $slope] [format %.3f $intercept]
} -result {2.000 1.000}

test nonlinearity-first {the worst distance is found when it is at the first point} -body {
    format %.3f [measure::nonlinearity {{0 -1} {10 10} {20 20} {30 30} {40 40} {50 50}}]
} -result 0.952

test nonlinearity-last {the worst distance is found when it is at the last point} -body {
    format %.3f [measure::nonlinearity {{0 0} {10 10} {20 20} {30 30} {40 40} {50 49}}]
} -result 0.972

test nonlinearity-offset-hidden {the same loss is invisible to a fit of the pulses alone} -body {
    format %.2f [measure::nonlinearity {{5 14} {10 39} {20 89} {30 139} {40 189} {50 239}}]
} -result 0.00

test nonlinearity-offset {a constant loss at every pulse shows once 0 fC is a point} -body {
    format %.2f [measure::nonlinearity {{0 0} {5 14} {10 39} {20 89} {30 139} {40 189} {50 239}}]
} -result 2.87

test fit-one-point {a single point is no line} -body {
    measure::line_fit {{1 1}}
} -returnCodes error -match glob -result {*two points*}

test code-order {the first level is the top bit} -body {
    list [measure::code_of {1.2 0 0 0 0} 0.6] [measure::code_of {0 0 0 0 1.2} 0.6] [measure::code_of {0 1.2 1.2 0 1.2} 0.6]
} -result {16 1 13}

test table-missing {a missing table fails} -body {
    measure::read_table /nonexistent/channel.dat
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a table with a word where a number belongs fails} -body {
    measure::read_table [file join [file dirname [file normalize [info script]]] .. cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test table-ragged {a table with a short line fails} -body {
    measure::read_table [file join [file dirname [file normalize [info script]]] .. cases ragged.dat]
} -returnCodes error -match glob -result {*fields*}

test values-log {name = number lines are read, other lines are not} -body {
    set path [makeFile "gain = 20.5\nnoise at 1 = 3\ncode = 13\nwords = none\n" values.log]
    set values [measure::read_values $path]
    removeFile values.log
    list [dict get $values gain] [dict get $values code] [dict exists $values words]
} -result {20.5 13 0}

test measure-tone-amplitude {a 20 mV tone on a DC level reads 20 mV, whatever its phase} -body {
    set times {}
    set shifted {}
    set doubled {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend shifted [expr {2.1 + 0.02 * sin(2 * acos(-1) * 2.72e6 * $t + 1.0)}]
        lappend doubled [expr {2.1 + 0.04 * cos(2 * acos(-1) * 2.72e6 * $t)}]
    }
    list [format %.2f [expr {1000 * [measure::tone_amplitude $times $shifted 2.72e6 0.1e-6 3.9e-6]}]] \
        [format %.2f [expr {1000 * [measure::tone_amplitude $times $doubled 2.72e6 0.1e-6 3.9e-6]}]]
} -result {20.00 40.00}

test measure-tone-short-window {a window shorter than one period fails} -body {
    measure::tone_amplitude {0 1e-7 2e-7 3e-7} {0 1 0 -1} 2.72e6 0 2e-7
} -returnCodes error -match glob -result {*no whole period*}

cleanupTests
