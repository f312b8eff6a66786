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

# the spectra of an ngspice ascii raw file, as a dict of vector name to its list of values;
# the scale (frequency) is kept under its own name
proc enc::read_raw {path} {
    if {![file readable $path]} {
        error "enc: no noise spectra at $path"
    }
    set stream [open $path r]
    set lines [split [read $stream] \n]
    close $stream
    set count ""
    set points ""
    set names {}
    set at 0
    foreach line $lines {
        incr at
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            foreach entry [lrange $lines $at [expr {$at + $count - 1}]] {
                lappend names [lindex $entry 1]
            }
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $at >= [llength $lines]} {
        error "enc: $path is not an ascii raw file with a header"
    }
    set numbers {}
    foreach line [lrange $lines $at end] {
        set words [split [string trim $line] " \t"]
        if {[llength $words] == 0 || [lindex $words 0] eq ""} {
            continue
        }
        set word [lindex $words end]
        if {![string is double -strict $word]} {
            error "enc: '$word' in $path is not a number"
        }
        lappend numbers $word
    }
    if {[llength $numbers] != $count * $points} {
        error "enc: $path holds [llength $numbers] values, not $count vectors of $points points"
    }
    set spectra [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            lappend column [lindex $numbers [expr {$point * $count + $index}]]
        }
        dict set spectra [lindex $names $index] $column
    }
    return $spectra
}

# rms of a noise density over frequency, by the trapezoid rule on its square
proc enc::integrate {frequencies densities} {
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            d0 [lrange $densities 0 end-1] d1 [lrange $densities 1 end] {
        if {$f1 <= $f0} {
            error "enc: the frequencies do not rise ($f0, $f1)"
        }
        set total [expr {$total + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# integrated output noise of each device, without the parts (NAME_flicker, NAME_id, ...) that a
# device's own vector already holds
proc enc::device_noise {spectra} {
    if {![dict exists $spectra frequency]} {
        error "enc: the noise spectra have no frequency"
    }
    set frequencies [dict get $spectra frequency]
    set found [dict create]
    dict for {name densities} $spectra {
        if {[regexp {^onoise_(.+)$} $name -> device] && $device ne "spectrum"} {
            dict set found $device [integrate $frequencies $densities]
        }
    }
    if {[dict size $found] == 0} {
        error "enc: the noise spectra name no device"
    }
    set devices [dict create]
    dict for {name volts} $found {
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            if {[dict exists $found [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set devices $name $volts
        }
    }
    return $devices
}

# the block of a device: the instance below the channel top (n.xdut.xcsa.xm_input... reads csa),
# and the detector for the leakage diode of the bench
proc enc::block_of {device} {
    set fields [split $device .]
    if {[lindex $fields 0] eq "n"} {
        set fields [lrange $fields 1 end]
    }
    if {[llength $fields] >= 2 && [lindex $fields 0] eq "xdut"} {
        return [string range [lindex $fields 1] 1 end]
    }
    return detector
}

# role of a device in a transconductor of the shaper (cr, biq1, the core's biq2 and summers):
# the triode inputs, the output source, the A_V loop, or other (cascode, banks); none elsewhere.
# The extracted core's devices are numbered, so their roles come from extracted_roles.
proc enc::role_of {device {extracted {}}} {
    set block [block_of $device]
    if {![regexp {^(crp|crn|biq1p|biq1n|core)$} $block]} {
        return ""
    }
    set fields [split $device .]
    set instance [string tolower [lindex $fields [expr {[lsearch $fields xcore] + 1}]]]
    if {$block eq "core" && [dict exists $extracted $instance]} {
        return [dict get $extracted $instance]
    }
    foreach field [lreverse $fields] {
        switch -- $field {
            xm1 - xm2 {return triode}
            xm6 {return source}
            xm4 - xm5 - xm8 - xr_shift - xc_shift - xc_drive {return av_loop}
        }
    }
    return other
}

proc enc::role_in {extracted device} {
    return [role_of $device $extracted]
}

# roles of the devices of an extracted core from their nets: the A_V loop touches a cell's drive
# or gate node, a triode input is a long NMOS from a cell's x node to vss, an output source a
# PMOS from vdd with its gate on vp; instance names in lower case
proc enc::extracted_roles {text} {
    set roles [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "core"}]
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }
        set plain [lsearch -all -inline -not -regexp $words =]
        set model [lindex $plain end]
        set nets [lrange $plain 1 end-1]
        set length 0.0
        foreach word $words {
            if {[regexp {^l=([0-9.e+-]+)(u?)$} $word -> number micro]} {
                set length [expr {$number * ($micro eq "u" ? 1.0 : 1e6)}]
            }
        }
        set role other
        if {[lsearch -regexp $nets {_(drive|gate)$}] >= 0} {
            set role av_loop
        } elseif {$model eq "sg13_hv_nmos" && $length >= 8.0 && "vss" in [list [lindex $nets 0] [lindex $nets 2]] \
                && [lsearch -regexp [list [lindex $nets 0] [lindex $nets 2]] {_x$}] >= 0} {
            set role triode
        } elseif {$model eq "sg13_hv_pmos" && [regexp {vp(_quiet)?$} [lindex $nets 1]] \
                && "vdd" in [list [lindex $nets 0] [lindex $nets 2]]} {
            set role source
        }
        dict set roles [lindex $words 0] $role
    }
    return $roles
}

# shares of the noise power, in percent, grouped by a command that names a device's group; a
# device the command gives no group is left out
proc enc::shares_by {devices grouping} {
    set total 0.0
    dict for {name volts} $devices {
        set total [expr {$total + $volts * $volts}]
    }
    if {$total <= 0} {
        error "enc: the devices carry no noise"
    }
    set power [dict create]
    dict for {name volts} $devices {
        set group [{*}$grouping $name]
        if {$group eq ""} {
            continue
        }
        if {![dict exists $power $group]} {
            dict set power $group 0.0
        }
        dict set power $group [expr {[dict get $power $group] + $volts * $volts}]
    }
    set shares [dict create]
    foreach group [lsort [dict keys $power]] {
        dict set shares $group [expr {100.0 * [dict get $power $group] / $total}]
    }
    return $shares
}

# shares of the noise power by the lines of the ENC budget, each in electrons: input, the rest of
# the csa (its feedback and bias devices), the detector's leakage, and everything after the csa
proc enc::budget_lines {devices enc} {
    set total 0.0
    dict for {name volts} $devices {
        set total [expr {$total + $volts * $volts}]
    }
    if {$total <= 0} {
        error "enc: the devices carry no noise"
    }
    set power [dict create input 0.0 csa 0.0 leakage 0.0 after 0.0]
    dict for {name volts} $devices {
        set block [block_of $name]
        if {$block eq "csa" && [string match *.xm_input.* $name]} {
            set line input
        } elseif {$block eq "csa"} {
            set line csa
        } elseif {$block eq "detector"} {
            set line leakage
        } else {
            set line after
        }
        dict set power $line [expr {[dict get $power $line] + $volts * $volts}]
    }
    set lines [dict create]
    dict for {line value} $power {
        dict set lines $line [expr {$enc * sqrt($value / $total)}]
    }
    return $lines
}

# decks

proc enc::circuit {root code half {test "dc 0 ac 1"} {tone "dc 0 ac 0"}} {
    set lines [list \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$root/top/analog.spice\"" \
        ".include \"$root/top/tone.spice\"" \
        "* floating bank plates stall the operating point when cold; 1 Tohm to ground settles it" \
        ".option rshunt=1e12" \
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
    lappend lines ".ac lin 3 \{ftone/100\} \{ftone\}" ".control" "run" \
        "let phase = vp(xdut.sum) - vp(xdut.sumref)" \
        "let phase_low = phase\[0\]" "let phase_tone = phase\[2\]" \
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
    lappend lines "noise v(outp,outn) vtest dec 20 1k 500meg 1" "setplot noise1" "set filetype=ascii" \
        "write [file join $::env(SIGNOFF_DIR) noise.raw] all" "setplot noise2" "print onoise_total" ".endc"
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
        ".meas tran base avg par('v(outp)-v(outn)') from=0.6u to=0.95u" \
        ".meas tran top max par('v(outp)-v(outn)') from=1u to=2.5u" \
        ".meas tran height param='top-base'"
    set pulse [run pulse $lines]
    if {![dict exists $pulse height]} {
        error "enc: the pulse run found no peak"
    }
    set enc [electrons [dict get $values onoise_total] [dict get $pulse height] 20.0]
    set spectra [read_raw [file join $::env(SIGNOFF_DIR) noise.raw]]
    set devices [device_noise $spectra]
    set summed [integrate [dict get $spectra frequency] [dict get $spectra onoise_spectrum]]
    puts "code = $code"
    puts [format "noise_uv = %.6g" [expr {1e6 * [dict get $values onoise_total]}]]
    puts [format "peak_mv_20 = %.6g" [expr {1e3 * [dict get $pulse height]}]]

    # budget lines and the largest devices, in electrons
    set lines [budget_lines $devices $enc]
    foreach line {input csa leakage after} budget {212 100 100 180} {
        puts [format "enc_%s_e = %.4g" $line [dict get $lines $line]]
        puts [format "budget_%s_e = %d" $line $budget]
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
    set total [expr {$summed ** 2}]
    puts [format "noise_summed_uv = %.6g" [expr {1e6 * $summed}]]
    dict for {block share} [shares_by $devices enc::block_of] {
        puts [format "block %-10s %6.2f %%" $block $share]
    }
    set stream [open $::env(SIGNOFF_NETLIST) r]
    set extracted [extracted_roles [read $stream]]
    close $stream
    dict for {role share} [shares_by $devices [list enc::role_in $extracted]] {
        puts [format "role %-10s %6.2f %%" $role $share]
    }
    foreach {name volts} [lrange $ranked 0 19] {
        puts [format "share %-60s %6.2f %%  %6.1f e-" $name [expr {100.0 * $volts * $volts / $total}] [expr {$enc * $volts / sqrt($total)}]]
    }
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
