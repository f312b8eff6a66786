package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts logic.tcl]

set passing "smallest decision margin over the ripple 0.011 deg\n208 passed, 0 failed\n"
set failing [join {
    {FAIL at 512000: crossing 23.90 gives code 24, expected 23 (code 24 half 1 done 1 err 0 hold 0)}
    {FAIL at 512000: crossing 23.90 is more than half a step from code 24 plus half (code 24 half 1 done 1 err 0 hold 0)}
    {smallest decision margin over the ripple -0.014 deg}
    {206 passed, 2 failed}
} \n]

test bench-pass {a clean bench reads its counts} -body {
    logic::parse_bench $passing 0
} -result {passed 208 failed 0}

test bench-fail {failed checks are counted, not thrown} -body {
    logic::parse_bench $failing 1
} -result {passed 206 failed 2}

test bench-missing {no summary line fails} -body {
    logic::parse_bench "FAIL: time-out at 3000000000\n" 1
} -returnCodes error -match glob -result {*without its summary*}

test bench-empty {no output fails} -body {
    logic::parse_bench "\n" 1
} -returnCodes error -match glob -result {*printed nothing*}

test bench-garbled {a summary with a count missing fails} -body {
    logic::parse_bench "208 passed, failed\n" 0
} -returnCodes error -match glob -result {*without its summary*}

test bench-not-last {a summary followed by more output fails} -body {
    logic::parse_bench "208 passed, 0 failed\nFAIL: time-out at 3000000000\n" 1
} -returnCodes error -match glob -result {*without its summary*}

test bench-uncounted {a summary that hides a printed failure fails} -body {
    logic::parse_bench "FAIL at 10: reset values\n208 passed, 0 failed\n" 0
} -returnCodes error -match glob -result {*printed 1*}

test bench-status {an exit status that disagrees with the summary fails either way} -body {
    list [catch {logic::parse_bench $passing 1}] [catch {logic::parse_bench $failing 0}]
} -result {1 1}

test bench-nothing {a bench with no check passed fails} -body {
    logic::parse_bench "0 passed, 0 failed\n" 0
} -returnCodes error -match glob -result {*no check*}

test reset-pass {a clean reset test reads its counts} -body {
    logic::parse_reset "unknown_outputs = 0 in 1859 samples after 14 resets\n" 0
} -result {unknown 0 samples 1859 resets 14}

test reset-fail {unknown outputs are counted, not thrown} -body {
    logic::parse_reset "unknown output at 1.0: half x\nunknown_outputs = 11 in 1859 samples after 14 resets\n" 1
} -result {unknown 11 samples 1859 resets 14}

test reset-missing {a reset test with no summary fails} -body {
    logic::parse_reset "unknown output at 1.0: half x\nFAIL: time-out at 2000000000\n" 1
} -returnCodes error -match glob -result {*without its summary*}

test reset-garbled {a summary with no number fails} -body {
    logic::parse_reset "unknown_outputs = none in 1859 samples after 14 resets\n" 0
} -returnCodes error -match glob -result {*without its summary*}

test reset-unsampled {a reset test that sampled nothing fails} -body {
    logic::parse_reset "unknown_outputs = 0 in 0 samples after 14 resets\n" 0
} -returnCodes error -match glob -result {*0 samples*}

test reset-one {a reset test with no reset in a search fails} -body {
    logic::parse_reset "unknown_outputs = 0 in 1859 samples after 1 resets\n" 0
} -returnCodes error -match glob -result {*after 1 resets*}

test reset-status {an exit status that disagrees with the count fails either way} -body {
    list [catch {logic::parse_reset "unknown_outputs = 0 in 9 samples after 2 resets" 1}] \
        [catch {logic::parse_reset "unknown_outputs = 3 in 9 samples after 2 resets" 0}]
} -result {1 1}

test compile-missing {a bench file that is not there fails} -body {
    logic::compile tests/logic/nothing_tb.sv nothing_tb [temporaryDirectory]
} -returnCodes error -match glob -result {*no tests/logic/nothing_tb.sv}

test run-status {a child's output and non-zero status come back without Tcl's note} -body {
    set log [file join [temporaryDirectory] logic_run.log]
    logic::run [list [info nameofexecutable] << "puts {3 passed, 1 failed}; exit 1"] $log
} -cleanup {
    file delete $log
} -result {{3 passed, 1 failed} 1}

test run-missing {a command that cannot start fails} -body {
    logic::run {no_such_simulator -n} [file join [temporaryDirectory] logic_run.log]
} -returnCodes error -match glob -result {*no_such_simulator did not run*}

# canned runs in place of iverilog and vvp
proc canned {bench reset} {
    set ::runs [dict create cal_fsm_tb $bench cal_fsm_reset_tb $reset]
    proc ::logic::compile {source top folder} {
        return $top
    }
    proc ::logic::simulate {image log} {
        dict get $::runs $image
    }
}

test main-order {failures come from the bench and unknown outputs from the reset test} -setup {
    rename ::logic::compile ::logic::compile_kept
    rename ::logic::simulate ::logic::simulate_kept
    canned [list $failing 1] [list "unknown_outputs = 5 in 300 samples after 3 resets" 1]
} -body {
    logic::main .
} -cleanup {
    rename ::logic::compile {}
    rename ::logic::simulate {}
    rename ::logic::compile_kept ::logic::compile
    rename ::logic::simulate_kept ::logic::simulate
} -output "failures = 2\npassed = 206\nunknown_outputs = 5\nreset_samples = 300\n"

test main-reset-broken {a broken reset test fails the run after a clean bench} -setup {
    rename ::logic::compile ::logic::compile_kept
    rename ::logic::simulate ::logic::simulate_kept
    canned [list $passing 0] [list "" 1]
} -body {
    logic::main .
} -cleanup {
    rename ::logic::compile {}
    rename ::logic::simulate {}
    rename ::logic::compile_kept ::logic::compile
    rename ::logic::simulate_kept ::logic::simulate
} -returnCodes error -output "" -match glob -result {*reset test printed nothing*}

test script-no-folder {the script exits non-zero outside signoff} -body {
    set script [file join [file dirname [file normalize [info script]]] .. .. scripts logic.tcl]
    list [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $script} message] [string match *SIGNOFF_DIR* $message]
} -result {1 1}

cleanupTests
