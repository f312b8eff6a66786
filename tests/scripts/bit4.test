package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts bit4.tcl]

proc channel_values {tpeak code} {
    dict create tpeak [list ns schematic [list tt $tpeak]] code_range [list {} schematic [list tt $code]]
}

test scaled-known {260 ns at 2.6 MHz is 237.2 ns at 2.85 MHz, 5.12 % short} -body {
    set figures [bit4::figures [channel_values 260.0 15] 2.6e6]
    list [dict get $figures code] [format %.1f [dict get $figures scaled_ns]] [format %.2f [dict get $figures error_pct]]
} -result {15 237.2 -5.12}

test scaled-direction {a higher tone than nominal lengthens the scaled time} -body {
    format %.1f [dict get [bit4::figures [channel_values 250.0 16] 3.135e6] scaled_ns]
} -result 275.0

test no-tpeak {a run without a peaking time fails} -body {
    bit4::figures [dict create code_range [list {} schematic {tt 15}]] 2.6e6
} -returnCodes error -match glob -result {*no tpeak*}

test two-values {a run with two corners is not one tone's record} -body {
    bit4::figures [dict create tpeak {ns schematic {tt 250 ss_cold 260}} code_range {{} schematic {tt 15}}] 2.6e6
} -returnCodes error -match glob -result {*2 values of tpeak*}

test garbled-tone {a tone that is not a number fails} -body {
    bit4::figures [channel_values 250.0 16] 2.6MHz
} -returnCodes error -match glob -result {*not a positive number*}

test missing-file {a missing values file fails} -body {
    bit4::record /nonexistent/values.csv 2.6e6 run [file join [temporaryDirectory] bit4.md]
} -returnCodes error -match glob -result {*no values*}

cleanupTests
