package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. scripts enc.tcl]

# a filter whose lag grows by 3 degrees a code and crosses 90 degrees at a given code
proc filter {crossing code} {
    expr {90.0 + 3.0 * ($code - $crossing)}
}

test lag-quarter {a quarter period behind reads 90 degrees} -body {
    format %.1f [enc::lag_degrees 0.0 [expr {-acos(-1) / 2}]]
} -result 90.0

test lag-inverted {an inverting section reads the same lag} -body {
    format %.1f [enc::lag_degrees [expr {acos(-1)}] [expr {acos(-1) / 2}]]
} -result 90.0

test lag-lead {a lead reads negative} -body {
    format %.1f [enc::lag_degrees 0.0 0.5]
} -result -28.6

test search-low {a crossing at 13.4 ends on the code below it} -body {
    enc::search {filter 13.4}
} -result 13

test search-high {a crossing at 13.9 also ends on 13, which the half unit rounds} -body {
    enc::search {filter 13.9}
} -result 13

test search-ends {crossings beyond the bank end at 0 and 31} -body {
    list [enc::search {filter -5}] [enc::search {filter 40}]
} -result {0 31}

test search-garbled {a trial that gives no number fails} -body {
    enc::search {apply {{code} {return none}}}
} -returnCodes error -match glob -result {*not a phase*}

proc gates {code half} {
    set volts [dict create]
    foreach name {b4 b3 b2 b1 b0 bh} level [list {*}[split [format %05b $code] {}] $half] {
        dict set volts $name [expr {$level ? 3.3 : 0.0}]
        dict set volts ${name}n [expr {$level ? 0.0 : 3.3}]
    }
    return $volts
}

test gates-match {gates that hold the code pass} -body {
    enc::gates_match 13 1 [gates 13 1] 3.3
} -result 1

test gates-other-code {gates of another code fail} -body {
    list [enc::gates_match 13 1 [gates 12 1] 3.3] [enc::gates_match 13 1 [gates 13 0] 3.3] [enc::gates_match 0 1 [gates 13 1] 3.3]
} -result {0 0 0}

test gates-zero {gates all at zero, as with no logic, fail} -body {
    set volts [dict create]
    foreach name {b4 b3 b2 b1 b0 bh b4n b3n b2n b1n b0n bhn} {
        dict set volts $name 0.0
    }
    enc::gates_match 13 1 $volts 3.3
} -result 0

test gates-missing {a missing line fails} -body {
    enc::gates_match 13 1 [dict remove [gates 13 1] b2n] 3.3
} -returnCodes error -match glob -result {*b2n*}

test electrons-known {1 mV of noise against 100 mV for 20 fC} -body {
    format %.1f [enc::electrons 1e-3 0.1 20.0]
} -result 1248.3

test electrons-double {twice the peak halves the charge} -body {
    format %.1f [enc::electrons 1e-3 0.2 20.0]
} -result 624.2

test electrons-no-peak {a negative peak fails} -body {
    enc::electrons 1e-3 -0.1 20.0
} -returnCodes error -match glob -result {*no positive peak*}

set cases [file join [file dirname [file normalize [info script]]] .. cases]

# ascii noise spectra in ngspice's raw layout, written here for the reader's tests:
# six vectors, three points declared, each point given as a list of six values
proc rawfile {name points} {
    set text "Title: * noise\nDate: test\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: 6\nNo. Points: 3\nVariables:\n"
    set index 0
    foreach {vector kind} {frequency {frequency grid=3} onoise_spectrum voltage-density \
            onoise_dleak voltage-density onoise_dleak_id voltage-density \
            onoise_n.xdut.xcsa.xm_input.nsg13_hv_pmos voltage-density \
            onoise_n.xdut.xcsa.xm_input.nsg13_hv_pmos_flicker voltage-density} {
        append text "\t$index\t$vector\t$kind\n"
        incr index
    }
    append text "Values:\n"
    set index 0
    foreach point $points {
        append text " $index\t[lindex $point 0]\n"
        foreach value [lrange $point 1 end] {append text "\t$value\n"}
        incr index
    }
    tcltest::makeFile $text $name $::rawdir
}
set rawdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] enc-test-[pid]]
file mkdir $rawdir
set point {3.0e+00 2.0e+00 2.0e+00 1.0e+00 5.0e-01}
set noise_small [rawfile noise_small.raw [list [list 0.0 {*}$point] [list 1.0 {*}$point] [list 2.0 {*}$point]]]
set noise_short [rawfile noise_short.raw [list [list 0.0 {*}$point] [list 1.0 {*}$point]]]
set noise_garbled [rawfile noise_garbled.raw [list [list 0.0 {*}$point] \
    [list 1.0 3.0e+00 2.0e+00 nan? 1.0e+00 5.0e-01] [list 2.0 {*}$point]]]

test raw-read {three vectors of three points} -body {
    set spectra [enc::read_raw $noise_small]
    list [lsort [dict keys $spectra]] [lmap f [dict get $spectra frequency] {format %.1f $f}]
} -result {{frequency onoise_dleak onoise_dleak_id onoise_n.xdut.xcsa.xm_input.nsg13_hv_pmos onoise_n.xdut.xcsa.xm_input.nsg13_hv_pmos_flicker onoise_spectrum} {0.0 1.0 2.0}}

test raw-short {a raw file that stops early fails} -body {
    enc::read_raw $noise_short
} -returnCodes error -match glob -result {*not 6 vectors of 3 points*}

test raw-garbled {a word among the values fails} -body {
    enc::read_raw $noise_garbled
} -returnCodes error -match glob -result {*is not a number*}

test raw-missing {a missing raw file fails} -body {
    enc::read_raw [file join $cases nothing.raw]
} -returnCodes error -match glob -result {*no noise spectra*}

test integrate-flat {1 V/rtHz flat from 0 to 2 Hz is sqrt(2) V} -body {
    format %.4f [enc::integrate {0.0 1.0 2.0} {1.0 1.0 1.0}]
} -result 1.4142

test integrate-rising {a density rising from 0 to 2 over 1 Hz gives sqrt(2) V, not sqrt(4/3)} -body {
    format %.4f [enc::integrate {0.0 1.0} {0.0 2.0}]
} -result 1.4142

test integrate-order {falling frequencies fail} -body {
    enc::integrate {2.0 1.0} {1.0 1.0}
} -returnCodes error -match glob -result {*do not rise*}

test devices-parts {device totals stay, their parts go} -body {
    set devices [enc::device_noise [enc::read_raw $noise_small]]
    lmap name [lsort [dict keys $devices]] {list $name [format %.3f [dict get $devices $name]]}
} -result {{dleak 2.828} {n.xdut.xcsa.xm_input.nsg13_hv_pmos 1.414}}

test devices-none {spectra with no device fail} -body {
    enc::device_noise [dict create frequency {0.0 1.0} onoise_spectrum {1.0 1.0}]
} -returnCodes error -match glob -result {*name no device*}

set listing [dict create n.xdut.xcsa.xm_input.nsg13_hv_pmos 3.0e-04 dleak 3.0e-04 \
    n.xdut.xcrp.xload.xm1.nsg13_hv_nmos 2.0e-04 n.xdut.xcsa.xm_load.nsg13_hv_pmos 1.0e-04]

test blocks {blocks from instance names} -body {
    list [enc::block_of n.xdut.xcsa.xm_input.nsg13_hv_pmos] [enc::block_of n.xdut.xcore.xbiqp.xin.xm1.nsg13_hv_nmos] [enc::block_of dleak]
} -result {csa core detector}

test budget-lines {shares of 1000 e- by the power of each line} -body {
    set lines [enc::budget_lines $listing 1000.0]
    lmap line {input csa leakage after} {format %.1f [dict get $lines $line]}
} -result {625.5 208.5 625.5 417.0}

test budget-lines-order {the same devices listed in the other order give the same lines} -body {
    set devices [dict create n.xdut.xcsa.xm_load.nsg13_hv_pmos 1.0e-04 n.xdut.xcrp.xload.xm1.nsg13_hv_nmos 2.0e-04 \
        n.xdut.xcsa.xm_input.nsg13_hv_pmos 3.0e-04 dleak 3.0e-04]
    set lines [enc::budget_lines $devices 1000.0]
    lmap line {input csa leakage after} {format %.1f [dict get $lines $line]}
} -result {625.5 208.5 625.5 417.0}

test roles {roles of the shaper's transconductor devices, none outside the shaper} -body {
    lmap name {n.xdut.xcrp.xload.xm1.nsg13_hv_nmos n.xdut.xbiq1n.xint.xm2.nsg13_hv_nmos n.xdut.xcore.xbiqp.xin.xm6.nsg13_hv_pmos
        n.xdut.xbiq1p.xloss.xm4.nsg13_hv_pmos n.xdut.xcore.xsum.xin.xr_shift.nr1 n.xdut.xcrn.xload.xm3.nsg13_hv_nmos
        n.xdut.xcsa.xm_input.nsg13_hv_pmos dleak} {enc::role_of $name}
} -result {triode triode source av_loop av_loop other {} {}}

set shaper [dict create n.xdut.xcrp.xload.xm1.nsg13_hv_nmos 3.0e-04 n.xdut.xcrp.xload.xm6.nsg13_hv_pmos 4.0e-04 \
    n.xdut.xbiq1p.xint.xm5.nsg13_hv_nmos 1.0e-04 n.xdut.xcsa.xm_input.nsg13_hv_pmos 5.0e-04]

test role-shares {shares of the whole noise power by role, devices of no role left out} -body {
    set shares [enc::shares_by $shaper enc::role_of]
    lmap role {av_loop source triode} {format %.2f [dict get $shares $role]}
} -result {1.96 31.37 17.65}

test role-shares-order {the same devices in the other order give the same shares} -body {
    set reversed [dict create]
    foreach name [lreverse [dict keys $shaper]] {
        dict set reversed $name [dict get $shaper $name]
    }
    set shares [enc::shares_by $reversed enc::role_of]
    list [dict keys $shares] [lmap role {av_loop source triode} {format %.2f [dict get $shares $role]}]
} -result {{av_loop source triode} {1.96 31.37 17.65}}

test block-shares {shares by block add up to the whole} -body {
    set shares [enc::shares_by $shaper enc::block_of]
    list [format %.2f [dict get $shares crp]] [format %.2f [tcl::mathop::+ {*}[dict values $shares]]]
} -result {49.02 100.00}

test shares-silent {devices that carry no noise fail} -body {
    enc::shares_by [dict create n.xdut.xcrp.xload.xm1.nsg13_hv_nmos 0.0] enc::role_of
} -returnCodes error -match glob -result {*carry no noise*}

set extracted_core {.subckt core inp inn tone outp outn sum sumref vp vn vtune vdd vss
X0 vtune xbiqp_xint_x xbiqp_xint_drive vtune sg13_hv_pmos w=6u l=1u
X3 xbiqn_xinv_gate xbiqn_xinv_drive vss rhigh l=0.11m w=0.5u
X20 xbiqp_xinv_x outp vss vss sg13_hv_nmos w=0.6u l=8u
X22 vss outn xsum_xin_x vss sg13_hv_nmos w=0.5u l=12u
X24 xref_xload_gate xref_vp_quiet vdd vdd sg13_hv_pmos w=2.3u l=4u
X26 vdd vp outp vdd sg13_hv_pmos w=8.96u l=4u
X27 xbiqp_xin_x xbiqp_xin_gate xbiqp_a vss sg13_hv_nmos w=3.32u l=0.5u
X29 xbiqp_a xbiqp_xca_p4 cap_cmim l=2.58u w=2.58u
X30 xbiqp_xswitch vss vss vss sg13_hv_nmos w=2u l=0.5u
.ends
.subckt other a b
X0 a b vss vss sg13_hv_nmos w=1u l=8u
.ends
}

test extracted-roles {roles of an extracted core's numbered devices from their nets} -body {
    set roles [enc::extracted_roles $extracted_core]
    lmap name {x0 x3 x20 x22 x24 x26 x27 x29 x30} {dict get $roles $name}
} -result {av_loop av_loop triode triode av_loop source av_loop other other}

test extracted-roles-core-only {devices of other subcircuits are left out} -body {
    dict size [enc::extracted_roles $extracted_core]
} -result 9

test extracted-role-of {a numbered device of the core takes its extracted role, others their names} -body {
    set roles [enc::extracted_roles $extracted_core]
    list [enc::role_in $roles n.xdut.xcore.x20.nsg13_hv_nmos] [enc::role_in $roles n.xdut.xcore.x26.nsg13_hv_pmos] \
        [enc::role_in $roles n.xdut.xcore.x99.nsg13_hv_pmos] [enc::role_in $roles n.xdut.xcrp.xload.xm6.nsg13_hv_pmos]
} -result {triode source other source}

file delete -force $rawdir
cleanupTests
