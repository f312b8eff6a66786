source [file join [file dirname [info script]] figures.tcl]

namespace eval bit4 {
    variable nominal_hz 2.85e6
    variable target_ns 250.0
}

# the channel bench's code and peaking time at one moved tone, and the peaking time scaled back
# to the nominal tone, which would be 250 ns with no quantization
proc bit4::figures {values tone_hz} {
    variable nominal_hz
    variable target_ns
    if {![string is double -strict $tone_hz] || $tone_hz <= 0} {
        error "bit4: the tone frequency '$tone_hz' is not a positive number"
    }
    set found [dict create]
    foreach row {tpeak code_range} {
        if {![dict exists $values $row]} {
            error "bit4: the channel run gave no $row"
        }
        set entries [lindex [dict get $values $row] 2]
        if {[llength $entries] != 2} {
            error "bit4: the channel run gave [expr {[llength $entries] / 2}] values of $row, not one"
        }
        dict set found $row [lindex $entries 1]
    }
    set scaled [expr {[dict get $found tpeak] * $tone_hz / $nominal_hz}]
    return [dict create code [expr {int([dict get $found code_range])}] tpeak_ns [dict get $found tpeak] \
        scaled_ns $scaled error_pct [expr {100.0 * ($scaled / $target_ns - 1.0)}]]
}

proc bit4::record {values_path tone_hz run output} {
    set figures [figures [figures::read_values $values_path] $tone_hz]
    set lines [list "# Peaking time at the bit-4 transition" "" \
        "The channel bench ran at tt with the tone moved to [format %.4g [expr {$tone_hz / 1e6}]] MHz, so that the drawn core's" \
        "quadrature falls just under code 16 with the half unit off, where a search crosses the bit-4" \
        "transition. The peaking time scaled by the tone's ratio to [format %.4g [expr {$::bit4::nominal_hz / 1e6}]] MHz is what a part at the" \
        "nominal tone would have with its quadrature at that point of its banks. Written by" \
        "scripts/bit4.tcl (make bit4) from $run, the extracted core." "" \
        "| Figure | Value |" "|---|---|" \
        "| tone (MHz) | [format %.4g [expr {$tone_hz / 1e6}]] |" \
        "| code | [dict get $figures code] |" \
        "| peaking time (ns) | [format %.1f [dict get $figures tpeak_ns]] |" \
        "| peaking time at [format %.4g [expr {$::bit4::nominal_hz / 1e6}]] MHz (ns) | [format %.1f [dict get $figures scaled_ns]] |" \
        "| error against 250 ns (%) | [format %.2f [dict get $figures error_pct]] |"]
    set stream [open $output w]
    puts $stream [join $lines \n]
    close $stream
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/bit4.tcl VALUES_CSV TONE_HZ RUN OUTPUT_MD"
        exit 2
    }
    if {[catch {bit4::record {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
