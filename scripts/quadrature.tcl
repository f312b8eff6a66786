source [file join [file dirname [info script]] enc.tcl]

namespace eval quadrature {}

# fractional code at which the lag crosses 90 degrees, half unit off: the binary search, then a
# straight line through the two codes around its result. A crossing beyond an end of the bank is
# extrapolated from the last step, so that the figure says how far the bank falls short.
proc quadrature::code {trial} {
    variable lags [dict create]
    set cached [list quadrature::trial $trial]
    set found [enc::search $cached]
    set low [expr {min($found, 30)}]
    set below [{*}$cached $low]
    set above [{*}$cached [expr {$low + 1}]]
    set step [expr {$above - $below}]
    if {$step <= 0} {
        error "quadrature: the lag does not grow from code $low to [expr {$low + 1}] ($below, $above degrees)"
    }
    return [list [expr {$low + (90.0 - $below) / $step}] $step]
}

# one trial, run once per code
proc quadrature::trial {trial code} {
    variable lags
    if {![dict exists $lags $code]} {
        set lag [{*}$trial $code]
        if {![string is double -strict $lag]} {
            error "quadrature: the trial of code $code gave '$lag', not a phase"
        }
        dict set lags $code $lag
    }
    return [dict get $lags $code]
}

proc quadrature::main {root} {
    lassign [code [list enc::lag_at $root]] crossing step
    puts [format "quad_code = %.4g" $crossing]
    puts [format "quad_step_deg = %.4g" $step]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($key)]} {
            puts stderr "quadrature: $key is not set; run this through signoff"
            exit 2
        }
    }
    if {[catch {quadrature::main [pwd]} message]} {
        puts stderr $message
        exit 1
    }
}
