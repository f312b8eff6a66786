namespace eval flow {
    variable corners {slow fast}
    variable platform ihp-sg13g2
    variable design cal_fsm
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# worst slack of each path type at each corner, from report_checks output:
# {max {corner slack ...} min {corner slack ...}}
proc flow::path_slacks {text} {
    if {[regexp -line {^\s*No paths found} $text]} {
        error "flow: the timing report has a section with no paths"
    }
    set found {max {} min {}}
    foreach block [lrange [split [regsub -all -line {^Startpoint:} $text "\x01"] "\x01"] 1 end] {
        if {![regexp -line {^Path Type: (max|min)\s*$} $block -> type]} {
            error "flow: a path in the timing report has no path type"
        }
        if {![regexp -line {^Corner: (\S+)\s*$} $block -> corner]} {
            error "flow: a path in the timing report has no corner"
        }
        set lines [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $block]
        if {[llength $lines] != 3} {
            error "flow: a $type path at $corner has [expr {[llength $lines] / 3}] slack lines, not one"
        }
        lassign $lines -> slack verdict
        if {![string is double -strict $slack]} {
            error "flow: slack '$slack' of a $type path at $corner is not a number"
        }
        if {($verdict eq "VIOLATED") != [string match -* $slack]} {
            error "flow: slack $slack of a $type path at $corner is marked $verdict"
        }
        if {![dict exists $found $type $corner] || $slack < [dict get $found $type $corner]} {
            dict set found $type $corner $slack
        }
    }
    return $found
}

# worst setup and hold slack over the given corners, each of which must be reported
proc flow::worst_slacks {text corners} {
    set found [path_slacks $text]
    set worst {}
    foreach type {max min} {
        set reported [dict get $found $type]
        foreach corner [dict keys $reported] {
            if {$corner ni $corners} {
                error "flow: the timing report has a $type path at corner $corner, which is not one of $corners"
            }
        }
        set slacks {}
        foreach corner $corners {
            if {![dict exists $reported $corner]} {
                error "flow: the timing report has no $type path at corner $corner"
            }
            lappend slacks [dict get $reported $corner]
        }
        lappend worst [tcl::mathfunc::min {*}$slacks]
    }
    return $worst
}

# final count of the detailed router's violations plus the antenna check after it
proc flow::route_violations {text} {
    set drc [regexp -all -inline -line {Number of violations = (\d+)\.\s*$} $text]
    if {![llength $drc]} {
        error "flow: the route log has no violation count from the detailed router"
    }
    set antenna [regexp -all -inline -line {\[INFO ANT-\d+\] Found (\d+) net violations\.\s*$} $text]
    if {![llength $antenna]} {
        error "flow: the route log has no antenna check"
    }
    expr {[lindex $drc end] + [lindex $antenna end]}
}

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set tail [lrange [split [string trimright [read_text $log]] \n] end-19 end]
        error "flow: '[join $command]' failed ($message), see $log\n[join $tail \n]"
    }
}

proc flow::main {} {
    variable corners
    variable platform
    variable design

    set root [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work

    # abc hangs on a long TMPDIR
    set ::env(TMPDIR) /tmp
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1]

    set start [clock seconds]
    run [list {*}$make finish] [file join $work flow.log]
    run [list {*}$make run RUN_SCRIPT=[file join $root flow sta.tcl] RUN_LOG_NAME_STEM=7_sta] [file join $work sta.log]
    puts "flow: [expr {[clock seconds] - $start}] s from synthesis to final timing"

    set reports [file join $work reports $platform $design base]
    set logs [file join $work logs $platform $design base]
    lassign [worst_slacks [read_text [file join $reports cal_fsm_timing.rpt]] $corners] setup hold
    set violations [route_violations [read_text [file join $logs 5_2_route.log]]]

    puts [format "setup_slack_ns = %.3f" $setup]
    puts [format "hold_slack_ns = %.3f" $hold]
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
