package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts quadrature.tcl]

# a filter whose lag grows by a given step a code and crosses 90 degrees at a given code
proc lagging {crossing step code} {
    incr ::trials
    expr {90.0 + $step * ($code - $crossing)}
}

proc crossing_of {crossing step} {
    set ::trials 0
    lassign [quadrature::code [list lagging $crossing $step]] code slope
    format "%.3f %.3f" $code $slope
}

test quadrature-inside {a crossing inside the bank reads as its fractional code and step} -body {
    list [crossing_of 13.4 2.0] [crossing_of 4.85 3.0]
} -result {{13.400 2.000} {4.850 3.000}}

test quadrature-trials {each code is simulated once: five trials and at most two more} -body {
    crossing_of 13.4 2.0
    expr {$::trials <= 7}
} -result 1

test quadrature-above {a crossing beyond code 31 is extrapolated, not clipped} -body {
    crossing_of 32.44 1.3
} -result {32.440 1.300}

test quadrature-below {a crossing below code 0 reads negative} -body {
    crossing_of -1.5 2.3
} -result {-1.500 2.300}

test quadrature-sign {a lag that falls with the code fails, as a swapped phase would} -body {
    quadrature::code {apply {{code} {expr {90.0 - 2.0 * ($code - 13.4)}}}}
} -returnCodes error -match glob -result {*does not grow*}

test quadrature-garbled {a trial that gives no number fails} -body {
    quadrature::code {apply {{code} {return nan?}}}
} -returnCodes error -match glob -result {*not a phase*}

cleanupTests
