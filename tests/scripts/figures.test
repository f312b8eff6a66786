package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts figures.tcl]

set casedir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] figures-test-[pid]]
file mkdir $casedir

proc write_case {name text} {
    set path [file join $::casedir $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

set header "row,where,value,unit,netlist\n"

test figures-spread-known {least, typical and greatest with their corners} -body {
    figures::spread {tt 20.2 ss_hot 17.4 ff_cold 23.3 ss_cold 19.0}
} -result {{17.4 ss_hot} 20.2 {23.3 ff_cold}}

test figures-spread-reversed {the same values in the other order give the same extremes} -body {
    figures::spread {ss_cold 19.0 ff_cold 23.3 ss_hot 17.4 tt 20.2}
} -result {{17.4 ss_hot} 20.2 {23.3 ff_cold}}

test figures-spread-negative {negative values keep their sign} -body {
    figures::spread {tt -92.8 ss_hot -107.2 ff_cold -77.0}
} -result {{-107.2 ss_hot} -92.8 {-77.0 ff_cold}}

test figures-spread-no-tt {a row without tt has no typical value} -body {
    lindex [figures::spread {s1 1.2 s2 1.4}] 1
} -result {}

test figures-read {rows keep their unit, netlist and every value} -body {
    set path [write_case values.csv "${header}gain,tt,20.2,mV/fC,layout\ngain,ss_hot,17.38,mV/fC,layout\npower,tt,3.7,mW,layout\n"]
    figures::read_values $path
} -result {gain {mV/fC layout {tt 20.2 ss_hot 17.38}} power {mW layout {tt 3.7}}}

test figures-table {a row's line names both extremes and counts its runs} -body {
    set path [write_case values.csv "${header}gain,ss_hot,17.38,mV/fC,layout\ngain,tt,20.2,mV/fC,layout\ngain,ff_cold,23.26,mV/fC,layout\n"]
    lindex [split [figures::table [figures::read_values $path]] \n] 2
} -result {| gain | 17.38 (ss_hot) | 20.2 | 23.26 (ff_cold) | mV/fC | 3 |}

test figures-quoted {a quoted where with a comma, as a statistic row writes it, stays one field} -body {
    set path [write_case values.csv "${header}chain_offset,\"tt, 3sigma of 20 samples\",-0.72,deg,schematic\nchain_offset,\"tt, 3sigma of 20 samples\",0.64,deg,schematic\n"]
    figures::read_values $path
} -result {chain_offset {deg schematic {{tt, 3sigma of 20 samples} -0.72 {tt, 3sigma of 20 samples} 0.64}}}

test figures-missing {a missing file fails} -body {
    figures::read_values [file join $::casedir none.csv]
} -returnCodes error -match glob -result {figures: no values at *}

test figures-header {a file without the header fails} -body {
    figures::read_values [write_case bad.csv "gain,tt,20.2,mV/fC,layout\n"]
} -returnCodes error -match glob -result {*does not start with the header*}

test figures-garbled {a value that is not a number fails} -body {
    figures::read_values [write_case bad.csv "${header}gain,tt,twenty,mV/fC,layout\n"]
} -returnCodes error -match glob -result {*line 2 holds 'twenty', not a number}

test figures-ragged {a line with a missing field fails} -body {
    figures::read_values [write_case bad.csv "${header}gain,tt,20.2,mV/fC\n"]
} -returnCodes error -match glob -result {*line 2 has 4 fields, not 5}

test figures-empty {a file with the header only fails} -body {
    figures::read_values [write_case empty.csv $header]
} -returnCodes error -match glob -result {*holds no rows}

file delete -force $casedir
cleanupTests
