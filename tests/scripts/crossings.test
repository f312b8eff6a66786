package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts crossings.tcl]

set folder [makeDirectory crossings_run]
file mkdir [file join $folder spec]

proc table {lines} {
    set handle [open [file join $::folder spec table.md] w]
    puts $handle "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

set log [makeFile "row x, met\nchain ss_bcs: 1 of 20 runs failed: ngspice: timestep too small\n" crossings.log]
set quiet [makeFile "row x, met\n" quiet.log]
set hung [makeFile "servo_loop ss_cold_3v6: ngspice had not finished after 30 minutes\n" hung.log]

test crossings-count {a missed row is counted, a met one is not} -body {
    table {
        "| gain | at least 16 | 15.2 | mV/fC | ss_bcs | 15.2 | 19.0 | missed on the schematic |"
        "| pm | at least 60 | 71.0 | deg | ff_wcs | 71.0 | 80.0 | met on the schematic |"
    }
    set text [crossings::report $folder $quiet]
    list [regexp {2 rows, 1 not met} $text] [regexp {Runs that failed} $text]
} -result {1 0}

test crossings-failed-runs {a failed run in the log is listed} -body {
    table {"| pm | at least 60 | 71.0 | deg | ff_wcs | 71.0 | 80.0 | met on the schematic |"}
    regexp {1 of 20 runs failed} [crossings::report $folder $log]
} -result 1

test crossings-garbled {a row with missing cells fails} -body {
    table {"| pm | at least 60 | 71.0 |"}
    crossings::report $folder $quiet
} -returnCodes error -match glob -result {*unreadable row*}

test crossings-missing {a folder without a table fails} -body {
    crossings::report /nonexistent $quiet
} -returnCodes error -match glob -result {*no table*}

test crossings-not-a-table {a file that is not a signoff table fails} -body {
    set handle [open [file join $folder spec table.md] w]
    puts $handle "row,where,value"
    close $handle
    crossings::report $folder $quiet
} -returnCodes error -match glob -result {*not a signoff table*}

test crossings-unknown-kind {an unknown report kind fails} -body {
    table {"| pm | at least 60 | 71.0 | deg | ff_wcs | 71.0 | 80.0 | met on the schematic |"}
    crossings::report $folder $quiet other
} -returnCodes error -match glob -result {*unknown report*}

test crossings-mismatch-heading {the mismatch report names its make target} -body {
    regexp {make mismatch} [crossings::report $folder $quiet mismatch]
} -result 1

test crossings-comparator-heading {the comparator report names its make target} -body {
    regexp {make comparator} [crossings::report $folder $quiet comparator]
} -result 1

test crossings-passives-section {the passives report is a section of the crossings record, with its corners} -body {
    set text [crossings::report $folder $quiet passives]
    list [string match "\n## *" $text] [regexp {ss_bcs_cold and ff_wcs_hot} $text] [regexp {make crossings} $text]
} -result {1 1 0}

test crossings-hung-run {a run that did not finish is listed} -body {
    table {"| pm | at least 60 |  | deg |  |  |  | not measured |"}
    set text [crossings::report $folder $hung]
    list [regexp {had not finished} $text] [regexp {1 rows, 1 not met} $text]
} -result {1 1}

cleanupTests
