source [file join [file dirname [info script]] measure.tcl]

namespace eval channel {
    variable baseline_window {1.2e-6 0.1e-6}
    variable peak_window 1.5e-6
    variable idle_window {0.5e-6 5.5e-6}
    # the specification's peaking time; each pulse's is judged by its distance from it
    variable nominal_peaking 250e-9
}

# injections as written by the deck: inject_N (50 % of the edge, s) and charge_N (fC)
proc channel::pulses {values} {
    set found {}
    foreach key [lsort -dictionary [dict keys $values inject_*]] {
        set number [string range $key 7 end]
        if {![dict exists $values charge_$number]} {
            error "channel: inject_$number has no charge_$number"
        }
        lappend found [list [dict get $values $key] [dict get $values charge_$number]]
    }
    if {[llength $found] < 2} {
        error "channel: the log names [llength $found] injections, too few for a line"
    }
    return [lsort -real -index 0 $found]
}

proc channel::figures {table values} {
    variable baseline_window
    variable peak_window
    variable idle_window
    variable nominal_peaking
    set times [measure::column $table time]
    set out [measure::column $table vout]
    set csa [measure::column $table vcsa]
    foreach key {release supply_v logic_v supply_step supply_step_v tone_hz} {
        if {![dict exists $values $key]} {
            error "channel: the log has no '$key = number' line"
        }
    }
    set threshold [expr {[dict get $values logic_v] / 2.0}]
    set figures [dict create]

    # calibration
    set done [measure::crossing $times [measure::column $table done] $threshold [dict get $values release] [lindex $times end] rise]
    if {$done eq ""} {
        dict set figures cal_time_us nan
    } else {
        dict set figures cal_time_us [expr {($done - [dict get $values release]) * 1e6}]
    }
    set last [lindex $times end]
    set bits {}
    foreach bit {code4 code3 code2 code1 code0} {
        lappend bits [measure::value_at $times [measure::column $table $bit] $last]
    }
    dict set figures code [measure::code_of $bits $threshold]
    dict set figures err [expr {[measure::value_at $times [measure::column $table err] $last] > $threshold}]

    # pulses
    set points {{0.0 0.0}}
    set largest {}
    foreach pulse [pulses $values] {
        lassign $pulse start charge
        set baseline [measure::mean $times $out [expr {$start - [lindex $baseline_window 0]}] [expr {$start - [lindex $baseline_window 1]}]]
        lassign [measure::peak $times $out $start [expr {$start + $peak_window}]] when level
        set height [expr {1000.0 * ($level - $baseline)}]
        lappend points [list $charge $height]
        set number [format %g $charge]
        dict set figures peak_mv_$number $height
        dict set figures csa_before_$number [measure::mean $times $csa [expr {$start - 0.3e-6}] [expr {$start - 0.1e-6}]]
        set peaking [expr {$when - $start}]
        dict set figures tpeak_ns_$number [expr {$peaking * 1e9}]
        if {![info exists worst] || abs($peaking - $nominal_peaking) > abs($worst - $nominal_peaking)} {
            set worst $peaking
            set worst_charge $charge
        }
        if {$largest eq "" || $charge > [lindex $largest 1]} {
            set largest [list $start $charge $when $baseline $height]
        }
    }
    # the peaking time of the pulse farthest from the nominal, over every charge of the train
    dict set figures tpeak_ns [expr {$worst * 1e9}]
    dict set figures tpeak_charge_fc $worst_charge
    lassign [measure::line_fit $points] slope intercept
    dict set figures gain_mv_fc $slope
    dict set figures inl_pct [measure::nonlinearity $points]

    # undershoot after the largest pulse, up to the next injection or the supply step
    set step [dict get $values supply_step]
    lassign $largest start charge when baseline height
    set stop [expr {$step - 0.1e-6}]
    foreach pulse [pulses $values] {
        if {[lindex $pulse 0] > $start} {
            set stop [expr {min($stop, [lindex $pulse 0] - 0.1e-6)}]
        }
    }
    lassign [measure::peak $times $out $when $stop -1] - lowest
    dict set figures undershoot_pct [expr {max(0.0, -100.0 * ($lowest - $baseline) * 1000.0 / $height)}]

    # baseline shift 5 us after the supply step, per volt of step
    set before [measure::mean $times $out [expr {$step - 1.5e-6}] [expr {$step - 0.5e-6}]]
    set after [measure::mean $times $out [expr {$step + 4.5e-6}] [expr {$step + 5.5e-6}]]
    if {[dict get $values supply_step_v] == 0} {
        error "channel: the supply step is zero"
    }
    dict set figures supply_shift_mv [expr {1000.0 * ($after - $before)}]

    # off bank switches: lowest plate from the first injection to the step, bits that are off
    set first [lindex [pulses $values] 0 0]
    set lowest_plate ""
    foreach bit {4 3 2 1 0} level $bits {
        if {$level > $threshold} {
            continue
        }
        foreach bank {pa pb na nb} {
            lassign [measure::peak $times [measure::column $table plate_$bank$bit] $first $step -1] - low
            if {$lowest_plate eq "" || $low < $lowest_plate} {
                set lowest_plate $low
            }
        }
    }
    if {$lowest_plate eq ""} {
        dict set figures off_plate_low_v nan
    } else {
        dict set figures off_plate_low_v $lowest_plate
    }

    # common-mode tone at the biq2 outputs, the summer's inputs, between calibration and the pulses
    if {$done eq ""} {
        dict set figures tone_cm_mv nan
    } else {
        set shaper [measure::column $table vshaper]
        dict set figures tone_cm_mv [expr {1000.0 * [measure::tone_amplitude $times $shaper [dict get $values tone_hz] [expr {$done + 1e-6}] [expr {$first - 0.5e-6}]]}]
    }

    # idle power after calibration
    if {$done eq ""} {
        dict set figures power_mw nan
    } else {
        set from [expr {$done + [lindex $idle_window 0]}]
        set to [expr {$done + [lindex $idle_window 1]}]
        set analog [measure::mean $times [measure::column $table isup] $from $to]
        set logic [measure::mean $times [measure::column $table isupd] $from $to]
        dict set figures power_mw [expr {1000.0 * ([dict get $values supply_v] * $analog + [dict get $values logic_v] * $logic)}]
    }
    return $figures
}

proc channel::main {folder} {
    set figures [figures [measure::read_table [file join $folder channel.dat]] [measure::read_values [file join $folder run.log]]]
    dict for {name value} $figures {
        if {$value eq "nan"} {
            puts "$name = nan"
        } elseif {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh channel.tcl RUN_FOLDER (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {channel::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
