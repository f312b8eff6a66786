package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a pulse that peaks a given time after its start: (t/tau) exp(1 - t/tau)
proc bump {start tau height {sign 1}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        set x [expr {($t - $start) / $tau}]
        lappend values [expr {$x > 0 ? $sign * $height * $x * exp(1 - $x) : 0.0}]
    }
    list $times $values
}

test si-suffixes {SPICE suffixes scale} -body {
    list [model::si 1.2u] [model::si 16] [model::si 0.5meg] [model::si 2.58U]
} -result {1.2e-6 16.0 500000.0 2.58e-6}

test si-garbled {a word that is no number fails} -body {
    model::si 1.2x
} -returnCodes error -match glob -result {*not a number*}

# netlist

set netlist {
.subckt gm out in1 in2 vp vn vtune vdd vss w1=1u w2=1u l1=8u l2=8u
xm1 x in1 vss vss sg13_hv_nmos w={w1} l={l1}
.ends
.subckt bank top b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss fixed=26
xc0 top vss cap_cmim w=2.58u l=2.58u m={fixed}
.ends
.subckt crbank in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss
xc0 in out cap_cmim w=2.58u l=2.58u m=26  $ fixed part
.ends
.subckt cr in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
xcap in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss crbank
xload out out out vp vn vtune vdd vss gm w1=0.557u w2=0.557u
.ends
.subckt biq1 in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
xin a in in vp vn vtune vdd vss gm w1=1.2u w2=1.3u
xloss a a inverse vp vn vtune vdd vss gm w1=1.14u w2=0.5u l2=21u
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank
xint out a out vp vn vtune vdd vss gm w1=1.14u w2=1.14u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank
xinv inverse out inverse vp vn vtune vdd vss gm w1=0.6u w2=0.6u
.ends
.subckt biq2 in tone out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vp vn vtune vbank vdd vss
xin a in tone vp vn vtune vdd vss gm w1=3.27u w2=0.88u
xloss a a inverse vp vn vtune vdd vss gm w1=0.96u w2=0.86u
xca a b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank fixed=16
xint out a out vp vn vtune vdd vss gm w1=1.28u w2=0.96u
xcb out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vss bank fixed=16
xinv inverse out inverse vp vn vtune vdd vss gm w1=0.6u w2=0.6u
.ends
}

test netlist-ratios {w/l of every input, with the default l of 8 um and biq1's 21 um loss} -body {
    set ratios [model::ratios $netlist]
    lmap key {r_cr r1_in r1_loss r1_feed r1_self r2_in r2_tone r2_int} {format %.5f [dict get $ratios $key]}
} -result {0.13925 0.31250 0.14250 0.02381 0.14250 0.40875 0.11000 0.16000}

test netlist-fixed {fixed units from crbank's m and from each bank's fixed parameter or its default} -body {
    list [model::fixed_units $netlist crbank xc0] [model::fixed_units $netlist biq1 xca] [model::fixed_units $netlist biq2 xcb]
} -result {26.0 26.0 16.0}

test bank-size-scaled {fixed units and scale of bank and crbank instances, with their defaults} -body {
    set scaled [string map {"vbank vdd vss crbank" "vbank vdd vss crbank scale=3" "vbank vss bank\nxint" "vbank vss bank scale=2\nxint"} $netlist]
    set scaled [string map {".subckt crbank in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss" ".subckt crbank in out b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn vbank vdd vss fixed=26 scale=1"} $scaled]
    list [model::bank_size $scaled cr xcap] [model::bank_size $scaled biq1 xca] [model::bank_size $scaled biq1 xcb] [model::bank_size $scaled biq2 xca]
} -result {{26.0 3.0} {26.0 2.0} {26.0 1} {16.0 1}}

test bank-size-garbled {a scale that is not a positive number fails} -body {
    model::bank_size [string map {"vbank vss bank fixed=16" "vbank vss bank fixed=16 scale=-2"} $netlist] biq2 xca
} -returnCodes error -match glob -result {*scale '-2*}

test bank-size-not-bank {an instance that is not a bank fails} -body {
    model::bank_size $netlist biq1 xint
} -returnCodes error -match glob -result {*not a bank*}

test netlist-miswired {a transconductor on other nodes than the model assumes fails} -body {
    model::ratios [string map {"xint out a out" "xint out out a"} $netlist]
} -returnCodes error -match glob -result {*biq1 xint is wired to out out a*}

test netlist-missing {a netlist without the shaper fails} -body {
    model::ratios [string map {".subckt biq2" ".subckt other"} $netlist]
} -returnCodes error -match glob -result {*no subcircuit biq2*}

test probes-extracted {the extracted core's flat net names and the schematic's hierarchy} -body {
    list [dict get [model::probes 1] a2p] [dict get [model::probes 0] i2n] [dict get [model::probes 1] o1n]
} -result {xdut.xcore.xbiqp_a xdut.xcore.xbiqn.inverse xdut.biq1n}

# waveforms

test tpeak-known {a pulse that peaks 250 ns after the injection} -body {
    lassign [bump 1e-6 250e-9 0.4] times values
    format %.2f [expr {1e9 * [model::tpeak $times $values 1e-6]}]
} -result 250.00

test height-known {the height of that peak above the output at the injection} -body {
    lassign [bump 1e-6 250e-9 0.4] times values
    format %.1f [model::height $times [lmap value $values {expr {$value + 1.5}}] 1e-6]
} -result 400.0

test tpeak-larger {of two unequal pulses the larger one counts, in either order} -body {
    lassign [bump 1e-6 50e-9 1.0] times early
    lassign [bump 1.5e-6 50e-9 1.0] - late
    set one [lmap a $early b $late {expr {0.4 * $a + 0.5 * $b}}]
    set two [lmap a $early b $late {expr {0.5 * $a + 0.4 * $b}}]
    list [format %.0f [expr {1e9 * [model::tpeak $times $one 1e-6]}]] [format %.0f [expr {1e9 * [model::tpeak $times $two 1e-6]}]]
} -result {550 50}

test tpeak-inverted {a pulse of the wrong sign has no peak} -body {
    lassign [bump 1e-6 250e-9 0.4 -1] times values
    model::tpeak $times $values 1e-6
} -returnCodes error -match glob -result {*swings negative*}

test tpeak-rising {a pulse that still rises at the end of the window has no peak} -body {
    lassign [bump 1e-6 5e-6 0.4] times values
    model::tpeak $times $values 1e-6
} -returnCodes error -match glob -result {*still rises*}

test tpeak-garbled {a waveform with fewer values than times fails} -body {
    lassign [bump 1e-6 250e-9 0.4] times values
    model::tpeak $times [lrange $values 1 end] 1e-6
} -returnCodes error -match glob -result {*times and*}

test error-both-ways {the error is the same above and below} -body {
    list [model::error_pct 255.0 250.0] [model::error_pct 245.0 250.0]
} -result {2.0 2.0}

test error-no-reference {no error against a zero or missing peaking time} -body {
    list [catch {model::error_pct 250.0 0.0}] [catch {model::error_pct 250.0 nan}] [catch {model::error_pct "" 250.0}]
} -result {1 1 1}

test decay-known {an exponential of 1.5 us} -body {
    format %.4f [expr {1e6 * [model::decay_tau 0.4e-6 [expr {exp(-0.4 / 1.5)}] 2.4e-6 [expr {exp(-2.4 / 1.5)}]]}]
} -result 1.5000

test decay-swapped {samples in the wrong order, or a rise, fail} -body {
    list [catch {model::decay_tau 2.4e-6 0.2 0.4e-6 0.7}] [catch {model::decay_tau 0.4e-6 0.2 2.4e-6 0.7}] [catch {model::decay_tau 0.4e-6 0.7 2.4e-6 -0.1}]
} -result {1 1 1}

test rise-ramp {a straight 10 ns ramp rises from 10 to 90 % in 8 ns} -body {
    set times {0 1e-9 11e-9 30e-9}
    set values {0 0 1 1}
    format %.3f [expr {1e9 * [model::rise_time $times $values 0 0.0 1.0]}]
} -result 8.000

test rise-missing {a step that never reaches 90 % fails} -body {
    model::rise_time {0 1e-9 11e-9 30e-9} {0 0 0.5 0.5} 0 0.0 1.0
} -returnCodes error -match glob -result {*does not cross*}

# two equal poles driven by a 5 ns ramp, integrated in 10 ps steps
proc two_poles {tau edge} {
    set times {}
    set values {}
    set first 0.0
    set second 0.0
    set step 1e-11
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * $step}]
        set input [expr {min(1.0, $t / $edge)}]
        set first [expr {$first + $step * ($input - $first) / $tau}]
        set second [expr {$second + $step * ($first - $second) / $tau}]
        lappend times $t
        lappend values $second
    }
    list $times $values
}

test rise-poles {the pole pair is found again from a simulated rise behind its edge} -body {
    lassign [two_poles 2e-9 5e-9] times values
    set rise [model::rise_time $times $values 0 0.0 1.0]
    near [model::rise_tau $rise 5e-9] 2e-9 0.02
} -result 1

test rise-too-fast {a rise faster than its own edge fails} -body {
    model::rise_tau 3e-9 5e-9
} -returnCodes error -match glob -result {*faster than*}

test compression-known {gain and compression from two heights, in either order} -body {
    set gain 5e12
    set curve 0.05
    foreach q {20e-15 50e-15} {
        set v [expr {$gain * $q}]
        lappend heights [expr {$v - $curve * $v * $v}]
    }
    lassign [model::compression 20e-15 [lindex $heights 0] 50e-15 [lindex $heights 1]] g1 k1
    lassign [model::compression 50e-15 [lindex $heights 1] 20e-15 [lindex $heights 0]] g2 k2
    list [near $g1 $gain 1e-9] [near $k1 $curve 1e-6] [near $g2 $gain 1e-9] [near $k2 $curve 1e-6]
} -result {1 1 1 1}

test compression-garbled {a negative height or one charge twice fails} -body {
    list [catch {model::compression 20e-15 -0.1 50e-15 0.25}] [catch {model::compression 20e-15 0.1 20e-15 0.1}]
} -result {1 1}

# small signal

proc omegas_of {frequencies} {
    lmap f $frequencies {expr {2 * acos(-1) * $f}}
}

test pole-known {one pole of 7 ns with a gain of -2.45, and of 5 ns with a gain of 1} -body {
    set omegas [omegas_of {0.5e6 1e6 2e6 3e6}]
    set result {}
    foreach gain {-2.45 1.0} tau {7e-9 5e-9} {
        set ratios [lmap w $omegas {model::cdiv [list $gain 0.0] [list 1.0 [expr {$w * $tau}]]}]
        lassign [model::pole_fit $omegas $ratios] g t
        lappend result [near $g $gain 1e-9] [near $t $tau 1e-9]
    }
    set result
} -result {1 1 1 1}

test pole-garbled {one frequency, or a section past 90 degrees, fails} -body {
    list [catch {model::pole_fit {1e6} {{1.0 0.0}}}] [catch {model::pole_fit {1e6 2e6} {{1.0 0.0} {-0.1 -1.0}}}]
} -result {1 1}

# node voltages that satisfy j w tau V + gamma V + S / (1 + j w lag) = 0 for given sums
proc node_case {omegas tau gamma lag} {
    set volts {}
    set sums {}
    foreach w $omegas k {1 2 3 4} {
        set volt [list [expr {cos($k)}] [expr {sin($k)}]]
        set own [list $gamma [expr {$w * $tau}]]
        lappend volts $volt
        lappend sums [model::cscale [model::cmul [model::cmul $own $volt] [list 1.0 [expr {$w * $lag}]]] -1.0]
    }
    list $volts $sums
}

test node-known {time constant and loss of a node without lag} -body {
    set omegas [omegas_of {0.5e6 1e6 2e6 3e6}]
    lassign [node_case $omegas 9e-9 0.004 0.0] volts sums
    lassign [model::node_fit $omegas $volts $sums] tau gamma residual
    list [near $tau 9e-9 1e-9] [near $gamma 0.004 1e-9] [expr {$residual < 1e-20}]
} -result {1 1 1}

test node-lag {the lag of the driving cells is found, and a wrong lag leaves a residual} -body {
    set omegas [omegas_of {0.25e6 0.5e6 1e6 3e6}]
    lassign [node_case $omegas 9e-9 -0.002 3.3e-9] volts sums
    lassign [model::lag_fit $omegas $volts $sums] tau gamma lag
    list [near $tau 9e-9 1e-4] [near $gamma -0.002 1e-3] [near $lag 3.3e-9 1e-3] \
        [expr {[lindex [model::node_fit $omegas $volts $sums 0.0] 2] > 1e-7}]
} -result {1 1 1 1}

test node-garbled {lists of unequal length fail} -body {
    model::node_fit {1e6 2e6} {{1 0}} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*two or more frequencies*}

test cr-known {the cr node's parasitic and loss for a given bank} -body {
    set omegas [omegas_of {0.5e6 1e6 2e6 3e6}]
    set bank 7e-9
    set volts {}
    set drives {}
    foreach w $omegas {
        set drive {1.0 0.0}
        lappend drives $drive
        lappend volts [model::cdiv [model::cmul [list 0.0 [expr {$w * $bank}]] $drive] \
            [list [expr {0.13925 + 0.001}] [expr {$w * ($bank + 3e-9)}]]]
    }
    lassign [model::cr_fit $omegas $volts $drives 0.13925 $bank] parasitic loss
    list [near $parasitic 3e-9 1e-6] [near $loss 0.001 1e-6]
} -result {1 1}

# the model's own small-signal chain, for ac_figures to take apart again
proc biquad {input omega values section side} {
    set s [list 0.0 $omega]
    set gu [dict get $values gu]
    foreach node {a o i} {
        set lag($node) [list 1.0 [expr {$omega * [dict get $values lag_$node$section$side]}]]
        set loss($node) [list [dict get $values go_$node$section$side] [expr {$omega * [dict get $values c_$node$section$side]}]]
    }
    set r [dict filter $values key r${section}_*]
    set out {1.0 0.0}
    set inverse [model::cdiv [model::cscale $out [expr {-$gu * [dict get $r r${section}_inv]}]] \
        [model::cadd [model::cmul $loss(i) $lag(i)] [list [expr {$gu * [dict get $r r${section}_invself]}] 0.0]]]
    set a [model::cdiv [model::cscale [model::cadd [model::cmul $loss(o) $lag(o)] [list [expr {$gu * [dict get $r r${section}_self]}] 0.0]] -1.0] \
        [list [expr {$gu * [dict get $r r${section}_int]}] 0.0]]
    set rest [model::cadd [model::cmul [model::cmul $loss(a) $lag(a)] $a] \
        [model::cadd [model::cscale $a [expr {$gu * [dict get $r r${section}_loss]}]] [model::cscale $inverse [expr {$gu * [dict get $r r${section}_feed]}]]]]
    set in [model::cscale $rest [expr {-1.0 / ($gu * [dict get $r r${section}_in])}]]
    set scale [model::cdiv $input $in]
    list [model::cmul $a $scale] [model::cmul $out $scale] [model::cmul $inverse $scale]
}

proc synthetic_ac {values} {
    set frequencies {0.1e6 0.25e6 0.5e6 1e6 2e6 3e6 10e6}
    set columns [dict create frequency $frequencies]
    set gu [dict get $values gu]
    foreach f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        set row [dict create csa {0.5 0.1} tone {0.0 0.0}]
        foreach side {p n} {
            set s2d [model::cdiv [model::cscale [dict get $row csa] [dict get $values s2d_$side]] [list 1.0 [expr {$w * [dict get $values tau_s2d$side]}]]]
            set bank [dict get $values c_cr]
            set cr [model::cdiv [model::cmul [list 0.0 [expr {$w * $bank}]] $s2d] \
                [list [expr {$gu * [dict get $values r_cr] + [dict get $values go_cr$side]}] [expr {$w * ($bank + [dict get $values cp_cr$side])}]]]
            lassign [biquad $cr $w $values 1 $side] a1 o1 i1
            lassign [biquad $o1 $w $values 2 $side] a2 o2 i2
            dict set row s2d$side $s2d
            dict set row cr$side $cr
            foreach name {a1 o1 i1 a2 o2 i2} {
                dict set row $name$side [set $name]
            }
            dict set row sh$side $o2
        }
        set difference [model::cadd [dict get $row shp] [model::cscale [dict get $row shn] -1.0]]
        set out [model::cdiv [model::cscale $difference [dict get $values buffer_gain]] [list 1.0 [expr {$w * [dict get $values tau_buffer]}]]]
        dict set row outp [model::cscale $out 0.5]
        dict set row outn [model::cscale $out -0.5]
        dict set row unit [list 0.0 [expr {-$w * [dict get $values cu]}]]
        dict set row halfunit [list 0.0 [expr {-$w * [dict get $values cu_half]}]]
        dict for {name phasor} $row {
            dict lappend columns re_$name [lindex $phasor 0]
            dict lappend columns im_$name [lindex $phasor 1]
        }
    }
    return $columns
}

test ac-figures {every parameter of a synthetic channel is found again from its node voltages} -body {
    set ratios [model::ratios $netlist]
    set values [dict merge $ratios [dict create gu 56e-6 cu 10.4e-15 cu_half 5.3e-15 s2d_p 2.43 s2d_n -2.46 \
        tau_s2dp 8e-9 tau_s2dn 7e-9 buffer_gain 1.002 tau_buffer 5.5e-9 go_crp -1e-9 go_crn 2e-9 cp_crp 170e-15 cp_crn 180e-15]]
    set fixed {cr 26 a1 26 o1 26 a2 16 o2 16}
    set code 11
    set step [expr {$code * 10.4e-15 + 5.3e-15}]
    dict set values c_cr [expr {26 * 10.4e-15 + $step}]
    foreach side {p n} offset {0.0 1e-15} {
        foreach section {1 2} {
            foreach node {a o i} parasitic {110e-15 230e-15 80e-15} lag {3.5e-9 2.8e-9 2.9e-9} go {1e-7 -2e-8 6e-8} {
                set own [expr {$node eq "i" ? 0.0 : [dict get $fixed $node$section] * 10.4e-15 + $step}]
                dict set values cp_$node$section$side [expr {$parasitic + $offset}]
                dict set values c_$node$section$side [expr {$own + $parasitic + $offset}]
                dict set values lag_$node$section$side $lag
                dict set values go_$node$section$side $go
            }
        }
    }
    set load [list [expr {1.0 / (56e-6 * [dict get $ratios r_cr])}] 0.0]
    set found [model::ac_figures [synthetic_ac $values] $load $code $ratios $fixed]
    set wrong {}
    foreach key {gu cu cu_half s2d_p s2d_n tau_s2dp tau_s2dn buffer_gain tau_buffer cp_crp cp_crn cp_a1p cp_o2n cp_i1n lag_a2p lag_i1n} {
        if {![near [dict get $found $key] [dict get $values $key] 1e-3]} {
            lappend wrong $key [dict get $found $key] [dict get $values $key]
        }
    }
    foreach key {go_crp go_a1p go_o2n go_i2p} {
        if {abs([dict get $found $key] - [dict get $values $key]) > 1e-10} {
            lappend wrong $key [dict get $found $key] [dict get $values $key]
        }
    }
    list [dict get $found code] [dict get $found c0_a2] $wrong
} -result {11 16 {}}

test ac-figures-scaled {a cr bank of three times and biq1 banks of twice the units give the same parasitics} -body {
    set ratios [model::ratios $netlist]
    set values [dict merge $ratios [dict create gu 56e-6 cu 10.4e-15 cu_half 5.3e-15 s2d_p 2.43 s2d_n -2.46 \
        tau_s2dp 8e-9 tau_s2dn 7e-9 buffer_gain 1.002 tau_buffer 5.5e-9 go_crp -1e-9 go_crn 2e-9 cp_crp 170e-15 cp_crn 180e-15]]
    set fixed {cr 26 a1 26 o1 26 a2 16 o2 16}
    set code 11
    set step [expr {$code * 10.4e-15 + 5.3e-15}]
    dict set values c_cr [expr {3 * (26 * 10.4e-15 + $step)}]
    set scales {cr 3 a1 2 o1 2 a2 1 o2 1}
    foreach side {p n} offset {0.0 1e-15} {
        foreach section {1 2} {
            foreach node {a o i} parasitic {110e-15 230e-15 80e-15} lag {3.5e-9 2.8e-9 2.9e-9} go {1e-7 -2e-8 6e-8} {
                set own [expr {$node eq "i" ? 0.0 : (3 - $section) * ([dict get $fixed $node$section] * 10.4e-15 + $step)}]
                dict set values cp_$node$section$side [expr {$parasitic + $offset}]
                dict set values c_$node$section$side [expr {$own + $parasitic + $offset}]
                dict set values lag_$node$section$side $lag
                dict set values go_$node$section$side $go
            }
        }
    }
    set load [list [expr {1.0 / (56e-6 * [dict get $ratios r_cr])}] 0.0]
    set found [model::ac_figures [synthetic_ac $values] $load $code $ratios $fixed $scales]
    set wrong {}
    foreach key {gu cu cu_half s2d_p s2d_n tau_s2dp tau_s2dn buffer_gain tau_buffer cp_crp cp_crn cp_a1p cp_o2n cp_i1n lag_a2p lag_i1n} {
        if {![near [dict get $found $key] [dict get $values $key] 1e-3]} {
            lappend wrong $key [dict get $found $key] [dict get $values $key]
        }
    }
    foreach key {go_crp go_a1p go_o2n go_i2p} {
        if {abs([dict get $found $key] - [dict get $values $key]) > 1e-10} {
            lappend wrong $key [dict get $found $key] [dict get $values $key]
        }
    }
    list [dict get $found k_cr] [dict get $found k_a1] [dict get $found k_o2] $wrong
} -result {3 2 1 {}}

test phasors-band {only the rows within the band are taken} -body {
    set table [dict create frequency {1e5 1e6 1e7} re_x {1 2 3} im_x {4 5 6}]
    list [model::phasors $table x {0.5e6 2e7}] [llength [model::omegas $table {0.5e6 2e7}]]
} -result {{{2 5} {3 6}} 2}

test omegas-too-few {a band with one row fails} -body {
    model::omegas [dict create frequency {1e5 1e6 1e7}] {0.5e6 2e6}
} -returnCodes error -match glob -result {*fewer than two*}

# steps of the csa: 20 and 50 fC, two poles behind 5 ns edges, a 1.3 us decay and a 0.05 /V compression
proc csa_case {} {
    set gain 5.3e12
    set curve 0.05
    set tau 1.8e-9
    set decay 1.3e-6
    set times {}
    set values {}
    set first 0.0
    set second 0.0
    set charge 0.0
    set step 2e-10
    for {set i 0} {$i <= 43000} {incr i} {
        set t [expr {$i * $step}]
        set injected 0.0
        foreach start {1e-6 6e-6} q {20e-15 50e-15} {
            set injected [expr {$injected + $q * min(1.0, max(0.0, ($t - $start + 2.5e-9) / 5e-9))}]
        }
        set charge [expr {$charge + $step * (-$charge / $decay)}]
        if {[info exists last]} {
            set charge [expr {$charge + $gain * ($injected - $last)}]
        }
        set last $injected
        set first [expr {$first + $step * ($charge - $first) / $tau}]
        set second [expr {$second + $step * ($first - $second) / $tau}]
        lappend times $t
        lappend values [expr {$second - $curve * $second * $second}]
    }
    dict create time $times csa $values
}

test csa-steps {gain, decay, rise and compression of two simulated steps} -body {
    set found [model::csa_figures [csa_case]]
    list [near [dict get $found gain_q] 5.3e12 0.01] [near [dict get $found tau_f] 1.3e-6 0.02] \
        [near [dict get $found tau_r] 1.8e-9 0.1] [near [dict get $found compress] 0.05 0.2]
} -result {1 1 1 1}

test csa-no-step {a csa that does not move fails} -body {
    model::csa_figures [dict create time {0 1e-6 2e-6 10e-6} csa {0 0 0 0}]
} -returnCodes error -match glob -result {*positive step*}

test train-points {injections centred on their times, electrons as a falling source} -body {
    lmap point [model::train {20.0 30.0} {1e-6 2e-6}] {format "%.4f %.3f" [expr {1e6 * [lindex $point 0]}] [lindex $point 1]}
} -result {{0.0000 0.000} {0.9975 0.000} {1.0025 -0.200} {1.9975 -0.200} {2.0025 -0.500}}

# records

test parameters-read {a parameter file reads back, and a garbled line or a missing key fails} -body {
    set path [makeFile "code = 11\nhalf = 1\ngu = 5.6e-05\ncu = 1.04e-14\ngain_q = 5.3e12\ntau_f = 1.3e-6\ns2d_p = 2.43\ns2d_n = -2.46\nbuffer_gain = 1.0\n" parameters.txt]
    set good [dict get [model::read_parameters $path] gu]
    set garbled [makeFile "code = 11\ngu five\n" garbled.txt]
    set short [makeFile "code = 11\n" short.txt]
    list $good [catch {model::read_parameters $garbled}] [catch {model::read_parameters $short}] [catch {model::read_parameters nofile.txt}]
} -cleanup {
    removeFile parameters.txt
    removeFile garbled.txt
    removeFile short.txt
} -result {5.6e-05 1 1 1}

test train-heights {each pulse above the output before it, and the csa level there} -body {
    set times {}
    set out {}
    set csa {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        set x1 [expr {($t - 1e-6) / 100e-9}]
        set x2 [expr {($t - 3.5e-6) / 100e-9}]
        lappend out [expr {($t > 3e-6 ? 0.1 : 0.0) + ($x1 > 0 ? 0.4 * $x1 * exp(1 - $x1) : 0.0) + ($x2 > 0 ? 0.3 * $x2 * exp(1 - $x2) : 0.0)}]
        lappend csa [expr {$t > 1e-6 ? 0.05 : 0.0}]
    }
    set figures [model::train_figures [dict create time $times out $out csa $csa] {1e-6 3.5e-6}]
    lmap row $figures {format "%.1f %.3f %.3f" [expr {1e6 * [lindex $row 0]}] [lindex $row 1] [lindex $row 2]}
} -result {{1.0 0.000 0.400} {3.5 0.050 0.300}}

cleanupTests
