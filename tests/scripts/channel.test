package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts channel.tcl]

# a channel record: 20 mV/fC pulses peaking 250 ns after injection, a 1 % undershoot
# with a 2 us tail, done rising 42 us after release, code 13
proc record {args} {
    array set option {polarity 1 done_edge rise loss_mv 0 peaking 250e-9 peakings {} shift_mv 4 dip 0.35 tone_mv 22 drop_columns {}}
    array set option $args
    set charges {2 5 10 20 30 40 50}
    set starts {}
    foreach charge $charges index {0 1 2 3 4 5 6} {
        lappend starts [expr {70e-6 + 10e-6 * $index}]
    }
    set columns {time vout vcsa done err code4 code3 code2 code1 code0 isup isupd vshaper}
    set plates {}
    foreach bank {pa pb na nb} {
        foreach bit {4 3 2 1 0} {
            lappend plates plate_$bank$bit
        }
    }
    foreach name [concat $columns $plates] {
        set table($name) {}
    }
    for {set i 0} {$i <= 28400} {incr i} {
        set t [expr {$i * 5e-9}]
        set v 0.0
        foreach start $starts charge $charges {
            set peaking $option(peaking)
            if {[dict exists $option(peakings) $charge]} {
                set peaking [dict get $option(peakings) $charge]
            }
            set x [expr {($t - $start) / $peaking}]
            if {$x > 0} {
                set height [expr {0.02 * $charge - $option(loss_mv) * 1e-3}]
                set v [expr {$v + $height * pow($x, 4) * exp(4 * (1 - $x))}]
                set v [expr {$v - 0.01 * $height * (1 - exp(-($t - $start) / 100e-9)) * exp(-($t - $start) / 2e-6)}]
            }
        }
        if {$t > 136.05e-6} {
            set v [expr {$v + $option(shift_mv) * 1e-3 * (1 - exp(-($t - 136.05e-6) / 0.5e-6))}]
        }
        set rising [expr {$t > 62e-6}]
        set level [expr {$option(done_edge) eq "rise" ? $rising : !$rising}]
        set tone [expr {2.1 + $option(tone_mv) * 1e-3 * sin(2 * acos(-1) * 2.72e6 * $t)}]
        foreach name $columns value [list $t [expr {$option(polarity) * $v + 0.3}] 2.2 [expr {1.2 * $level}] 0 0 1.2 1.2 0 1.2 0.9e-3 1e-5 $tone] {
            lappend table($name) $value
        }

        # code 13 leaves bits 4 and 1 off: an off plate dips at 100 us, an on plate
        # dips lower at 110 us and must be ignored
        set dip [expr {exp(-pow(($t - 100e-6) / 0.3e-6, 2))}]
        set on_dip [expr {exp(-pow(($t - 110e-6) / 0.3e-6, 2))}]
        foreach name $plates {
            set value 0.8
            if {$name eq "plate_na4"} {
                set value [expr {0.8 - (0.8 - $option(dip)) * $dip}]
            } elseif {$name eq "plate_pa3"} {
                set value [expr {0.8 - 1.0 * $on_dip}]
            }
            lappend table($name) $value
        }
    }
    set result [dict create]
    foreach name [concat $columns $plates] {
        if {$name in $option(drop_columns)} {
            continue
        }
        dict set result $name $table($name)
    }
    return $result
}

proc values {} {
    set values [dict create release 20e-6 logic_v 1.2 supply_v 3.3 supply_step 136e-6 supply_step_v -0.1 tone_hz 2.72e6]
    foreach charge {2 5 10 20 30 40 50} index {1 2 3 4 5 6 7} {
        dict set values inject_$index [expr {70e-6 + 10e-6 * ($index - 1)}]
        dict set values charge_$index $charge
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set good [channel::figures [record] [values]]

test channel-gain {the slope of the peaks is the gain in mV/fC} -body {
    near [dict get $good gain_mv_fc] 19.84 0.1
} -result 1

test channel-tpeak {the peaking time is taken from the injection to the peak} -body {
    near [dict get $good tpeak_ns] 249 3
} -result 1

test channel-inl {a linear channel shows a small nonlinearity} -body {
    expr {[dict get $good inl_pct] < 0.1}
} -result 1

test channel-undershoot {the undershoot after the largest pulse is its tail at its deepest} -body {
    near [dict get $good undershoot_pct] 0.54 0.05
} -result 1

test channel-calibration {calibration time runs from release to done rising} -body {
    list [format %.2f [dict get $good cal_time_us]] [dict get $good code] [dict get $good err]
} -result {42.00 13 0}

test channel-power {power is both supplies over the idle window} -body {
    format %.3f [dict get $good power_mw]
} -result 2.982

test channel-slower {a slower shaper reads a longer peaking time} -body {
    near [dict get [channel::figures [record peaking 300e-9] [values]] tpeak_ns] 299 3
} -result 1

test channel-inverted {an inverted output gives no gain, not the same gain} -body {
    expr {abs([dict get [channel::figures [record polarity -1] [values]] gain_mv_fc]) < 1}
} -result 1

test channel-done-falls {done that only falls gives no calibration time} -body {
    dict get [channel::figures [record done_edge fall] [values]] cal_time_us
} -result nan

test channel-constant-loss {a loss of 10 mV on every pulse shows in the nonlinearity} -body {
    expr {[dict get [channel::figures [record loss_mv 10] [values]] inl_pct] > 0.5}
} -result 1

test channel-tpeak-each {every charge of the train has its own peaking time} -body {
    set figures [channel::figures [record peakings {2 240e-9 50 260e-9}] [values]]
    list [near [dict get $figures tpeak_ns_2] 239 3] [near [dict get $figures tpeak_ns_20] 249 3] \
        [near [dict get $figures tpeak_ns_50] 259 3]
} -result {1 1 1}

test channel-tpeak-worst-last {a long peak at 50 fC is the worst when a short one at 2 fC is nearer} -body {
    set figures [channel::figures [record peakings {2 245e-9 50 258e-9}] [values]]
    list [near [dict get $figures tpeak_ns] 257 3] [dict get $figures tpeak_charge_fc]
} -result {1 50}

test channel-tpeak-worst-first {a long peak at 2 fC is the worst when a short one at 50 fC is nearer} -body {
    set figures [channel::figures [record peakings {2 258e-9 50 245e-9}] [values]]
    list [near [dict get $figures tpeak_ns] 257 3] [dict get $figures tpeak_charge_fc]
} -result {1 2}

test channel-tpeak-worst-short {a short peak farther from 250 ns than a long one is the worst} -body {
    set figures [channel::figures [record peakings {5 236e-9 40 258e-9}] [values]]
    list [near [dict get $figures tpeak_ns] 235 3] [dict get $figures tpeak_charge_fc]
} -result {1 5}

test channel-no-injection-charge {an injection without its charge fails} -body {
    set values [values]
    dict unset values charge_4
    channel::figures [record] $values
} -returnCodes error -match glob -result {*inject_4 has no charge_4*}

test channel-no-column {a record without the csa level fails} -body {
    set table [record]
    dict unset table vcsa
    channel::figures $table [values]
} -returnCodes error -match glob -result {*no column 'vcsa'*}

test channel-no-release {a log without the release time fails} -body {
    channel::figures [record] [dict remove [values] release]
} -returnCodes error -match glob -result {*release*}

test channel-missing-folder {a folder without a record fails} -body {
    channel::main /nonexistent
} -returnCodes error -match glob -result {*no table*}

# the 50 fC pulse's 2 us tail still recovers by 0.78 mV between the two windows
test channel-supply-step {the baseline shift is taken 5 us after the supply step, with its sign} -body {
    set up [channel::figures [record shift_mv 4] [values]]
    set down [channel::figures [record shift_mv -9] [values]]
    list [format %.2f [dict get $up supply_shift_mv]] [format %.2f [dict get $down supply_shift_mv]]
} -result {4.79 -8.21}

test channel-off-switch {the lowest plate of an off switch is taken, and on plates are ignored} -body {
    set deep [channel::figures [record dip 0.35] [values]]
    set shallow [channel::figures [record dip 0.6] [values]]
    list [format %.3f [dict get $deep off_plate_low_v]] [format %.3f [dict get $shallow off_plate_low_v]]
} -result {0.350 0.600}

test channel-off-switch-missing {a missing plate column fails} -body {
    channel::figures [record drop_columns plate_nb1] [values]
} -returnCodes error -match glob -result {*plate_nb1*}

test channel-step-missing {a log without the supply step fails} -body {
    channel::figures [record] [dict remove [values] supply_step]
} -returnCodes error -match glob -result {*supply_step*}

test channel-tone {the common-mode tone at the biq2 outputs is read between calibration and the pulses} -body {
    set small [channel::figures [record tone_mv 15] [values]]
    set large [channel::figures [record tone_mv 30] [values]]
    list [format %.1f [dict get $small tone_cm_mv]] [format %.1f [dict get $large tone_cm_mv]]
} -result {15.0 30.0}

cleanupTests
