drc off
random seed 1

# geometry helpers, all in um on the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via between metal level and level + 1, with pads of 0.38 um for the minimum area
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vias {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# substrate or well tap strip with its metal1
proc tap {kind x1 y x2} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# kit device cells, one for each distinct set of parameters
proc device {type args} {
    global devices
    set key [list $type {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return $devices($key)
}

proc mos {type w l nf} {
    return [device $type w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 conn_gates 1 \
        viagate 0 viasrc 100 viadrn 100 doports 0]
}

proc place {cell x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [snap $x]um [snap $y]um
}

# contact j of a device with nf fingers of length l, centred on x
proc contact {x l nf j} {
    return [expr {$x + ($j - $nf / 2.0) * ($l + 0.38)}]
}

# device origin that puts the bottom of its poly at y (top gate contact only)
proc mos_origin {y w} {
    return [expr {$y + $w / 2.0 + 0.18 + 0.095}]
}

# strip extension from a device contact to a track, with the via at the track
proc strip {x y1 y2 {level 2}} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    if {$level == 2} {
        via 2 $x $y2
    }
}

# gate contact brought out beside the last contact by an m1 spur and an m2 riser to y2
proc gate_riser {xfrom xlast ygate y2} {
    set x [expr {$xlast + 0.65}]
    rect m1 $xfrom [expr {$ygate - 0.1}] [expr {$x + 0.15}] [expr {$ygate + 0.1}]
    via 1 $x $ygate
    rect m2 [expr {$x - 0.1}] $ygate [expr {$x + 0.1}] $y2
    via 2 $x $y2
    return $x
}

# one triode input finger
proc triode {w l} {
    return [device sg13_hv_nmos w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 \
        viagate 0 viasrc 100 viadrn 100 doports 0]
}

# sizes that cells/gm.spice derives from the triode inputs: cascode fingers and width, output
# source fingers and width, and the number of a_v loop units
proc gm_sizes {w1 w2 l} {
    set squares [expr {($w1 + $w2) / $l}]
    set nf [expr {int(ceil(8 * $squares - 0.001))}]
    set w3 [expr {round(3200 * $squares / $nf) / 100.0}]
    set w6 [expr {round(7200 * $squares / $nf) / 100.0}]
    set av [expr {max(1, int(floor($squares / 0.15 + 0.75)))}]
    return [list $nf $w3 $nf $w6 $av]
}

# half width of a device's active area
proc active_half {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# transconductor with a cascode of nf3 fingers of w3, an output source of nf6 fingers of w6 and
# an a_v loop of av units. Its triode inputs, fingers f1 and f2 of length lt, sit at the inner
# edge when given, and otherwise x is brought out there for inputs drawn elsewhere.
proc gm_cell {name sizes {inputs {}}} {
    global ports
    lassign $sizes nf3 w3 nf6 w6 av

    # device cells first, since the generator changes the edit cell
    set triode {}
    if {$inputs ne ""} {
        lassign $inputs f1 f2 lt
        foreach w [concat $f2 $f1] {
            lappend triode [triode $w $lt]
        }
    }
    set cell_m5 [mos sg13_hv_nmos 4.5 4 $av]
    set cell_m3 [mos sg13_hv_nmos $w3 0.5 $nf3]
    set cell_m4 [mos sg13_hv_pmos 6 1 [expr {6 * $av}]]
    set cell_m8 [mos sg13_hv_pmos 2.3 4 $av]
    set cell_m6 [mos sg13_hv_pmos $w6 4 $nf6]
    set resistor_length 110.0
    set resistor_width [expr {0.5 * $av}]
    set cell_r [device rhigh w $resistor_width l $resistor_length m 1 nx 1 guard 0 bar 0 doports 0]
    set cap_length [expr {12.0 * $av}]
    set cell_c [device cap_cmim w 12 l $cap_length doports 0]

    load $name
    box values 0 0 0 0

    # vertical plan, the loop capacitors over the level shift resistor in the bottom band
    set band 0.6
    set rail_vtune 15.4
    set rail_vdd 16.3
    set rail_vss 17.2
    set ytap 18.2
    set yrow 18.9

    # row from the outer edge with the a_v sink and amplifier, the output sources, the cascode,
    # and any triode inputs at the inner edge where the ports leave
    set x5 [expr {1.2 + [active_half 4 $av]}]
    set nmos_end [expr {$x5 + $av * 2.19 + 0.8}]
    set well4_left [expr {$nmos_end + 1.5}]
    set x4 [expr {$well4_left + 0.8 + [active_half 1 [expr {6 * $av}]]}]
    set well4_right [expr {$x4 + [active_half 1 [expr {6 * $av}]] + 0.8}]
    set well6_left [expr {$well4_right + 2.0}]
    set x8 [expr {$well6_left + 0.8 + [active_half 4 $av]}]
    set x6 [expr {$x8 + $av * 2.19 + 0.8 + 1.2 + $nf6 * 2.19 + 0.15}]
    set well6_right [expr {$x6 + $nf6 * 2.19 + 0.15 + 0.8}]
    set x3 [expr {$well6_right + 1.5 + $nf3 * 0.44 + 0.15}]
    set width [expr {$x3 + $nf3 * 0.44 + 2.0}]
    if {$inputs ne ""} {
        set xs [expr {$x3 + $nf3 * 0.44 + 0.8 + 1.2 + $lt / 2.0 + 0.34}]
        set width [expr {$xs + $lt / 2.0 + 0.34 + 1.2}]
    }

    # a row shorter than the level shift resistor moves to the inner edge, so that the tracks
    # of the ports keep their length
    set shift [expr {max(0.0, $resistor_length + 2 * 0.61 + 1.6 - $width)}]
    foreach position {x5 nmos_end well4_left x4 well4_right well6_left x8 x6 well6_right x3 xs width} {
        if {[info exists $position]} {
            set $position [expr {[set $position] + $shift}]
        }
    }

    set stack_top $yrow
    if {$inputs ne ""} {

        # triode stack, m2 fingers at the bottom
        set y $yrow
        set drain_bus [expr {$xs - $lt / 2.0 - 0.19}]
        set source_bus [expr {$xs + $lt / 2.0 + 0.19}]
        set in1_line [expr {$xs - $lt / 4.0}]
        set in2_line [expr {$xs + $lt / 4.0}]
        set count2 [llength $f2]
        set index 0
        foreach w [concat $f2 $f1] cell $triode {
            set yc [expr {$y + $w / 2.0 + 0.37}]
            place $cell $xs $yc
            # the kit cell leaves under 0.09 um2 of metal1 on a contact of a finger this narrow
            rect m1 [expr {$drain_bus - 0.35}] [expr {$yc - 0.15}] [expr {$drain_bus + 0.15}] [expr {$yc + 0.15}]
            rect m1 [expr {$source_bus - 0.15}] [expr {$yc - 0.15}] [expr {$source_bus + 0.35}] [expr {$yc + 0.15}]
            set line [expr {$index < $count2 ? $in2_line : $in1_line}]
            via 1 $line [expr {$yc + $w / 2.0 + 0.22}]
            via 1 $line [expr {$yc - $w / 2.0 - 0.22}]
            set y [expr {$yc + $w / 2.0 + 0.37 + 0.3}]
            incr index
        }
        set stack_top [expr {$y - 0.3}]
        set stack_bottom [expr {$yrow + [lindex $f2 0] / 2.0 + 0.37}]
    }

    # m5, a_v current sink
    set o5 [mos_origin $yrow 4.5]
    place $cell_m5 $x5 $o5
    set top5 [expr {$o5 - 0.095 + 2.25}]

    # m3, cascode
    set o3 [mos_origin $yrow $w3]
    place $cell_m3 $x3 $o3
    set top3 [expr {$o3 - 0.095 + $w3 / 2.0}]

    # m4, a_v amplifier, in its own well at vtune
    set o4 [mos_origin $yrow 6]
    place $cell_m4 $x4 $o4
    set top4 [expr {$o4 - 0.095 + 3.0}]

    # m8 and m6, level shift source and output source
    set o8 [mos_origin $yrow 2.3]
    place $cell_m8 $x8 $o8
    set top8 [expr {$o8 - 0.095 + 1.15}]
    set o6 [mos_origin $yrow $w6]
    place $cell_m6 $x6 $o6
    set top6 [expr {$o6 - 0.095 + $w6 / 2.0}]

    set row_top [expr {max($stack_top, $top5 + 0.37, $top3 + 0.37, $top4 + 0.37, $top8 + 0.37, $top6 + 0.37)}]

    # channel tracks
    set nets {x out gate drive vn vp}
    if {$inputs ne ""} {
        lappend nets in1 in2
    }
    set base [expr {$row_top + 0.9}]
    foreach net $nets {
        set track($net) $base
        set reach($net) {}
        set base [expr {$base + 1.6}]
    }
    set height [expr {$base - 0.8}]

    # triode connections
    if {$inputs ne ""} {
        strip $drain_bus $stack_bottom $track(x)
        lappend reach(x) $drain_bus
        strip $in1_line [expr {$yrow + 0.15}] $track(in1)
        lappend reach(in1) $in1_line
        strip $in2_line [expr {$yrow + 0.15}] $track(in2)
        lappend reach(in2) $in2_line
        strip $source_bus $stack_top $rail_vss
        via 1 $source_bus $ytap
    } else {
        lappend reach(x) $width
    }

    # m5 drains to drive, sources to vss, gates to vn
    set ys5 [expr {$o5 - 0.095}]
    for {set j 0} {$j <= $av} {incr j} {
        set xj [contact $x5 4 $av $j]
        if {$j % 2} {
            strip $xj $ys5 $rail_vss
            via 1 $xj $ytap
        } else {
            strip $xj $ys5 $track(drive)
            lappend reach(drive) $xj
        }
    }
    lappend reach(vn) [gate_riser $x5 [contact $x5 4 $av $av] [expr {$top5 + 0.22}] $track(vn)]

    # m3 drains to out, sources to x, gate to gate
    set ys3 [expr {$o3 - 0.095}]
    for {set j 0} {$j <= $nf3} {incr j} {
        set net [expr {$j % 2 ? "x" : "out"}]
        strip [contact $x3 0.5 $nf3 $j] $ys3 $track($net)
        lappend reach($net) [contact $x3 0.5 $nf3 $j]
    }
    lappend reach(gate) [gate_riser $x3 [contact $x3 0.5 $nf3 $nf3] [expr {$top3 + 0.22}] $track(gate)]

    # m4 drains to drive, sources to vtune, gates to x
    set ys4 [expr {$o4 - 0.095}]
    set nf4 [expr {6 * $av}]
    for {set j 0} {$j <= $nf4} {incr j} {
        set xj [contact $x4 1 $nf4 $j]
        if {$j % 2} {
            strip $xj $ys4 $rail_vtune
            via 1 $xj $ytap
        } else {
            strip $xj $ys4 $track(drive)
            lappend reach(drive) $xj
        }
    }
    lappend reach(x) [gate_riser $x4 [contact $x4 1 $nf4 $nf4] [expr {$top4 + 0.22}] $track(x)]

    # m8 drains to gate, sources to vdd, gates to vp
    set ys8 [expr {$o8 - 0.095}]
    for {set j 0} {$j <= $av} {incr j} {
        set xj [contact $x8 4 $av $j]
        if {$j % 2} {
            strip $xj $ys8 $rail_vdd
            via 1 $xj $ytap
        } else {
            strip $xj $ys8 $track(gate)
            lappend reach(gate) $xj
        }
    }
    lappend reach(vp) [gate_riser $x8 [contact $x8 4 $av $av] [expr {$top8 + 0.22}] $track(vp)]

    # m6 drains to out, sources to vdd, gate to vp
    set ys6 [expr {$o6 - 0.095}]
    for {set j 0} {$j <= $nf6} {incr j} {
        set xj [contact $x6 4 $nf6 $j]
        if {$j % 2} {
            strip $xj $ys6 $rail_vdd
            via 1 $xj $ytap
        } else {
            strip $xj $ys6 $track(out)
            lappend reach(out) $xj
        }
    }
    lappend reach(vp) [gate_riser $x6 [contact $x6 4 $nf6 $nf6] [expr {$top6 + 0.22}] $track(vp)]

    # taps and wells
    tap p 0.6 $ytap [expr {$well4_left - 1.0}]
    tap p [expr {$well6_right + 1.0}] $ytap [expr {$width - 0.6}]
    set well_bottom [expr {$ytap - 0.85}]
    set well_top [expr {$row_top + 0.5}]
    rect nwell $well4_left $well_bottom $well4_right $well_top
    tap n [expr {$well4_left + 0.8}] $ytap [expr {$well4_right - 0.8}]
    rect nwell $well6_left $well_bottom $well6_right $well_top
    tap n [expr {$well6_left + 0.8}] $ytap [expr {$well6_right - 0.8}]

    # level shift resistor, one straight device
    # Drawn in segments, it leaves a net between every two of them in the extraction, and ngspice
    # then found no operating point for the channel (two segments still failed at tt). Drive takes
    # the outer end, so that the long track falls on the node that the loop capacitors load.
    set xr [expr {0.8 + $resistor_length / 2.0 + 0.61}]
    set yr [expr {$band + 0.6 + ($resistor_width - 0.5) / 2.0}]
    place $cell_r $xr $yr 90
    set left [expr {$xr - $resistor_length / 2.0 - 0.28}]
    set right [expr {$xr + $resistor_length / 2.0 + 0.28}]
    foreach {xe net} [list $left drive $right gate] {
        rect m2 [expr {$xe - 0.2}] [expr {$yr - 0.2}] [expr {$xe + 0.2}] [expr {$yr + 0.2}]
        vias 2 4 $xe $yr
        vwire m4 $xe $yr $track($net)
        via 3 $xe $track($net)
        lappend reach($net) $xe
    }

    # loop capacitors over the resistor: drive to vss on the outer side, and the shift capacitor
    # from gate to drive beside it. The drive plate of the first and the bottom plate of the
    # second share one metal5 landing between them.
    set half_x [expr {$cap_length / 2.0}]
    set ym [expr {$band + 6.6}]
    set yv [expr {$ym + 4.0}]
    set xd [expr {1.4 + $half_x}]
    set xg [expr {$xd + 2 * $half_x + 3.7}]
    place $cell_c $xd $ym 90
    place $cell_c $xg $ym 90

    # bottom plate of the drive capacitor up to the vss rail
    set xb [expr {$xd - $half_x + 0.9}]
    set yb [expr {$ym + 7.0}]
    rect m5 [expr {$xb - 0.4}] [expr {$ym + 6.5}] [expr {$xb + 0.4}] [expr {$yb + 0.3}]
    via 4 $xb $yb
    vwire m4 $xb $yb $rail_vss
    via 3 $xb $rail_vss

    # top plates through topmetal1 to metal5 landings beside each capacitor, and down to metal4
    foreach {xc net} [list $xd drive $xg gate] {
        set xl [expr {$xc + $half_x + 1.39}]
        rect m6 [expr {$xc + $half_x - 1.0}] [expr {$yv - 0.82}] [expr {$xl + 0.82}] [expr {$yv + 0.82}]
        rect via5 [expr {$xl - 0.31}] [expr {$yv - 0.31}] [expr {$xl + 0.31}] [expr {$yv + 0.31}]
        if {$net eq "drive"} {
            rect m5 [expr {$xl - 0.5}] [expr {$yv - 1.6}] [expr {$xg - $half_x - 0.5}] [expr {$yv + 0.5}]
        } else {
            rect m5 [expr {$xl - 0.5}] [expr {$yv - 1.6}] [expr {$xl + 0.5}] [expr {$yv + 0.5}]
        }
        via 4 $xl [expr {$yv - 1.2}]
        vwire m4 $xl [expr {$yv - 1.2}] $track($net)
        via 3 $xl $track($net)
        lappend reach($net) $xl
    }

    # tracks and rails, the ports reaching the inner edge
    foreach net $nets {
        set xs_net $reach($net)
        if {$net in {out vn vp in1 in2}} {
            lappend xs_net $width
        }
        hwire m3 $track($net) [tcl::mathfunc::min {*}$xs_net] [tcl::mathfunc::max {*}$xs_net]
    }
    # rails over the row only, but vss reaching the capacitor's bottom plate
    # Beside vdd, vtune picks up about 0.17 fF for every micron of rail.
    foreach {net y} [list vss $rail_vss vdd $rail_vdd vtune $rail_vtune] {
        set start [expr {$shift + 0.3}]
        if {$net eq "vss"} {
            set start [expr {min($start, $xb - 0.3)}]
        }
        hwire m3 $y $start $width 0.5
    }

    set ports($name) [dict create width $width height $height vss $rail_vss vdd $rail_vdd \
        vtune $rail_vtune]
    foreach net {x out vn vp in1 in2} {
        if {[info exists track($net)]} {
            dict set ports($name) $net $track($net)
        }
    }
}

# bank units of the four banks in one array, dummy ring, and the plate switches in the gaps
# between the columns

# bottom plate net of a unit. Each bank has its fixed part in the first base rows of both its
# columns, bit 4 in its column of the left half and the smaller bits in its column of the right.
proc bank_row_net {row column base} {
    if {$row < $base} {return vss}
    if {$column < 4} {return 4}
    return [lindex {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0 h} [expr {$row - $base}]]
}

proc bank_cell {name} {
    global ports
    set unit [device cap_cmim w 2.58 l 2.58 doports 0]
    set half [device cap_cmim w 2.58 l 1.29 doports 0]
    foreach bit {4 3 2 1 0 h} w {2 1 0.5 0.5 0.5 0.5} {
        set switch_width($bit) $w
        set switch_cell($bit) [mos sg13_hv_nmos $w 0.5 1]
    }

    load $name
    box values 0 0 0 0

    # a grounded topmetal1 shield between columns gives every column the same neighbours and
    # keeps the two sides' integrating nodes from coupling
    set pitch 4.4
    set pitch_x 10.0
    set banks {A B C D D C B A}

    # 16 fixed units in each bank, 8 rows of its two columns, then the switched units up to the
    # row of the single and half units
    set base 8
    set last [expr {$base + 15}]

    # code, vbank and vss tracks below the array
    set ytap 0.6
    set tracks {vss vbank b4 b3 b2 b1 b0 bh}
    set y 1.6
    foreach track $tracks {
        set ytrack($track) $y
        set y [expr {$y + 1.0}]
    }
    set ybottom [expr {$y - 0.8}]
    set y0 [expr {$ybottom + 1.4 + 1.89 + $pitch}]
    set width [expr {9 * $pitch_x + 8.0}]
    set x0 [expr {($width - 9 * $pitch_x) / 2.0}]

    # rows, 1.6 um further apart wherever a plate ends, so that the end of one plate faces the
    # next from 2.2 um away
    set y [expr {$y0 - $pitch}]
    for {set row -1} {$row <= $last + 1} {incr row} {
        set yr($row) $y
        set y [expr {$y + $pitch}]
        if {$row >= $base - 1 && $row <= $last && [bank_row_net $row 7 $base] ne [bank_row_net [expr {$row + 1}] 7 $base]} {
            set y [expr {$y + 1.6}]
        }
    }

    # units and bottom plates
    for {set column -1} {$column <= 8} {incr column} {
        set x [expr {$x0 + ($column + 1) * $pitch_x}]
        set xc($column) $x
        for {set row -1} {$row <= $last + 1} {incr row} {
            set y $yr($row)
            set dummy [expr {$column < 0 || $column > 7 || $row < 0 || $row > $last}]
            if {!$dummy && $row == $last && $column >= 4} {
                # the kit cell's own top contact is too short for a cut on a 1.29 um plate
                place $half $x $y
                rect mimcc [expr {$x - 0.9}] [expr {$y - 0.6}] [expr {$x + 0.9}] [expr {$y + 0.6}]
            } else {
                place $unit $x $y
            }
        }
    }
    for {set column -1} {$column <= 8} {incr column} {
        set x $xc($column)
        for {set row -1} {$row <= $last} {incr row} {
            set side [expr {$column < 0 || $column > 7}]
            if {$side || $row < 0 || ($row < $last && [bank_row_net $row $column $base] eq [bank_row_net [expr {$row + 1}] $column $base])} {
                rect m5 [expr {$x - 1.89}] [expr {$yr($row) + 1.8}] [expr {$x + 1.89}] [expr {$yr([expr {$row + 1}]) - 1.8}]
            }
        }
        if {$column < 8} {
            rect m5 [expr {$x + 1.8}] [expr {$yr(-1) - 1.89}] [expr {$xc([expr {$column + 1}]) - 1.8}] [expr {$yr(-1) + 1.89}]
        }
    }

    # runs of units on one plate, each with its switch in the gap on the left of its column and a
    # substrate tap below the switch. The lines of a gap run over the switches, vbank straight
    # over their sources. Every gap carries the same lines to the same heights, whether its
    # switches use them or not, so that every plate has the same surroundings.
    for {set column 0} {$column <= 7} {incr column} {
        set previous {}
        for {set row $base} {$row <= $last} {incr row} {
            set bit [bank_row_net $row $column $base]
            if {$bit ne $previous} {
                lappend runs $column $bit $row
                set row_of($bit) $row
            }
            set previous $bit
        }
    }
    set lines {vbank vss b4 b3 b2 b1 b0 bh}
    foreach bit {4 3 2 1 0 h} {
        set line_top(b$bit) [expr {$yr($row_of($bit)) + $switch_width($bit) / 2.0 + 0.22}]
    }
    set line_top(vbank) $yr($last)
    set line_top(vss) [expr {$yr($last) - $switch_width(h) / 2.0 - 0.9}]
    for {set gap 0} {$gap <= 8} {incr gap} {
        set x [expr {$xc($gap) - 3.38}]
        foreach net $lines {
            vwire m4 $x $ytrack($net) $line_top($net) 0.2
            via 3 $x $ytrack($net)
            set x [expr {$x - 0.5}]
        }
    }
    foreach {column bit row} $runs {
        set x $xc($column)
        set w $switch_width($bit)
        set ya $yr($row)
        set xs [expr {$x - 2.94}]
        place $switch_cell($bit) $xs [expr {$ya + 0.095}]

        # drain up to a metal5 tab on the plate's edge, source up to vbank
        set xd [contact $xs 0.5 1 1]
        vias 2 5 $xd $ya
        rect m5 [expr {$xd - 0.19}] [expr {$ya - 0.2}] [expr {$x - 1.8}] [expr {$ya + 0.2}]
        set xsource [contact $xs 0.5 1 0]
        vias 2 4 $xsource $ya

        # gate to its code line
        set xline [expr {$xsource - 0.5 * [lsearch $lines b$bit]}]
        set ygate [expr {$ya + $w / 2.0 + 0.22}]
        rect m1 [expr {$xline - 0.19}] [expr {$ygate - 0.1}] $xs [expr {$ygate + 0.1}]
        vias 1 4 $xline $ygate

        # tap to the vss line
        set xline [expr {$xsource - 0.5}]
        set ytie [expr {$ya - $w / 2.0 - 0.9}]
        tap p [expr {$xline - 0.6}] $ytie $xsource
        vias 1 4 $xline $ytie
    }

    # vss strip under the plates of bits 1 to 4
    # Bit 0 loses about 4 % of its unit to its switch and to the ends of its plate, which the
    # longer plates share among more units. A metal4 strip to vss under the longer plates takes
    # as much from each of their units, which evens the weight per unit to within 1 % at tt.
    for {set column 0} {$column <= 7} {incr column} {
        set x $xc($column)
        set ystart [expr {($yr([expr {$base - 2}]) + $yr([expr {$base - 1}])) / 2.0}]
        via 4 $x $ystart
        set ytop $ystart
        for {set row $base} {$row <= $last} {incr row} {
            set bit [bank_row_net $row $column $base]
            if {$bit in {4 3 2}} {
                set ytop [expr {$yr($row) + 1.6}]
            } elseif {$bit eq "1" && $ytop < $yr($row)} {
                set ytop $yr($row)
            }
        }
        vwire m4 $x $ystart $ytop 0.2
    }

    # top plates by a stripe of topmetal1 down each bank column, landing on metal5 above the top dummy
    set ylanding [expr {$yr([expr {$last + 1}]) + 1.89}]
    for {set column 0} {$column <= 7} {incr column} {
        set x $xc($column)
        rect m6 [expr {$x - 1.09}] [expr {$yr(0) - 1.09}] [expr {$x + 1.09}] [expr {$ylanding + 1.4}]
        rect m5 [expr {$x - 1.89}] [expr {$ylanding - 0.1}] [expr {$x + 1.89}] [expr {$ylanding + 1.3}]
        rect via5 [expr {$x - 0.31}] [expr {$ylanding + 0.36}] [expr {$x + 0.31}] [expr {$ylanding + 0.98}]
        set xs [expr {$x - 1.45}]
        via 4 $xs [expr {$ylanding + 0.67}]
        vwire m4 $xs [expr {$ylanding + 0.67}] [expr {$ylanding + 2.0}]
        lappend top_stubs [lindex $banks $column] $xs
    }
    set top [expr {$ylanding + 2.0}]

    # dummy ring at vss, topmetal1 over the side columns and the bottom row, landing below
    set ylow [expr {$yr(-1) - 1.89}]
    foreach column {-1 8} {
        set x $xc($column)
        rect m6 [expr {$x - 1.09}] [expr {$ylow - 1.45}] [expr {$x + 1.09}] [expr {$yr([expr {$last + 1}]) + 1.09}]
    }
    rect m6 [expr {$xc(-1) - 1.09}] [expr {$ylow - 1.45}] [expr {$xc(8) + 1.09}] [expr {$yr(-1) + 1.09}]
    for {set column -1} {$column <= 7} {incr column} {
        set x [expr {($xc($column) + $xc([expr {$column + 1}])) / 2.0}]
        rect m6 [expr {$x - 0.82}] [expr {$ylow - 1.45}] [expr {$x + 0.82}] [expr {$ylanding + 1.4}]
    }
    rect m5 [expr {$xc(-1) - 1.89}] [expr {$ylow - 1.45}] [expr {$xc(8) + 1.89}] $ylow
    foreach column {-1 8} {
        set x $xc($column)
        rect via5 [expr {$x - 0.31}] [expr {$ylow - 1.0}] [expr {$x + 0.31}] [expr {$ylow - 0.38}]
        via 4 [expr {$x + 1.2}] [expr {$ylow - 0.7}]
        vwire m4 [expr {$x + 1.2}] [expr {$ylow - 0.7}] $ytrack(vss)
        via 3 [expr {$x + 1.2}] $ytrack(vss)
    }

    # substrate tap under the channel
    tap p 0.5 $ytap [expr {$width - 0.5}]
    foreach x [list 0.8 [expr {$width - 0.8}]] {
        via 1 $x $ytap
        strip $x $ytap $ytrack(vss)
    }

    # channel tracks across the whole array
    foreach track $tracks {
        hwire m3 $ytrack($track) 0.2 [expr {$width - 0.2}]
    }

    set ports($name) [dict create width $width height $top top $top_stubs \
        vss $ytrack(vss) vbank $ytrack(vbank) b4 $ytrack(b4) b3 $ytrack(b3) b2 $ytrack(b2) \
        b1 $ytrack(b1) b0 $ytrack(b0) bh $ytrack(bh)]
}

# summer with its input cell and load cell facing a channel, bias filters and capacitors above

proc summer_cell {name} {
    global ports
    set cell_r [device rhigh w 0.5 l 25.25 m 1 nx 1 guard 0 bar 0 doports 0]
    set cell_cp [device cap_cmim w 36.5 l 36.5 doports 0]
    set cell_cn [device cap_cmim w 26 l 26 doports 0]

    load $name
    box values 0 0 0 0

    set wg [dict get $ports(gm_sum) width]
    set hg [dict get $ports(gm_sum) height]
    set names {vp vn vdd vtune vpq vnq in1 in2 vss out}
    set k 0
    foreach net $names {
        set line($net) [expr {$wg + 1.5 + $k * 2.0}]
        incr k
    }
    set wm [expr {$k * 2.0 + 1.0}]
    set width [expr {2 * $wg + $wm}]
    set axis [expr {$width / 2.0}]

    place gm_sum 0 0
    place gm_sum $width 0 h
    set pb [expr {$hg + 2.5}]
    set height [expr {$pb + 37.7 + 1.0}]

    # ports of both cells to the channel lines
    set low($wg) {}
    foreach {port net_left net_right} {out out out in1 in1 out in2 in2 out vp vpq vpq vn vnq vnq \
        vss vss vss vdd vdd vdd vtune vtune vtune} {
        set y [dict get $ports(gm_sum) $port]
        hwire m3 $y $wg $line($net_left)
        via 3 $line($net_left) $y
        hwire m3 $y [expr {$wg + $wm}] $line($net_right)
        via 3 $line($net_right) $y
        lappend low($net_left) $y
        lappend low($net_right) $y
    }

    # bias filter resistors, four segments each
    set xr [expr {$axis - 47.37}]
    foreach {resistor from to base} [list rp vp vpq [expr {$pb + 0.6}] rn vn vnq [expr {$pb + 7.1}]] {
        for {set k 0} {$k < 4} {incr k} {
            set yk [expr {$base + $k * 1.5}]
            place $cell_r $xr $yk 90
            set ends($k) $yk
            foreach xe [list [expr {$xr - 12.905}] [expr {$xr + 12.905}]] {
                rect m2 [expr {$xe - 0.2}] [expr {$yk - 0.2}] [expr {$xe + 0.2}] [expr {$yk + 0.2}]
            }
        }
        set right [expr {$xr + 12.905}]
        set left [expr {$xr - 12.905}]
        vwire m1 $right $ends(0) $ends(1) 0.3
        vwire m1 $left $ends(1) $ends(2) 0.3
        vwire m1 $right $ends(2) $ends(3) 0.3
        foreach {net k} [list $from 0 $to 3] {
            via 2 $left $ends($k)
            hwire m3 $ends($k) $left $line($net)
            via 3 $line($net) $ends($k)
            lappend low($net) $ends($k)
        }
    }

    # vp filter capacitor to vdd
    set xcp [expr {$axis - 13.56}]
    set ycp [expr {$pb + 18.85}]
    place $cell_cp $xcp $ycp
    rect m5 [expr {$line(vdd) - 0.19}] [expr {$pb - 0.55}] [expr {$line(vdd) + 0.19}] $pb
    via 4 $line(vdd) [expr {$pb - 0.35}]
    lappend low(vdd) [expr {$pb - 0.35}]
    set x $line(vpq)
    rect m6 [expr {$x - 0.82}] [expr {$pb - 1.95}] [expr {$x + 0.82}] [expr {$pb + 2.0}]
    rect m5 [expr {$x - 0.5}] [expr {$pb - 2.4}] [expr {$x + 0.5}] [expr {$pb - 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$pb - 1.61}] [expr {$x + 0.31}] [expr {$pb - 0.99}]
    via 4 $x [expr {$pb - 2.05}]
    lappend low(vpq) [expr {$pb - 2.05}]

    # vn filter capacitor to vss
    set xcn [expr {$axis + 19.49}]
    place $cell_cn $xcn [expr {$pb + 13.6}]
    set xs [expr {$xcn - 12.6}]
    rect m5 [expr {$xs - 0.19}] [expr {$pb - 0.55}] [expr {$xs + 0.19}] $pb
    via 4 $xs [expr {$pb - 0.35}]
    vwire m4 $xs [expr {$pb - 0.35}] [expr {$pb - 0.9}]
    via 3 $xs [expr {$pb - 0.9}]
    hwire m3 [expr {$pb - 0.9}] $xs $line(vss)
    via 3 $line(vss) [expr {$pb - 0.9}]
    lappend low(vss) [expr {$pb - 0.9}]
    set x [expr {$xcn - 10.6}]
    rect m6 [expr {$x - 0.82}] [expr {$pb - 1.95}] [expr {$x + 0.82}] [expr {$pb + 2.0}]
    rect m5 [expr {$x - 0.5}] [expr {$pb - 2.4}] [expr {$x + 0.5}] [expr {$pb - 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$pb - 1.61}] [expr {$x + 0.31}] [expr {$pb - 0.99}]
    via 4 $x [expr {$pb - 2.05}]
    vwire m4 $x [expr {$pb - 2.05}] [expr {$pb - 1.6}]
    via 3 $x [expr {$pb - 1.6}]
    hwire m3 [expr {$pb - 1.6}] $x $line(vnq)
    via 3 $line(vnq) [expr {$pb - 1.6}]
    lappend low(vnq) [expr {$pb - 1.6}]

    # channel lines, the shared ones running down to the bottom edge
    foreach net $names {
        set ys $low($net)
        if {$net ni {vpq vnq}} {
            lappend ys 0.0
        }
        vwire m4 $line($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    set ports($name) [dict create width $width height $height]
    foreach net $names {
        dict set ports($name) $net $line($net)
    }
}

# labelled port on a small piece of metal in the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    box values [snap [expr {$x - 0.19}]]um [snap [expr {$y - 0.19}]]um [snap [expr {$x + 0.19}]]um [snap [expr {$y + 0.19}]]um
    label $name c $layer
    port make
}

# x of a gate line over the left or right input column, the column's own side outermost
proc gate_x {axis d column side net} {
    set offset [dict get {a 3.0 out 1.8 inverse 0.6 in 1.8 tone 0.0} $net]
    set s [expr {$column eq "left" ? -1 : 1}]
    set own [expr {$column eq "left" ? "p" : "n"}]
    return [expr {$axis + $s * ($d + ($side eq $own ? $offset : -$offset))}]
}

# substrate tap across the input block, if half is above 0, and a vss track to both side channels
proc block_tap {axis y half} {
    upvar line line reach reach
    if {$half > 0} {
        tap p [expr {$axis - $half}] $y [expr {$axis + $half}]
        vias 1 3 $axis $y
    }
    foreach side {p n} {
        hwire m3 $y $line($side,vss) $axis
        via 3 $line($side,vss) $y
        lappend reach($side,vss) $y
    }
}

# triode inputs of both sides in two columns astride the axis, a stack for each transconductor.
# Every row holds one finger of each side. The p side's is on the left in rows 0 and 3 of every
# four and on the right in the others, so that both sides of a device with an even count share
# its centroid, and the right column is the mirror image of the left with the sides exchanged.
# Drains go to buses at the outer ends, the column's own side on the nearer one, and sources
# to a vss bus on the axis.
proc input_block {axis y stacks risers} {
    upvar line line reach reach
    set d 5.6
    set half [expr {$d + 4.4}]
    set contact 4.19
    set spread 0.7
    set sign(left) -1
    set sign(right) 1
    set own(left) p
    set own(right) n
    set column_of(p) left
    set column_of(n) right
    set other(p) n
    set other(n) p
    set other(left) right
    set other(right) left

    foreach {cell length inputs entries} $stacks {
        # substrate tap and vss track under the stack
        set ytap $y
        block_tap $axis $ytap $half
        set sources [list $ytap]
        foreach column {left right} {
            set drains($column,near) {}
            set drains($column,far) {}
        }

        # rows, with a wider gap where the gate net changes
        set y [expr {$ytap + 0.7}]
        set row 0
        set previous {}
        foreach {input fingers} $inputs {
            set net [lindex $fingers 0]
            foreach w [lrange $fingers 1 end] {
                set left [expr {$row % 4 == 0 || $row % 4 == 3 ? "p" : "n"}]
                if {$previous ne "" && $previous ne "$left,$net"} {
                    set y [expr {$y + $spread}]
                }
                set previous $left,$net
                set yc [expr {$y + $w / 2.0 + 0.37}]
                foreach column {left right} {
                    set s $sign($column)
                    set side [expr {$column eq "left" ? $left : $other($left)}]
                    set xc [expr {$axis + $s * $d}]
                    place [triode $w $length] $xc $yc
                    # the kit cell leaves under 0.09 um2 of metal1 on a contact of a finger this narrow
                    rect m1 [expr {$xc - $contact - 0.35}] [expr {$yc - 0.15}] [expr {$xc - $contact + 0.15}] [expr {$yc + 0.15}]
                    rect m1 [expr {$xc + $contact - 0.15}] [expr {$yc - 0.15}] [expr {$xc + $contact + 0.35}] [expr {$yc + 0.15}]
                    set xg [gate_x $axis $d $column $side $net]
                    foreach yg [list [expr {$yc - $w / 2.0 - 0.22}] [expr {$yc + $w / 2.0 + 0.22}]] {
                        via 1 $xg $yg
                        lappend gate($column,$side,$net) $yg
                    }
                    set bus [expr {$side eq $own($column) ? "near" : "far"}]
                    set xb [expr {$axis + $s * ($d + ($bus eq "near" ? 5.2 : 6.6))}]
                    hwire m2 $yc [expr {$xc + $s * $contact}] $xb 0.3
                    via 2 $xb $yc
                    lappend drains($column,$bus) $yc
                    hwire m2 $yc [expr {$xc - $s * $contact}] $axis 0.3
                }
                via 2 $axis $yc
                lappend sources $yc
                set y [expr {$yc + $w / 2.0 + 0.37 + 0.3}]
                incr row
            }
        }
        set top [expr {$y - 0.3}]

        # a stack fed from the side gets a tap above it too, so that the two sides' tracks in the
        # gap each have vss on one side and the other's track on the other.
        set y [expr {$top + 0.7}]
        if {$entries ne ""} {
            block_tap $axis $y $half
            lappend sources $y
            set y [expr {$y + 2.0}]
        }
        vwire m3 $axis [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources]

        # each side's two drain buses joined on metal4 and taken out at its own edge
        set ymid [expr {($ytap + $top) / 2.0}]
        foreach side {p n} shift {-0.5 0.5} {
            set column $column_of($side)
            set s $sign($column)
            set ylink [expr {$ymid + $shift}]
            set xnear [expr {$axis + $s * ($d + 5.2)}]
            set xfar [expr {$axis - $s * ($d + 6.6)}]
            set xedge [expr {$axis + $s * ($d + 7.4)}]
            set ys [concat $drains($column,near) $ylink]
            vwire m3 $xnear [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            set ys [concat $drains($other($column),far) $ylink]
            vwire m3 $xfar [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            hwire m4 $ylink $xedge $xfar
            foreach x [list $xnear $xfar $xedge] {
                via 3 $x $ylink
            }
            hwire m3 $ylink $line($side,${cell}_x) $xedge
            via 3 $line($side,${cell}_x) $ylink
            lappend reach($side,${cell}_x) $ylink
        }

        # gate lines fed from the side channels, the tone on one track across for both sides
        foreach {side net} $entries {
            set owners [expr {$side eq "both" ? {p n} : [list $side]}]
            set xs {}
            foreach owner $owners {
                lappend xs $line($owner,$net)
            }
            foreach column {left right} {
                foreach owner $owners {
                    set xg [gate_x $axis $d $column $owner $net]
                    via 2 $xg $y
                    lappend gate($column,$owner,$net) $y
                    lappend xs $xg
                }
            }
            hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            foreach owner $owners {
                via 3 $line($owner,$net) $y
                lappend reach($owner,$net) $y
            }
            set y [expr {$y + 2.0}]
        }
    }
    block_tap $axis $y 0

    # gate lines of the integrating nodes reach down to their tracks below the block, and on to
    # the lowest, so that each crosses the other three.
    set lowest [tcl::mathfunc::min {*}[dict values $risers]]
    foreach {key ytrack} $risers {
        lassign [split $key ,] side net
        foreach column {left right} {
            set xg [gate_x $axis $d $column $side $net]
            via 2 $xg $ytrack
            lappend gate($column,$side,$net) $ytrack $lowest
        }
    }
    foreach key [array names gate] {
        lassign [split $key ,] column side net
        set xg [gate_x $axis $d $column $side $net]
        rect m2 [expr {$xg - 0.1}] [tcl::mathfunc::min {*}$gate($key)] [expr {$xg + 0.1}] [tcl::mathfunc::max {*}$gate($key)]
    }
    return $y
}

proc core_cell {} {
    global ports

    # biquad inputs, a stack for each transconductor from the bottom, each device with its gate
    # net and finger widths, in2 first as in the summer's cell, then the tracks fed from the side
    set inputs {
        gm_int 8 {in2 {out 0.48 0.48} in1 {a 0.43 0.43 0.42}} {}
        gm_loss 8 {in2 {inverse 0.43 0.43} in1 {a 0.48 0.48}} {p inverse n inverse}
        gm_inv 8 {in2 {inverse 0.6} in1 {out 0.6}} {}
        gm_in 8 {in2 {tone 0.44 0.44} in1 {in 0.55 0.55 0.55 0.54 0.54 0.54}} {p in both tone n in}
    }

    # transconductors sized from their inputs
    foreach {cell length fingers entries} $inputs {
        set total {}
        foreach {input list} $fingers {
            lappend total [tcl::mathop::+ {*}[lrange $list 1 end]]
        }
        lassign $total w2 w1
        gm_cell $cell [gm_sizes $w1 $w2 $length]
    }
    gm_cell gm_sum [gm_sizes 0.5 0.5 12] {{0.5} {0.5} 12}
    bank_cell bank
    summer_cell summer
    # their device cells first, since the generator changes the edit cell
    foreach {cell length fingers entries} $inputs {
        foreach {input list} $fingers {
            foreach w [lrange $list 1 end] {
                triode $w $length
            }
        }
    }

    load core
    box values 0 0 0 0

    # floorplan symmetric about a vertical axis, with the array in the middle, each side's
    # transconductors in a stack facing it through a channel, both sides' triode inputs in one
    # block on the axis above the array, the summer above that and its replica below
    set stack {gm_inv gm_loss gm_int gm_in}
    set wg 0
    set stack_height 0.0
    foreach cell $stack {
        set wg [expr {max($wg, [dict get $ports($cell) width])}]
        set stack_height [expr {$stack_height + [dict get $ports($cell) height] + 1.0}]
    }
    set lines {vss vdd vtune vp vn gm_in_x gm_loss_x gm_int_x gm_inv_x in tone inverse a out}
    set wc [expr {2.0 * [llength $lines] + 1.0}]
    set wb [dict get $ports(bank) width]
    set hb [dict get $ports(bank) height]
    set ws [dict get $ports(summer) width]
    set hs [dict get $ports(summer) height]
    set width [expr {max(2 * ($wg + $wc + 2.0) + $wb, $ws + 2.0)}]
    set axis [expr {$width / 2.0}]
    set edge(p) [expr {$axis - $wb / 2.0 - 2.0 - $wc}]
    set edge(n) [expr {$axis + $wb / 2.0 + 2.0 + $wc}]
    set k 0
    foreach net $lines {
        set line(p,$net) [expr {$edge(p) + 1.5 + 2.0 * $k}]
        set line(n,$net) [expr {$edge(n) - 1.5 - 2.0 * $k}]
        set reach(p,$net) {}
        set reach(n,$net) {}
        incr k
    }

    # replica summer at the bottom, upside down so that its lines leave at its top edge
    set xsummer [expr {$axis - $ws / 2.0}]
    place summer $xsummer $hs v
    set y [expr {$hs + 1.0}]
    foreach net {tone vp vn vtune vdd vss} {
        set track(low,$net) $y
        set span(low,$net) {}
        set y [expr {$y + 2.0}]
    }
    foreach {net target} {in1 tone in2 vcm out sumref vp vp vn vn vtune vtune vdd vdd vss vss} {
        set x [expr {$xsummer + [dict get $ports(summer) $net]}]
        if {[info exists track(low,$target)]} {
            vwire m4 $x $hs $track(low,$target)
            via 3 $x $track(low,$target)
            lappend span(low,$target) $x
        } else {
            pin $target m4 $x $hs
        }
    }

    # plate array and switches
    set yb [expr {$y + 1.0}]
    set xbank [expr {$axis - $wb / 2.0}]
    place bank $xbank $yb
    set yvss [expr {$yb + [dict get $ports(bank) vss]}]
    foreach side {p n} {
        hwire m3 $yvss [expr {$side eq "p" ? $xbank : $xbank + $wb}] $line($side,vss)
        via 3 $line($side,vss) $yvss
        lappend reach($side,vss) $yvss
    }
    foreach net {b4 b3 b2 b1 b0 bh vbank} {
        pin $net m3 [expr {$xbank + 0.4}] [expr {$yb + [dict get $ports(bank) $net]}]
    }

    # biquad transconductors, the n side mirrored, the stack ending level with the array
    set wiring {
        gm_in {out a x gm_in_x}
        gm_loss {out a x gm_loss_x}
        gm_int {out out x gm_int_x}
        gm_inv {out inverse x gm_inv_x}
    }
    set ybase [expr {max($yb + 3.0, $yb + $hb - $stack_height)}]
    foreach cell $stack {
        set cell_width [dict get $ports($cell) width]
        place $cell [expr {$edge(p) - $cell_width}] $ybase
        place $cell [expr {$edge(n) + $cell_width}] $ybase h
        set connections [concat [dict get $wiring $cell] {vp vp vn vn vtune vtune vdd vdd vss vss}]
        foreach {port net} $connections {
            set y [expr {$ybase + [dict get $ports($cell) $port]}]
            foreach side {p n} {
                hwire m3 $y $edge($side) $line($side,$net)
                via 3 $line($side,$net) $y
                lappend reach($side,$net) $y
            }
        }
        set ybase [expr {$ybase + [dict get $ports($cell) height] + 1.0}]
    }

    # integrating nodes from the top of the array to the side channels
    # A and C are the p side's banks and B and D their n side partners. Each track is drawn as
    # long as the mirror image of its partner's, so that both sides carry the same wire, and the
    # order out, a, a, out gives each track the mirror image of its partner's neighbours.
    set ytop [expr {max($yb + $hb, $ybase) + 1.0}]
    set k 0
    foreach {bank side net} {C p out A p a B n a D n out} {
        set yt($bank) [expr {$ytop + $k * 2.0}]
        set xs [list $line($side,$net)]
        foreach {name x} [dict get $ports(bank) top] {
            if {$name eq $bank} {
                set x [expr {$xbank + $x}]
                vwire m4 $x [expr {$yb + $hb}] $yt($bank)
                via 3 $x $yt($bank)
                lappend xs $x
            }
        }
        set extent($bank) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        via 3 $line($side,$net) $yt($bank)
        lappend reach($side,$net) $yt($bank)
        incr k
    }
    foreach {bank partner} {A B B A C D D C} {
        lassign $extent($bank) left right
        lassign $extent($partner) partner_left partner_right
        set left [expr {min($left, 2 * $axis - $partner_right)}]
        set right [expr {max($right, 2 * $axis - $partner_left)}]
        hwire m3 $yt($bank) $left $right
    }

    # triode inputs on the axis above the integrating tracks
    set risers [list p,out $yt(C) p,a $yt(A) n,a $yt(B) n,out $yt(D)]
    set ycolumn [input_block $axis [expr {$ytop + 8.5}] $inputs $risers]

    # summer at the top, fed through a channel of its own
    set y [expr {$ycolumn + 2.0}]
    foreach net {outp outn vp vn vtune vdd vss} {
        set track(high,$net) $y
        set span(high,$net) {}
        set y [expr {$y + 2.0}]
    }
    # its two inputs straddle the axis, so that outp and outn reach them alike
    set ysum [expr {$y + 0.5}]
    set xsum [expr {$axis - ([dict get $ports(summer) in1] + [dict get $ports(summer) in2]) / 2.0}]
    place summer $xsum $ysum
    foreach {net target} {in1 outp in2 outn out sum vp vp vn vn vtune vtune vdd vdd vss vss} {
        set x [expr {$xsum + [dict get $ports(summer) $net]}]
        if {[info exists track(high,$target)]} {
            vwire m4 $x $ysum $track(high,$target)
            via 3 $x $track(high,$target)
            lappend span(high,$target) $x
        } else {
            pin $target m4 $x $ysum
        }
    }

    # side channel lines to the channels above and below
    foreach side {p n} {
        foreach net $lines {
            set ys $reach($side,$net)
            foreach level {low high} {
                set target [expr {$net eq "out" ? "out$side" : $net}]
                if {[info exists track($level,$target)]} {
                    lappend ys $track($level,$target)
                    via 3 $line($side,$net) $track($level,$target)
                    lappend span($level,$target) $line($side,$net)
                }
            }
            vwire m4 $line($side,$net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
        pin in$side m4 $line($side,in) [lindex $reach($side,in) 0]
        pin out$side m4 $line($side,out) [tcl::mathfunc::min {*}$reach($side,out)]
    }
    foreach name [array names span] {
        hwire m3 $track($name) [tcl::mathfunc::min {*}$span($name)] [tcl::mathfunc::max {*}$span($name)]
    }
    foreach net {tone vp vn vtune vdd vss} {
        pin $net m3 $axis $track(low,$net)
    }

    # inverted code lines, unused by the core
    set k 0
    foreach net {b4n b3n b2n b1n b0n bhn} {
        pin $net m3 2.0 [expr {$ytop + $k * 0.8}]
        incr k
    }
}

# written into the working directory. Magic would exit with status 0 after a Tcl error and
# leave the previous GDS in place, so an error ends the run with status 1.
if {[catch {core_cell}]} {
    puts stderr $::errorInfo
    exit 1
}
load core
gds write core.gds
quit -noprompt
