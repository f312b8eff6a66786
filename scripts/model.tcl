source [file join [file dirname [info script]] enc.tcl]

namespace eval model {
    variable test_cap 100e-15
    variable edge 5e-9
    variable pulse_start 1e-6
    variable pulse_fc 20.0
    variable front_fc {20.0 50.0}
    variable front_gap 5e-6
    variable shaper_band {0.25e6 3e6}
    variable pole_band {0.25e6 3e6}
    variable sides {p n}
}

# complex numbers as {re im}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "model: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc model::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# numbers with SPICE suffixes (1.2u, 16, 0.5meg)
proc model::si {word} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?$} $word -> number suffix]} {
        error "model: '$word' is not a number"
    }
    set scale [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

# netlist

# the element lines of a subcircuit, the first definition of that name
proc model::subckt {text name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                set inside 1
                lappend body $line
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return $body
        }
        if {$line ne "" && ![string match {[*$]*} $line]} {
            lappend body [lindex [split $line \$] 0]
        }
    }
    error "model: the netlist has no subcircuit $name"
}

# name=value pairs of a line, values in SI
proc model::parameters {line} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        if {![catch {si $value} number]} {
            dict set found [string tolower $name] $number
        }
    }
    return $found
}

# transconductor instances of a subcircuit: name {out in1 in2 ratio1 ratio2}, ratios as w/l
proc model::gm_cells {text name} {
    set defaults [parameters [lindex [subckt $text gm] 0]]
    set cells [dict create]
    foreach line [lrange [subckt $text $name] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set plain [lsearch -all -inline -not -regexp $words =]
        if {[lindex $plain end] ne "gm"} {
            continue
        }
        if {[llength $plain] != 10} {
            error "model: $name: '$line' is not a transconductor with eight nodes"
        }
        set values [dict merge $defaults [parameters $line]]
        foreach key {w1 w2 l1 l2} {
            if {![dict exists $values $key] || [dict get $values $key] <= 0} {
                error "model: $name: [lindex $plain 0] has no $key"
            }
        }
        dict set cells [string tolower [lindex $plain 0]] [list {*}[lrange $plain 1 3] \
            [expr {[dict get $values w1] / [dict get $values l1]}] [expr {[dict get $values w2] / [dict get $values l2]}]]
    }
    return $cells
}

# fixed units of a bank instance: m of crbank's xc0, or the fixed parameter of a bank or crbank
# instance, or its subcircuit's default
proc model::fixed_units {text name instance} {
    return [lindex [bank_size $text $name $instance] 0]
}

# fixed units and scale of a bank instance; a bank of scale k has k times every unit
proc model::bank_size {text name instance} {
    foreach line [lrange [subckt $text $name] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne $instance} {
            continue
        }
        set values [parameters $line]
        if {[string match -nocase *cap_cmim* $line]} {
            if {![dict exists $values m]} {
                return {1 1}
            }
            return [list [dict get $values m] 1]
        }
        set plain [lsearch -all -inline -not -regexp $words =]
        set type [string tolower [lindex $plain end]]
        if {$type ni {bank ibank crbank}} {
            error "model: $name $instance is a $type, not a bank"
        }
        set values [dict merge [parameters [lindex [subckt $text $type] 0]] $values]
        if {![dict exists $values fixed]} {
            error "model: $name $instance has no fixed part"
        }
        set scale [expr {[dict exists $values scale] ? [dict get $values scale] : 1}]
        if {![string is double -strict $scale] || $scale <= 0} {
            error "model: $name $instance has scale '$scale'"
        }
        return [list [dict get $values fixed] $scale]
    }
    error "model: $name has no instance $instance"
}

# the ratios that the model takes, checked against the wiring it assumes
proc model::ratios {text} {
    set wiring {
        cr {xload {out out out} r_cr {1 2}}
        biq1 {xin {a in in} r1_in {1 2} xloss {a a inverse} {r1_loss r1_feed} {1 2} xint {out a out} {r1_int r1_self} {1 2}
              xinv {inverse out inverse} {r1_inv r1_invself} {1 2}}
        biq2 {xin {a in tone} {r2_in r2_tone} {1 2} xloss {a a inverse} {r2_loss r2_feed} {1 2}
              xint {out a out} {r2_int r2_self} {1 2} xinv {inverse out inverse} {r2_inv r2_invself} {1 2}}
    }
    set found [dict create]
    foreach {section expected} $wiring {
        set cells [gm_cells $text $section]
        foreach {instance nodes names -} $expected {
            if {![dict exists $cells $instance]} {
                error "model: $section has no transconductor $instance"
            }
            lassign [dict get $cells $instance] out in1 in2 r1 r2
            if {[list $out $in1 $in2] ne $nodes} {
                error "model: $section $instance is wired to $out $in1 $in2, not $nodes"
            }
            if {[llength $names] == 1} {
                dict set found $names [expr {$r1 + $r2}]
            } else {
                dict set found [lindex $names 0] $r1
                dict set found [lindex $names 1] $r2
            }
        }
    }
    return $found
}

# measurements

# time from the 50 % point of the injection edge to the largest sample; a pulse whose
# largest swing is negative, or that still rises at the end of the window, has no peak
proc model::tpeak {times values inject {window 2e-6}} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "model: the waveform has [llength $times] times and [llength $values] values"
    }
    set end [expr {min($inject + $window, [lindex $times end])}]
    if {$end <= $inject} {
        error "model: the waveform ends before the injection at $inject s"
    }
    set base [measure::value_at $times $values $inject]
    lassign [measure::peak $times $values $inject $end 1] when top
    lassign [measure::peak $times $values $inject $end -1] - bottom
    if {$top - $base <= 0 || $top - $base < $base - $bottom} {
        error "model: the pulse swings negative ([expr {$top - $base}] V up, [expr {$base - $bottom}] V down)"
    }
    set last [lindex $times [expr {[measure::index_after $times $end] - 1}]]
    if {$when >= $last} {
        error "model: the pulse still rises at the end of its window ($end s)"
    }
    expr {$when - $inject}
}

# height of that peak above the output at the injection, in mV
proc model::height {times values inject {window 2e-6}} {
    set when [expr {$inject + [tpeak $times $values $inject $window]}]
    expr {1000.0 * ([measure::value_at $times $values $when] - [measure::value_at $times $values $inject])}
}

proc model::error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor] || $transistor <= 0} {
        error "model: no error from '$model' against '$transistor'"
    }
    expr {abs(100.0 * ($model - $transistor) / $transistor)}
}

# time constant of an exponential decay from two samples above its baseline
proc model::decay_tau {t1 v1 t2 v2} {
    if {$t2 <= $t1 || $v1 <= 0 || $v2 <= 0 || $v2 >= $v1} {
        error "model: no decay from $v1 V at $t1 s to $v2 V at $t2 s"
    }
    expr {($t2 - $t1) / log($v1 / $v2)}
}

# 10 to 90 % rise of a step above its baseline, from the first sample at or after start
proc model::rise_time {times values start base height} {
    if {$height <= 0} {
        error "model: a rise needs a positive step, not $height"
    }
    set end [lindex $times end]
    set low [measure::crossing $times $values [expr {$base + 0.1 * $height}] $start $end rise]
    set high [measure::crossing $times $values [expr {$base + 0.9 * $height}] $start $end rise]
    if {$low eq "" || $high eq ""} {
        error "model: the step does not cross 10 and 90 % of $height V"
    }
    expr {$high - $low}
}

# response of two equal real poles to a linear ramp of length edge, at time t
proc model::ramp_response {tau edge t} {
    set total 0.0
    foreach start [list 0.0 $edge] sign {1 -1} {
        set x [expr {$t - $start}]
        if {$x > 0} {
            set total [expr {$total + $sign * ($x - 2 * $tau + ($x + 2 * $tau) * exp(-$x / $tau))}]
        }
    }
    expr {$total / $edge}
}

proc model::ramp_rise {tau edge} {
    set level {}
    foreach target {0.1 0.9} {
        set low 0.0
        set high [expr {$edge + 20 * $tau}]
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($low + $high) / 2}]
            if {[ramp_response $tau $edge $middle] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend level $low
    }
    expr {[lindex $level 1] - [lindex $level 0]}
}

# the time constant of two equal poles whose 10 to 90 % rise behind the edge matches
proc model::rise_tau {rise edge} {
    if {$rise <= 0.8 * $edge} {
        error "model: a rise of $rise s is faster than the $edge s edge itself"
    }
    set low 1e-15
    set high $rise
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[ramp_rise $middle $edge] < $rise} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# charge gain and second-order compression from two steps: height = g q - k (g q)^2
proc model::compression {q1 h1 q2 h2} {
    if {$q1 <= 0 || $q2 <= 0 || $q1 == $q2 || $h1 <= 0 || $h2 <= 0} {
        error "model: no compression from $h1 V at $q1 C and $h2 V at $q2 C"
    }
    set curve [expr {($h1 / $q1 - $h2 / $q2) / ($q2 - $q1)}]
    set gain [expr {$h1 / $q1 + $curve * $q1}]
    if {$gain <= 0} {
        error "model: the steps give a gain of $gain"
    }
    list $gain [expr {$curve / ($gain * $gain)}]
}

# gain and pole of a one-pole section from phasors H at angular frequencies: the pole from the
# phase lag, tan(lag) = w tau, and the gain from the magnitude with that pole divided out
proc model::pole_fit {omegas ratios} {
    if {[llength $omegas] < 2 || [llength $omegas] != [llength $ratios]} {
        error "model: a pole needs two or more frequencies with a ratio each"
    }
    set sign [expr {[lindex $ratios 0 0] < 0 ? -1.0 : 1.0}]
    set moment 0.0
    set weight 0.0
    foreach omega $omegas ratio $ratios {
        lassign [cscale $ratio $sign] re im
        if {$re <= 0} {
            error "model: the section turns by more than 90 degrees at $omega rad/s"
        }
        set moment [expr {$moment - $omega * $im / $re}]
        set weight [expr {$weight + $omega * $omega}]
    }
    set tau [expr {$moment / $weight}]
    set total 0.0
    foreach omega $omegas ratio $ratios {
        set total [expr {$total + hypot(1.0, $omega * $tau) * hypot([lindex $ratio 0], [lindex $ratio 1])}]
    }
    list [expr {$sign * $total / [llength $omegas]}] $tau
}

# time constant and loss of a node from its own KCL, both over the unit transconductance, with the
# currents of the cells that drive it lagging by one pole: j w tau V + gamma V + S / (1 + j w lag) = 0,
# S the sum of ratio times voltage over those cells; returns {tau gamma residual}
proc model::node_fit {omegas volts sums {lag 0.0}} {
    if {[llength $omegas] < 2 || [llength $omegas] != [llength $volts] || [llength $omegas] != [llength $sums]} {
        error "model: a node needs two or more frequencies with a voltage and a sum each"
    }
    set points {}
    set real 0.0
    set moment 0.0
    set weight 0.0
    foreach omega $omegas volt $volts sum $sums {
        set z [cdiv [cscale $sum -1.0] [cmul $volt [list 1.0 [expr {$omega * $lag}]]]]
        lappend points $omega $z
        set real [expr {$real + [lindex $z 0]}]
        set moment [expr {$moment + $omega * [lindex $z 1]}]
        set weight [expr {$weight + $omega * $omega}]
    }
    set tau [expr {$moment / $weight}]
    set gamma [expr {$real / [llength $omegas]}]
    set residual 0.0
    foreach {omega z} $points {
        lassign $z re im
        set residual [expr {$residual + ($re - $gamma) ** 2 + ($im - $omega * $tau) ** 2}]
    }
    list $tau $gamma $residual
}

# the lag that fits a node best, on a grid of 0.1 ns up to 20 ns and then by golden section;
# returns {tau gamma lag}
proc model::lag_fit {omegas volts sums} {
    set best 0.0
    set least ""
    for {set i 0} {$i <= 200} {incr i} {
        set lag [expr {$i * 0.1e-9}]
        set residual [lindex [node_fit $omegas $volts $sums $lag] 2]
        if {$least eq "" || $residual < $least} {
            set least $residual
            set best $lag
        }
    }
    set low [expr {max(0.0, $best - 0.1e-9)}]
    set high [expr {$best + 0.1e-9}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < 40} {incr i} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [node_fit $omegas $volts $sums $left] 2] < [lindex [node_fit $omegas $volts $sums $right] 2]} {
            set high $right
        } else {
            set low $left
        }
    }
    set lag [expr {($low + $high) / 2}]
    lassign [node_fit $omegas $volts $sums $lag] tau gamma
    list $tau $gamma $lag
}

# cr node: its bank (time constant tau_bank) from the s2d, its own parasitic and its 1/g_m load
# j w tau_bank (V - V_s2d) + j w tau_par V + (ratio + gamma) V = 0; returns {tau_par gamma}
proc model::cr_fit {omegas volts drives ratio tau_bank} {
    if {[llength $omegas] < 2 || [llength $omegas] != [llength $volts] || [llength $omegas] != [llength $drives]} {
        error "model: the cr node needs two or more frequencies with both voltages"
    }
    if {$tau_bank <= 0} {
        error "model: the cr bank has no time constant ($tau_bank)"
    }
    set parasitic 0.0
    set loss 0.0
    foreach omega $omegas volt $volts drive $drives {
        lassign [cadd {1.0 0.0} [cscale [cdiv $drive $volt] -1.0]] u v
        set parasitic [expr {$parasitic - $u * $tau_bank}]
        set loss [expr {$loss + $omega * $v * $tau_bank - $ratio}]
    }
    set count [llength $omegas]
    list [expr {$parasitic / $count}] [expr {$loss / $count}]
}

# table columns re_NAME and im_NAME as phasors over the rows whose frequency lies in a band
proc model::phasors {table name band} {
    set frequencies [measure::column $table frequency]
    set real [measure::column $table re_$name]
    set imaginary [measure::column $table im_$name]
    set found {}
    foreach f $frequencies re $real im $imaginary {
        if {$f >= [lindex $band 0] && $f <= [lindex $band 1]} {
            lappend found [list $re $im]
        }
    }
    return $found
}

proc model::omegas {table band} {
    set found {}
    foreach f [measure::column $table frequency] {
        if {$f >= [lindex $band 0] && $f <= [lindex $band 1]} {
            lappend found [expr {2 * acos(-1) * $f}]
        }
    }
    if {[llength $found] < 2} {
        error "model: fewer than two frequencies between [lindex $band 0] and [lindex $band 1] Hz"
    }
    return $found
}

# decks

# transistor nodes by the model's names; the extracted core keeps its nets flat (xbiqp_a)
proc model::probes {extracted} {
    set probes [dict create csa xdut.csa_out tone xdut.toneac outp outp outn outn]
    foreach side {p n} {
        set core [expr {$extracted ? "xdut.xcore.xbiq${side}_" : "xdut.xcore.xbiq${side}."}]
        dict set probes s2d$side xdut.s2d$side
        dict set probes sh$side xdut.sh$side
        dict set probes cr$side xdut.cr$side
        dict set probes a1$side xdut.xbiq1$side.a
        dict set probes o1$side xdut.biq1$side
        dict set probes i1$side xdut.xbiq1$side.inverse
        dict set probes a2$side ${core}a
        dict set probes o2$side xdut.sh$side
        dict set probes i2$side ${core}inverse
    }
    return $probes
}

# small signal at the code with the half unit: every node of both sides, a 1/g_m load like the
# cr's on the channel's bias lines, and a unit and a half unit capacitor
proc model::ac_lines {root code probes ratio} {
    set lines [enc::circuit $root $code 1 "dc 0 ac 1"]
    set width [format %.6gu [expr {$ratio * 4.0}]]
    lappend lines "xprobe probe probe probe xdut.vp xdut.vn xdut.vtune vdd 0 gm w1=$width w2=$width" \
        "iprobe 0 probe dc 0 ac 0" \
        "vunit unit 0 dc 0 ac 1" "xunit unit 0 cap_cmim w=2.58u l=2.58u" \
        "vhalfunit halfunit 0 dc 0 ac 1" "xhalfunit halfunit 0 cap_cmim w=2.58u l=1.29u" \
        ".control" "set num_threads=1" "op"
    foreach name {b4 b3 b2 b1 b0 bh} {
        foreach line [list $name ${name}n] {
            lappend lines "let gate_$line = v(xdut.$line)" "print gate_$line"
        }
    }
    lappend lines "ac dec 10 100k 100meg"
    set names {}
    dict for {name node} $probes {
        lappend lines "let re_$name = real(v($node))" "let im_$name = imag(v($node))"
        lappend names re_$name im_$name
    }
    foreach name {unit halfunit} {
        lappend lines "let re_$name = real(i(v$name))" "let im_$name = imag(i(v$name))"
        lappend names re_$name im_$name
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata [file join $::env(SIGNOFF_DIR) ac.dat] [join $names]"

    # the load's impedance on its own, since every source of one .ac acts at once
    lappend lines "alter @vtest\[acmag\]=0" "alter @iprobe\[acmag\]=1" "ac lin 1 100k 100k" \
        "let probe_re = real(v(probe))" "let probe_im = imag(v(probe))" "print probe_re probe_im" ".endc"
    return $lines
}

# transistor channel with a test pulse: pwl is a list of {time volts} on the test source
proc model::pulse_lines {root code points stop nodes data} {
    set source "pwl("
    foreach point $points {
        append source " [lindex $point 0] [lindex $point 1]"
    }
    set lines [enc::circuit $root $code 1 "$source )"]
    lappend lines ".control" "set num_threads=1" "save [join [dict values $nodes]]" "tran 1n $stop 0 2n"
    set names {}
    dict for {name node} $nodes {
        lappend lines "let $name = v($node)"
        lappend names $name
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata [file join $::env(SIGNOFF_DIR) $data] [join $names]" ".endc"
    return $lines
}

# the model with the same source, detector and loads as the transistor channel
proc model::model_lines {osdi parameters points stop data} {
    set source "pwl("
    foreach point $points {
        append source " [lindex $point 0] [lindex $point 1]"
    }
    set card ".model channel vilcor"
    dict for {name value} $parameters {
        append card " $name=$value"
    }
    list ".control" "pre_osdi $osdi" ".endc" \
        "vtest testsource 0 $source )" "rtest testsource test 50" "ctest test in 100f" "cdet in 0 5p" \
        "nchannel in outp outn channel" $card "coutp outp 0 1p" "coutn outn 0 1p" \
        ".control" "set num_threads=1" "tran 1n $stop 0 2n" \
        "let out = v(outp) - v(outn)" "let csa = v(nchannel#csa)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata [file join $::env(SIGNOFF_DIR) $data] out csa" ".endc"
}

# points of a train of injections of the given charges (fC) at the given times, edges centred
proc model::train {charges times} {
    variable test_cap
    variable edge
    set level 0.0
    set points {{0 0}}
    foreach charge $charges time $times {
        lappend points [list [expr {$time - $edge / 2}] $level]
        set level [expr {$level - $charge * 1e-15 / $test_cap}]
        lappend points [list [expr {$time + $edge / 2}] $level]
    }
    return $points
}

proc model::read_file {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# bench

proc model::csa_figures {table} {
    variable front_fc
    variable front_gap
    variable pulse_start
    variable edge
    set times [measure::column $table time]
    set csa [measure::column $table csa]
    set heights {}
    set figures [dict create]
    foreach charge $front_fc index {1 2} {
        set start [expr {$pulse_start + ($index - 1) * $front_gap}]
        set base [measure::mean $times $csa [expr {$start - 0.3e-6}] [expr {$start - 0.05e-6}]]
        lassign [measure::peak $times $csa $start [expr {$start + 0.2e-6}]] - top
        set height [expr {$top - $base}]
        lappend heights $height
        if {$index == 1} {
            dict set figures tau_r [rise_tau [rise_time $times $csa [expr {$start - $edge / 2}] $base $height] $edge]
        }
        set early [expr {[measure::value_at $times $csa [expr {$start + 0.4e-6}]] - $base}]
        set late [expr {[measure::value_at $times $csa [expr {$start + 2.4e-6}]] - $base}]
        dict set figures decay_$index [decay_tau [expr {$start + 0.4e-6}] $early [expr {$start + 2.4e-6}] $late]
    }
    lassign [compression [expr {[lindex $front_fc 0] * 1e-15}] [lindex $heights 0] \
        [expr {[lindex $front_fc 1] * 1e-15}] [lindex $heights 1]] gain curve
    dict set figures gain_q $gain
    dict set figures compress $curve
    dict set figures tau_f [dict get $figures decay_1]
    return $figures
}

proc model::ac_figures {table load code ratios fixed {scales {}}} {
    variable shaper_band
    variable pole_band
    variable sides

    # unit transconductance from the 1/g_m load, unit capacitors from their currents
    set low [list [lindex [measure::column $table frequency] 0] [lindex [measure::column $table frequency] 0]]
    set omega [omegas $table [list 0 1e300]]
    set first [lindex $omega 0]
    lassign [cdiv {1.0 0.0} $load] conductance
    set parameters [dict create code $code half 1]
    dict set parameters gu [expr {$conductance / [dict get $ratios r_cr]}]
    foreach name {unit halfunit} key {cu cu_half} {
        dict set parameters $key [expr {abs([lindex [phasors $table $name $low] 0 1]) / $first}]
    }
    set gu [dict get $parameters gu]
    set cu [dict get $parameters cu]
    set bank [dict create]
    foreach {node units} $fixed {
        set scale [expr {[dict exists $scales $node] ? [dict get $scales $node] : 1.0}]
        dict set parameters c0_$node $units
        dict set parameters k_$node $scale
        dict set bank $node [expr {$scale * (($units + $code) * $cu + [dict get $parameters half] * [dict get $parameters cu_half])}]
    }

    # s2d and buffer as one pole each
    set band [omegas $table $pole_band]
    foreach side $sides {
        set ratio {}
        foreach out [phasors $table s2d$side $pole_band] in [phasors $table csa $pole_band] {
            lappend ratio [cdiv $out $in]
        }
        lassign [pole_fit $band $ratio] gain tau
        dict set parameters s2d_$side $gain
        dict set parameters tau_s2d$side $tau
    }
    set ratio {}
    foreach outp [phasors $table outp $pole_band] outn [phasors $table outn $pole_band] \
            shp [phasors $table shp $pole_band] shn [phasors $table shn $pole_band] {
        lappend ratio [cdiv [cadd $outp [cscale $outn -1.0]] [cadd $shp [cscale $shn -1.0]]]
    }
    lassign [pole_fit $band $ratio] gain tau
    dict set parameters buffer_gain $gain
    dict set parameters tau_buffer $tau

    # every shaper node from its own KCL over the shaper's band
    set band [omegas $table $shaper_band]
    set cells {
        a1 {r1_in cr r1_loss a1 r1_feed i1} o1 {r1_int a1 r1_self o1} i1 {r1_inv o1 r1_invself i1}
        a2 {r2_in o1 r2_tone tone r2_loss a2 r2_feed i2} o2 {r2_int a2 r2_self o2} i2 {r2_inv o2 r2_invself i2}
    }
    foreach side $sides {
        lassign [cr_fit $band [phasors $table cr$side $shaper_band] [phasors $table s2d$side $shaper_band] \
            [dict get $ratios r_cr] [expr {[dict get $bank cr] / $gu}]] tau_par gamma
        dict set parameters cp_cr$side [expr {$tau_par * $gu}]
        dict set parameters go_cr$side [expr {$gamma * $gu}]
        foreach {node terms} $cells {
            set sums [lrepeat [llength $band] {0.0 0.0}]
            foreach {ratio source} $terms {
                set name [expr {$source eq "tone" ? "tone" : "$source$side"}]
                set updated {}
                foreach sum $sums volt [phasors $table $name $shaper_band] {
                    lappend updated [cadd $sum [cscale $volt [dict get $ratios $ratio]]]
                }
                set sums $updated
            }
            lassign [lag_fit $band [phasors $table $node$side $shaper_band] $sums] tau gamma lag
            set own [expr {[dict exists $bank $node] ? [dict get $bank $node] : 0.0}]
            dict set parameters cp_$node$side [expr {$tau * $gu - $own}]
            dict set parameters go_$node$side [expr {$gamma * $gu}]
            dict set parameters lag_$node$side $lag
        }
    }
    return $parameters
}

proc model::main {root} {
    variable pulse_start
    variable edge
    variable pulse_fc
    variable front_fc
    variable front_gap
    set folder $::env(SIGNOFF_DIR)

    # model
    set osdi [file join $folder vilcor.osdi]
    if {[catch {exec openvaf [file join $root model vilcor.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "model: openvaf failed on model/vilcor.va: $message"
    }

    # netlist: ratios, fixed units, extracted or drawn core
    set text [read_file $::env(SIGNOFF_NETLIST)]
    set ratios [ratios $text]
    set fixed {}
    set scales {}
    foreach {node name instance} {cr cr xcap a1 biq1 xca o1 biq1 xcb a2 biq2 xca o2 biq2 xcb} {
        lassign [bank_size $text $name $instance] units scale
        lappend fixed $node $units
        lappend scales $node $scale
    }
    set extracted [regexp -nocase {\mxbiqp_a\M} [join [subckt $text core] \n]]
    set probes [probes $extracted]

    # calibrated code
    set code [enc::search [list enc::lag_at $root]]

    # small signal at that code
    set values [enc::run ac [ac_lines $root $code $probes [dict get $ratios r_cr]]]
    foreach key {probe_re probe_im} {
        if {![dict exists $values $key]} {
            error "model: the small-signal run printed no $key"
        }
    }
    set volts [dict create]
    foreach name {b4 b3 b2 b1 b0 bh} {
        foreach line [list $name ${name}n] {
            if {[dict exists $values gate_$line]} {
                dict set volts $line [dict get $values gate_$line]
            }
        }
    }
    if {![enc::gates_match $code 1 $volts $::env(SIGNOFF_VDD)]} {
        error "model: the bank gates of the small-signal run do not hold code $code with the half unit: $volts"
    }
    set load [list [dict get $values probe_re] [dict get $values probe_im]]
    set parameters [ac_figures [measure::read_table [file join $folder ac.dat]] $load $code $ratios $fixed $scales]
    set parameters [dict merge $parameters $ratios]
    dict unset parameters r2_tone

    # csa steps
    set times [list $pulse_start [expr {$pulse_start + $front_gap}]]
    set stop [expr {$pulse_start + $front_gap + 2.6e-6}]
    enc::run front [pulse_lines $root $code [train $front_fc $times] $stop [dict create csa xdut.csa_out] front.dat]
    set front [csa_figures [measure::read_table [file join $folder front.dat]]]
    foreach key {gain_q compress tau_f tau_r} {
        dict set parameters $key [dict get $front $key]
    }

    # the pulse on transistors and on the model
    set points [train [list $pulse_fc] [list $pulse_start]]
    enc::run pulse [pulse_lines $root $code $points 3e-6 [dict create outp outp outn outn] pulse.dat]
    set table [measure::read_table [file join $folder pulse.dat]]
    set out {}
    foreach p [measure::column $table outp] n [measure::column $table outn] {
        lappend out [expr {$p - $n}]
    }
    set transistor [tpeak [measure::column $table time] $out $pulse_start]
    set transistor_mv [height [measure::column $table time] $out $pulse_start]

    enc::run model [model_lines $osdi $parameters $points 3e-6 model.dat]
    set table [measure::read_table [file join $folder model.dat]]
    set model [tpeak [measure::column $table time] [measure::column $table out] $pulse_start]
    set model_mv [height [measure::column $table time] [measure::column $table out] $pulse_start]

    # parameters for the long records
    set stream [open [file join $folder parameters.txt] w]
    dict for {name value} $parameters {
        puts $stream "$name = $value"
    }
    close $stream

    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "tau_f_50fc = %.6g" [dict get $front decay_2]]
    puts [format "peak_transistor_mv = %.6g" $transistor_mv]
    puts [format "peak_model_mv = %.6g" $model_mv]
    puts [format "tpeak_transistor_ns = %.6g" [expr {1e9 * $transistor}]]
    puts [format "tpeak_model_ns = %.6g" [expr {1e9 * $model}]]
    puts [format "tpeak_error_pct = %.4g" [error_pct $model $transistor]]
}

# long records on the model

# name = number lines of a parameter file, as a dict
proc model::read_parameters {path} {
    set parameters [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $path line $number is not 'name = number': $line"
        }
        dict set parameters $name $value
    }
    foreach key {code half gu cu gain_q tau_f s2d_p s2d_n buffer_gain} {
        if {![dict exists $parameters $key]} {
            error "model: $path has no $key"
        }
    }
    return $parameters
}

# height of each pulse above the mean of the output over the 0.2 us before it, and the csa
# level there: a list of {start csa_before height}
proc model::train_figures {table starts} {
    set times [measure::column $table time]
    set out [measure::column $table out]
    set csa [measure::column $table csa]
    set found {}
    foreach start $starts next [concat [lrange $starts 1 end] [lindex $times end]] {
        set from [expr {$start - 0.25e-6}]
        set to [expr {$start - 0.05e-6}]
        set base [measure::mean $times $out $from $to]
        set level [measure::mean $times $csa $from $to]
        set end [expr {min($next, $start + 2e-6)}]
        lassign [measure::peak $times $out $start $end] - top
        lappend found [list $start $level [expr {$top - $base}]]
    }
    return $found
}

proc model::record_run {folder osdi parameters name charges starts stop} {
    set ::env(SIGNOFF_DIR) $folder
    enc::run $name [model_lines $osdi $parameters [train $charges $starts] $stop $name.dat]
    train_figures [measure::read_table [file join $folder $name.dat]] $starts
}

proc model::linearity {folder osdi parameters} {
    variable pulse_start
    set points {}
    set rows {}
    for {set charge 0} {$charge <= 50} {incr charge} {
        set figures [record_run $folder $osdi $parameters q$charge [list [expr {double($charge)}]] [list $pulse_start] 3e-6]
        set height [lindex $figures 0 2]
        lappend points [list $charge [expr {1000.0 * $height}]]
    }
    lassign [measure::line_fit $points] slope intercept
    set inl [measure::nonlinearity $points]
    set full [lindex $points end 1]
    set lines [list "# Model linearity" "" "Generated by `make model-linearity` (scripts/model.tcl)." "" \
        "The Verilog-A model of the channel at code [dict get $parameters code] with the half unit on, its" \
        "parameters from the model bench at tt, takes one pulse of 0 to 50 fC in 1 fC steps through the" \
        "100 fF test capacitor with 5 ns edges. The peak of outp minus outn is taken above the output" \
        "before the pulse. The line is the least-squares fit through every point, and the nonlinearity is" \
        "the largest distance from it in percent of the 50 fC peak. These are model figures." "" \
        "| Figure | Value |" "|---|---|" \
        [format "| gain | %.4f mV/fC |" $slope] [format "| intercept | %.3f mV |" $intercept] \
        [format "| nonlinearity | %.3f %% of the 50 fC peak |" $inl] [format "| 50 fC peak | %.2f mV |" $full] "" \
        "| Charge (fC) | Peak (mV) | From the line (mV) |" "|---|---|---|"]
    foreach point $points {
        lassign $point charge height
        lappend lines [format "| %d | %.3f | %+.3f |" $charge $height [expr {$height - $slope * $charge - $intercept}]]
    }
    return [join $lines \n]
}

proc model::pileup {folder osdi parameters} {
    set lines [list "# Model pile-up" "" "Generated by `make model-pileup` (scripts/model.tcl)." "" \
        "The Verilog-A model of the channel at code [dict get $parameters code] with the half unit on, its" \
        "parameters from the model bench at tt, takes six 50 fC pulses at each spacing. The csa level is" \
        "the mean of the model's csa output over 0.05 to 0.25 us before a pulse, above its rest. The peak" \
        "of outp minus outn is taken above the output over the same window, and its error is that of the" \
        "sixth pulse against the first. The csa's feedback is linear in the model, with the time constant" \
        "of a 20 fC pulse. These are model figures." "" \
        "| Spacing (us) | Rate (kHz) | csa before pulse 2 (mV) | csa before pulse 6 (mV) | First peak (mV) | Sixth peak (mV) | Peak error (%) |" \
        "|---|---|---|---|---|---|---|"]
    foreach spacing {10 15 20 30 40 60} {
        set starts {}
        for {set i 0} {$i < 6} {incr i} {
            lappend starts [expr {1e-6 + $i * $spacing * 1e-6}]
        }
        set figures [record_run $folder $osdi $parameters gap$spacing [lrepeat 6 50.0] $starts [expr {[lindex $starts end] + 3e-6}]]
        set first [lindex $figures 0 2]
        set last [lindex $figures end 2]
        lappend lines [format "| %d | %.1f | %.4f | %.4f | %.2f | %.2f | %+.4f |" $spacing [expr {1000.0 / $spacing}] \
            [expr {1000.0 * [lindex $figures 1 1]}] [expr {1000.0 * [lindex $figures end 1]}] \
            [expr {1000.0 * $first}] [expr {1000.0 * $last}] [expr {100.0 * ($last - $first) / $first}]]
    }
    return [join $lines \n]
}

# make model-linearity and model-pileup: the record, or its failure, goes to the document
proc model::record {which parameters_path osdi output} {
    set folder [file normalize [file join [file dirname $osdi] $which]]
    file mkdir $folder
    set failed [catch {
        set parameters [read_parameters $parameters_path]
        if {![file exists $osdi]} {
            error "model: no compiled model at $osdi"
        }
        $which $folder [file normalize $osdi] $parameters
    } text]
    if {$failed} {
        set text [join [list "# Model [string map {linearity linearity pileup pile-up} $which]" "" \
            "The record failed, so it holds no figures:" "" "    $text"] \n]
    }
    set stream [open $output w]
    puts $stream $text
    close $stream
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 4 && [lindex $argv 0] in {linearity pileup}} {
        exit [model::record {*}$argv]
    }
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh scripts/model.tcl (as the model bench), or tclsh scripts/model.tcl linearity|pileup PARAMETERS OSDI OUTPUT"
        exit 2
    }
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($key)]} {
            puts stderr "model: $key is not set; run this through signoff"
            exit 2
        }
    }
    if {[catch {model::main [pwd]} message]} {
        puts stderr $message
        exit 1
    }
}
