namespace eval logic {
    variable rtl rtl/cal_fsm.sv
    variable bench tests/logic/cal_fsm_tb.sv
    variable reset_bench tests/logic/cal_fsm_reset_tb.sv
}

# lines of a bench's output, without blank ones
proc logic::lines {output} {
    set kept {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend kept $line
        }
    }
    return $kept
}

# the self-checking bench: its last line is the summary, each failed check printed a FAIL line,
# and vvp exits non-zero exactly when a check failed
proc logic::parse_bench {output status} {
    set lines [lines $output]
    if {![llength $lines]} {
        error "logic: the self-checking bench printed nothing"
    }
    if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failed]} {
        error "logic: the self-checking bench ended without its summary: '[lindex $lines end]'"
    }
    set reported [llength [lsearch -all -regexp $lines {^FAIL}]]
    if {$reported != $failed} {
        error "logic: the summary counts $failed failures but the bench printed $reported"
    }
    if {$passed == 0} {
        error "logic: the self-checking bench passed no check"
    }
    if {($status == 0) != ($failed == 0)} {
        error "logic: vvp exited with $status after $failed failures"
    }
    return [dict create passed [scan $passed %d] failed [scan $failed %d]]
}

# the reset test: one summary line with the unknown count, the samples and the resets
proc logic::parse_reset {output status} {
    set lines [lines $output]
    if {![llength $lines]} {
        error "logic: the reset test printed nothing"
    }
    set pattern {^unknown_outputs = (\d+) in (\d+) samples after (\d+) resets$}
    if {![regexp $pattern [lindex $lines end] -> unknown samples resets]} {
        error "logic: the reset test ended without its summary: '[lindex $lines end]'"
    }
    if {$samples == 0 || $resets < 2} {
        error "logic: the reset test took $samples samples after $resets resets"
    }
    if {($status == 0) != ($unknown == 0)} {
        error "logic: vvp exited with $status after $unknown unknown outputs"
    }
    return [dict create unknown [scan $unknown %d] samples [scan $samples %d] resets [scan $resets %d]]
}

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "logic: $name is not on the path"
    }
    return [lindex $path 0]
}

proc logic::compile {source top folder} {
    variable rtl
    foreach file [list $rtl $source] {
        if {![file readable $file]} {
            error "logic: no $file"
        }
    }
    set image [file join $folder $top.vvp]
    file delete -force $image
    if {[catch {exec [tool iverilog] -g2012 -Wall -s $top -o $image $rtl $source 2>@1} message]} {
        error "logic: iverilog failed on $source: $message"
    }
    return $image
}

# output and exit status of a command, with the output kept in a log
# Tcl appends its own line to the output of a child that exits non-zero, so it is cut off here.
proc logic::run {command log} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "logic: [lindex $command 0] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set stream [open $log w]
    puts $stream $output
    close $stream
    return [list $output $status]
}

proc logic::simulate {image log} {
    run [list [tool vvp] -n -q $image] $log
}

proc logic::main {folder} {
    variable bench
    variable reset_bench

    set image [compile $bench cal_fsm_tb $folder]
    lassign [simulate $image [file join $folder cal_fsm_tb.log]] output status
    set checks [parse_bench $output $status]

    set image [compile $reset_bench cal_fsm_reset_tb $folder]
    lassign [simulate $image [file join $folder cal_fsm_reset_tb.log]] output status
    set reset [parse_reset $output $status]

    puts "failures = [dict get $checks failed]"
    puts "passed = [dict get $checks passed]"
    puts "unknown_outputs = [dict get $reset unknown]"
    puts "reset_samples = [dict get $reset samples]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "logic: SIGNOFF_DIR is not set; run this through signoff"
        exit 2
    }
    if {[catch {logic::main $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
