package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] .. cases]

# one path of report_checks output, cut to the lines that the parser reads
proc path {type corner slack} {
    set verdict [expr {$slack < 0 ? "VIOLATED" : "MET"}]
    return "Startpoint: decision (input port clocked by clk)
Endpoint: code\[2\]\$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: $type
Corner: $corner

   Delay     Time   Description
-----------------------------------------------------------
            0.802   data arrival time
-----------------------------------------------------------
[format %12.3f $slack]   slack ($verdict)

"
}

proc report {args} {
    set text ""
    foreach {type corner slack} $args {
        append text [path $type $corner $slack]
    }
    return $text
}

test case-file {the worst setup and hold slack of a written report} -body {
    flow::worst_slacks [flow::read_text [file join $cases flow_timing.rpt]] {slow fast}
} -result {49.453 0.104}

test worst-slow-first {the worst is found with slow reported first} -body {
    flow::worst_slacks [report max slow 12.5 max fast 25.0 min slow 0.40 min fast 0.20] {slow fast}
} -result {12.500 0.200}

test worst-fast-first {the worst is found with fast reported first} -body {
    flow::worst_slacks [report max fast 25.0 min fast 0.20 max slow 12.5 min slow 0.40] {slow fast}
} -result {12.500 0.200}

test worst-swapped {swapped values move the worst to the other corner} -body {
    flow::worst_slacks [report max slow 25.0 max fast 12.5 min slow 0.20 min fast 0.40] {slow fast}
} -result {12.500 0.200}

test worst-groups {the worst of several path groups at one corner} -body {
    flow::worst_slacks [report max slow 747.9 max slow 49.1 max fast 49.6 min slow 0.52 min slow 0.25 min fast 0.31] {slow fast}
} -result {49.100 0.250}

test negative-hold {a violated hold slack keeps its sign} -body {
    flow::worst_slacks [report max slow 49.0 max fast 49.5 min slow 0.10 min fast -0.213] {slow fast}
} -result {49.000 -0.213}

test negative-setup {a violated setup slack is the worst, not its size} -body {
    flow::worst_slacks [report max slow -1.5 max fast 0.8 min slow 0.10 min fast 0.12] {slow fast}
} -result {-1.500 0.100}

test missing-corner {a report with no path at fast fails} -body {
    flow::worst_slacks [report max slow 49.0 min slow 0.10] {slow fast}
} -returnCodes error -match glob -result {*no max path at corner fast*}

test missing-hold {a report with no hold path fails} -body {
    flow::worst_slacks [report max slow 49.0 max fast 49.5] {slow fast}
} -returnCodes error -match glob -result {*no min path at corner slow*}

test other-corner {a path at a corner not asked for fails} -body {
    flow::worst_slacks [report max slow 49.0 max fast 49.5 max typ 48.0 min slow 0.1 min fast 0.1] {slow fast}
} -returnCodes error -match glob -result {*corner typ*}

test no-paths {a section with no paths fails} -body {
    flow::worst_slacks "No paths found.\n[report max slow 49.0 max fast 49.5 min slow 0.1 min fast 0.1]" {slow fast}
} -returnCodes error -match glob -result {*no paths*}

test empty-report {an empty report fails} -body {
    flow::worst_slacks "" {slow fast}
} -returnCodes error -match glob -result {*no max path*}

test garbled-slack {a slack that is not a number fails} -body {
    set text [string map {"0.100   slack" "0.1O0   slack"} [report max slow 49.0 max fast 49.5 min slow 0.100 min fast 0.2]]
    flow::worst_slacks $text {slow fast}
} -returnCodes error -match glob -result {*not a number*}

test truncated-path {a path cut before its slack line fails} -body {
    set text "[report max slow 49.0 max fast 49.5 min slow 0.1 min fast 0.2]Startpoint: x\nPath Type: min\nCorner: fast\n"
    flow::worst_slacks $text {slow fast}
} -returnCodes error -match glob -result {*0 slack lines*}

test sign-verdict {a negative slack marked as met fails} -body {
    set text [string map {"-0.300   slack (VIOLATED)" "-0.300   slack (MET)"} [report max slow 49.0 max fast 49.5 min slow -0.300 min fast 0.2]]
    flow::worst_slacks $text {slow fast}
} -returnCodes error -match glob -result {*marked MET*}

test no-corner-line {a path without its corner line fails} -body {
    set text [string map {"Corner: fast" ""} [report max slow 49.0 max fast 49.5 min slow 0.1 min fast 0.2]]
    flow::worst_slacks $text {slow fast}
} -returnCodes error -match glob -result {*no corner*}

test missing-file {a missing report fails} -body {
    flow::read_text [file join $cases flow_absent.rpt]
} -returnCodes error -match glob -result {*missing*}

test route-case-file {the last router count and the last antenna check add up} -body {
    flow::route_violations [flow::read_text [file join $cases flow_route.txt]]
} -result 3

test route-clean {a clean route reads zero} -body {
    flow::route_violations "\[INFO DRT-0199\]   Number of violations = 7.\n\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"
} -result 0

test route-no-count {a route log without the router's count fails} -body {
    flow::route_violations "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -match glob -result {*no violation count*}

test route-no-antenna {a route log without the antenna check fails} -body {
    flow::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -match glob -result {*no antenna check*}

test no-flow-home {a machine without the flow fails} -setup {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    flow::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*FLOW_HOME*}

cleanupTests
