package provide vilcor::measure 1.0

namespace eval measure {
    namespace export *
}

# tables and logs

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "measure: $path line $number holds '$word', not a number"
            }
            dict lappend columns $name $word
        }
    }
    return $columns
}

# every 'name = number' line of an ngspice log, the last value of each name
proc measure::read_values {path} {
    if {![file readable $path]} {
        error "measure: no log at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name word] && [string is double -strict $word]} {
            dict set values [string tolower $name] $word
        }
    }
    return $values
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the table has no column '$name' (it has: [dict keys $table])"
    }
    return [dict get $table $name]
}

# waveform arithmetic

proc measure::index_after {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        return 0
    }
    if {$t > [lindex $times end]} {
        return [llength $times]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc measure::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the waveform"
    }
    set i [index_after $times $t]
    if {$i == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# time-weighted mean over a window, trapezoidal
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to lies outside the waveform"
    }
    set points [list [list $from [value_at $times $values $from]]]
    set first [index_after $times $from]
    set last [index_after $times $to]
    for {set i $first} {$i < $last} {incr i} {
        if {[lindex $times $i] > $from} {
            lappend points [list [lindex $times $i] [lindex $values $i]]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set area 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set area [expr {$area + ($tb - $ta) * ($va + $vb) / 2.0}]
    }
    return [expr {$area / ($to - $from)}]
}

# largest sample in a window, refined by a parabola through its neighbours: {time value}
proc measure::peak {times values from to {sign 1}} {
    set first [index_after $times $from]
    set last [expr {[index_after $times $to] - 1}]
    if {$last < $first} {
        error "measure: no samples between $from and $to"
    }
    set best $first
    for {set i $first} {$i <= $last} {incr i} {
        if {$sign * [lindex $values $i] > $sign * [lindex $values $best]} {
            set best $i
        }
    }
    set t [lindex $times $best]
    set v [lindex $values $best]
    if {$best > $first && $best < $last} {
        set ta [lindex $times [expr {$best - 1}]]
        set tc [lindex $times [expr {$best + 1}]]
        set va [lindex $values [expr {$best - 1}]]
        set vc [lindex $values [expr {$best + 1}]]
        set denominator [expr {($ta - $t) * ($ta - $tc) * ($t - $tc)}]
        if {$denominator != 0} {
            set a [expr {($tc * ($v - $va) + $t * ($va - $vc) + $ta * ($vc - $v)) / $denominator}]
            set b [expr {($tc * $tc * ($va - $v) + $t * $t * ($vc - $va) + $ta * $ta * ($v - $vc)) / $denominator}]
            if {$a * $sign < 0} {
                set vertex [expr {-$b / (2.0 * $a)}]
                if {$vertex > $ta && $vertex < $tc} {
                    set c [expr {$va - $a * $ta * $ta - $b * $ta}]
                    set t $vertex
                    set v [expr {$a * $vertex * $vertex + $b * $vertex + $c}]
                }
            }
        }
    }
    return [list $t $v]
}

# first crossing of a level in a window, direction rise or fall; "" when there is none
proc measure::crossing {times values level from to direction} {
    set first [index_after $times $from]
    set last [expr {[index_after $times $to] - 1}]
    for {set i [expr {max($first, 1)}]} {$i <= $last} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    if {$direction ni {rise fall}} {
        error "measure: direction is rise or fall, not '$direction'"
    }
    return ""
}

# least-squares line through points {x y}: {slope intercept}
proc measure::line_fit {points} {
    set n [llength $points]
    if {$n < 2} {
        error "measure: a line needs two points, not $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: the points share one x, so no line fits"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# largest distance from the least-squares line, in percent of the largest input's value
proc measure::nonlinearity {points} {
    lassign [line_fit $points] slope intercept
    set full 0.0
    set largest -1e300
    foreach point $points {
        lassign $point x y
        if {$x > $largest} {
            set largest $x
            set full $y
        }
    }
    if {$full == 0} {
        error "measure: the largest input gave no output"
    }
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs($y - $slope * $x - $intercept))}]
    }
    return [expr {100.0 * $worst / abs($full)}]
}

# bits read from logic levels, highest bit first
proc measure::code_of {levels threshold} {
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

# amplitude of the component at a frequency, over the whole periods that fit in a window
proc measure::tone_amplitude {times values frequency from to} {
    if {$frequency <= 0} {
        error "measure: tone frequency $frequency is not positive"
    }
    set periods [expr {int(floor(($to - $from) * $frequency + 1e-9))}]
    if {$periods < 1} {
        error "measure: window $from to $to holds no whole period at $frequency Hz"
    }
    set to [expr {$from + $periods / double($frequency)}]
    set level [mean $times $values $from $to]
    set first [index_after $times $from]
    set last [index_after $times $to]
    set points [list [list $from [value_at $times $values $from]]]
    for {set i $first} {$i < $last} {incr i} {
        if {[lindex $times $i] > $from} {
            lappend points [list [lindex $times $i] [lindex $values $i]]
        }
    }
    lappend points [list $to [value_at $times $values $to]]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set step [expr {($tb - $ta) / 2.0}]
        set in_phase [expr {$in_phase + $step * (($va - $level) * sin($omega * $ta) + ($vb - $level) * sin($omega * $tb))}]
        set quadrature [expr {$quadrature + $step * (($va - $level) * cos($omega * $ta) + ($vb - $level) * cos($omega * $tb))}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / ($to - $from)}]
}
