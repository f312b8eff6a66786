package require csv

namespace eval figures {}

# rows of a signoff values.csv (row,where,value,unit,netlist) as a dict of row name to
# {unit netlist {where value ...}}, in the file's order
proc figures::read_values {path} {
    if {![file readable $path]} {
        error "figures: no values at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "figures: $path does not start with the header row,where,value,unit,netlist"
    }
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "figures: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "figures: $path line $number holds '$value', not a number"
        }
        if {![dict exists $rows $row]} {
            dict set rows $row [list $unit $netlist {}]
        }
        set entry [dict get $rows $row]
        lset entry 2 [concat [lindex $entry 2] [list $where $value]]
        dict set rows $row $entry
    }
    if {[dict size $rows] == 0} {
        error "figures: $path holds no rows"
    }
    return $rows
}

# least, typical (tt) and greatest value of a row with where each extreme lies; mismatch samples
# (where not a corner) count as their own places
proc figures::spread {values} {
    set least ""
    set greatest ""
    set typical ""
    foreach {where value} $values {
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        if {$where eq "tt"} {
            set typical $value
        }
    }
    return [list $least $typical $greatest]
}

proc figures::number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

# markdown table: one line a row of the run
proc figures::table {rows} {
    set lines [list "| Row | Minimum | Typical (tt) | Maximum | Unit | Runs |" "|---|---|---|---|---|---|"]
    dict for {row entry} $rows {
        lassign $entry unit - values
        lassign [spread $values] least typical greatest
        lassign $least low low_where
        lassign $greatest high high_where
        set count [expr {[llength $values] / 2}]
        lappend lines [format "| %s | %s (%s) | %s | %s (%s) | %s | %d |" $row \
            [number $low] $low_where [number $typical] [number $high] $high_where $unit $count]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/figures.tcl VALUES_CSV"
        exit 2
    }
    if {[catch {puts [figures::table [figures::read_values [lindex $argv 0]]]} message]} {
        puts stderr $message
        exit 1
    }
}
