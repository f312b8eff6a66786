source [file join [file dirname [info script]] measure.tcl]

namespace eval enc {
    variable electron_fc 1.602176634e-4
    variable bits {code4 code3 code2 code1 code0}
}

# phase lag of the summer behind its replica, in degrees, from the phases at a low frequency
# and at the tone (radians), so that either sign of biq2's DC gain reads the same
proc enc::lag_degrees {low tone} {
    set lag [expr {($low - $tone) * 180.0 / acos(-1)}]
    while {$lag <= -180.0} {
        set lag [expr {$lag + 360.0}]
    }
    while {$lag > 180.0} {
        set lag [expr {$lag - 360.0}]
    }
    return $lag
}

# the calibration's binary search: keep a bit while the filter lags by less than 90 degrees
# (still too fast); trial is a command that takes a code and returns the lag
proc enc::search {trial} {
    set code 0
    foreach bit {16 8 4 2 1} {
        set lag [{*}$trial [expr {$code + $bit}]]
        if {![string is double -strict $lag]} {
            error "enc: the trial of code [expr {$code + $bit}] gave '$lag', not a phase"
        }
        if {$lag < 90.0} {
            incr code $bit
        }
    }
    return $code
}

# whether the bank gates at an operating point follow the code: true lines near vdd, complements near 0
proc enc::gates_match {code half volts supply} {
    set wanted {}
    foreach bit {16 8 4 2 1} {
        lappend wanted [expr {($code & $bit) != 0}]
    }
    lappend wanted $half
    set names {b4 b3 b2 b1 b0 bh}
    foreach name $names level $wanted {
        foreach {line on} [list $name $level ${name}n [expr {!$level}]] {
            if {![dict exists $volts $line]} {
                error "enc: no voltage for bank line $line at the noise operating point"
            }
            set volt [dict get $volts $line]
            if {$on && $volt < 0.9 * $supply || !$on && $volt > 0.1 * $supply} {
                return 0
            }
        }
    }
    return 1
}

proc enc::electrons {noise_volts peak_volts charge_fc} {
    variable electron_fc
    if {$peak_volts <= 0} {
        error "enc: the test pulse gave no positive peak ($peak_volts V)"
    }
    return [expr {$noise_volts / ($peak_volts / ($charge_fc / $electron_fc))}]
}

# decks

proc enc::circuit {root code half {test "dc 0 ac 1"} {tone "dc 0 ac 0"}} {
    set lines [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$root/top/analog.spice\"" \
        ".include \"$root/top/tone.spice\"" \
        "vsup supply 0 {vdd}" "rsup supply vdd 0.5" \
        "vsupd supplyd 0 {vddd}" "rsupd supplyd vddd 0.5" \
        "cdet in 0 5p" \
        "* leakage shot noise: a diode carries the 1 nA to a node held by 1 uF" \
        "dleak in leak dshot" "ileak leak 0 1n" "cleak leak 0 1u" ".model dshot d(is=1e-16)" \
        "vtest testsource 0 $test" "rtest testsource test 50" "ctest test in 100f" \
        "vtone tonesource 0 $tone" "rtone tonesource tone 1k" \
        "coutp outp 0 1p" "coutn outn 0 1p" "cdecision decision 0 10f"]
    variable bits
    foreach name $bits bit {16 8 4 2 1} {
        lappend lines "v$name ${name}source 0 \{[expr {($code & $bit) != 0}]*vddd\}" "r$name ${name}source $name 50"
    }
    lappend lines "vhalf halfsource 0 \{$half*vddd\}" "rhalf halfsource half 50"
    lappend lines "rstrobe strobe 0 50" "rhold hold 0 50"
    lappend lines "xdut in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd 0 analog"
    return $lines
}

proc enc::run {name lines} {
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream "* $name"
    puts $stream [join $lines \n]
    puts $stream ".end"
    close $stream
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "enc: ngspice failed on $name: $message; see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small} $line]} {
            error "enc: ngspice reported '[string trim $line]' on $name; see $log"
        }
    }
    return [measure::read_values $log]
}

proc enc::lag_at {root code} {
    set lines [circuit $root $code 0 "dc 0" "dc 0 ac 0.05"]
    lappend lines ".control" \
        "ac lin 2 \{ftone/100\} \{ftone\}" \
        "let phase = vp(xdut.sum) - vp(xdut.sumref)" \
        "let phase_low = phase\[0\]" "let phase_tone = phase\[1\]" \
        "print phase_low" "print phase_tone" ".endc"
    set values [run trial_$code $lines]
    foreach key {phase_low phase_tone} {
        if {![dict exists $values $key]} {
            error "enc: the trial of code $code printed no $key"
        }
    }
    return [lag_degrees [dict get $values phase_low] [dict get $values phase_tone]]
}

proc enc::main {root} {
    set code [search [list enc::lag_at $root]]
    set supply $::env(SIGNOFF_VDD)

    # noise at the calibrated code, half unit on
    set lines [circuit $root $code 1]
    set probes {}
    foreach name {b4 b3 b2 b1 b0 bh} {
        lappend probes "gate_$name = v(xdut.$name)" "gate_${name}n = v(xdut.${name}n)"
    }
    lappend lines ".control" "op"
    foreach probe $probes {
        lassign $probe name - node
        lappend lines "let $name = $node" "print $name"
    }
    lappend lines "noise v(outp,outn) vtest dec 20 1k 500meg" "setplot noise2" "print onoise_total" ".endc"
    set values [run noise $lines]
    set volts [dict create]
    foreach name {b4 b3 b2 b1 b0 bh} {
        foreach line [list $name ${name}n] {
            if {[dict exists $values gate_$line]} {
                dict set volts $line [dict get $values gate_$line]
            }
        }
    }
    if {![gates_match $code 1 $volts $supply]} {
        error "enc: the bank gates at the noise operating point do not hold code $code with the half unit: $volts"
    }
    if {![dict exists $values onoise_total]} {
        error "enc: the noise run printed no onoise_total"
    }

    # peak of a 20 fC pulse at the same code
    set lines [circuit $root $code 1 "pwl(0 0 1u 0 1.005u -0.2)"]
    lappend lines ".tran 1n 3u 0 2n" \
        ".meas tran base avg v(outp,outn) from=0.6u to=0.95u" \
        ".meas tran top max v(outp,outn) from=1u to=2.5u" \
        ".meas tran height param='top-base'"
    set pulse [run pulse $lines]
    if {![dict exists $pulse height]} {
        error "enc: the pulse run found no peak"
    }
    set enc [electrons [dict get $values onoise_total] [dict get $pulse height] 20.0]
    puts "code = $code"
    puts [format "noise_uv = %.6g" [expr {1e6 * [dict get $values onoise_total]}]]
    puts [format "peak_mv_20 = %.6g" [expr {1e3 * [dict get $pulse height]}]]
    puts [format "enc_e = %.6g" $enc]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($key)]} {
            puts stderr "enc: $key is not set; run this through signoff"
            exit 2
        }
    }
    if {[catch {enc::main [pwd]} message]} {
        puts stderr $message
        exit 1
    }
}
