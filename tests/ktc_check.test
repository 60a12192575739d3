package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set env_names [array names ::env]
source [file join $root benches ktc_check.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# The frozen part of VB1 against sqrt(n kT / (2 C_str (1 + A))) at tt on the schematic of
# the paper's cell, where the diode's channel noise sets it, over the band of the .noise.
# With the delayed hold the hold MHD1's part dominates, which the formula does not describe.
test hand-value-vb1 {within 25 %, with A the gain from VB1 to OUT1 in the loop} -body {
    set frame::sizes_path [file join $root runs paper_cell pixel_amp.sizes]
    set result [ktc_check::run [file join $root build unit ktc_check] [file join $root runs paper_cell pixel_amp.spice]]
    set frame::sizes_path [file join $root design pixel_amp.sizes]
    set ratio [dict get $result ratio]
    expr {$ratio > 0.75 && $ratio < 1.25 ? "inside" : "ratio $ratio"}
} -result inside

test totals-in-quadrature {each node's total is the quadrature sum of its printed parts within 1 %} -body {
    set off {}
    foreach node {vb1 vb2} {
        set total [dict get $result ${node}_total]
        set sum [dict get $result ${node}_quadrature]
        if {abs($sum - $total) > 0.01 * $total} {
            lappend off "$node $total against $sum"
        }
    }
    set off
} -result {}

# reading the summary and the check lines
set summary [spice::read_text [case ktc_summary.txt]]

test quadrature-parts {} -body {
    lassign [ktc_check::quadrature $summary vb2] total sum count
    list $total [format %.4g $sum] $count
} -result {4.785552e-04 2.236e-05 2}

test quadrature-resistor-thermal {} -body {
    regsub {(?n)^(onoise_total = 4.785552e-04)$} $summary \
        "\\1\nonoise_total_rhold_vb2 = 3.000000e-05\nonoise_total_rhold_vb2_thermal = 3.000000e-05" text
    lassign [ktc_check::quadrature $text vb2] total sum count
    list [format %.4g $sum] $count
} -result {3.742e-05 3}

test quadrature-extracted-wire {a wire of the extracted cell is named by its instance path} -body {
    regsub {(?n)^(onoise_total = 4.785552e-04)$} $summary \
        "\\1\nonoise_total_r.xdut.rw174_thermal = 3.000000e-05" text
    lassign [ktc_check::quadrature $text vb2] total sum count
    list [format %.4g $sum] $count
} -result {3.742e-05 3}

test quadrature-no-total {} -body {
    regsub {(?n)^onoise_total = 4.785552e-04\n} $summary {} text
    ktc_check::quadrature $text vb2
} -returnCodes error -result {ktc_check: the vb2 summary has no total or no part}

test quadrature-no-summary {} -body {
    ktc_check::quadrature "frame vb1 0.52\n" vb1
} -returnCodes error -result {frame: the kT/C noise run printed no summary for vb1; ktc_check}

test quadrature-garbled {} -body {
    regsub {= 2.000000e-05} $summary {= 2.0e-05V} text
    ktc_check::quadrature $text vb2
} -returnCodes error -result {frame: a garbled line in the vb2 noise summary: onoise_total_n.xdut.x8.nsg13_lv_pmos = 2.0e-05V; ktc_check}

test read-check-line {} -body {
    ktc_check::read "check diode gm 3.47348E-09\ncheck gain 31.3\n" "diode gm"
} -result 3.47348E-09

test read-check-missing {} -body {
    ktc_check::read "check diode gm 3.47348E-09\n" gain
} -returnCodes error -result {ktc_check: the log has no gain}

test read-check-garbled {} -body {
    ktc_check::read "check gain 31.3dB\n" gain
} -returnCodes error -result {ktc_check: the log has no gain}

# a finished run's log, read again
proc logged {text} {
    set place [file join $::root build unit ktc_check_log]
    file delete -force $place
    file mkdir $place
    spice::write_text [file join $place ktc_noise.out] $text
    return [file join $place ktc_noise.out]
}

set flat [frame::read_cell [case amp_flat.spice] pixel_amp]
set free "ktc vb1 free 3.8E-06\nktc vb2 free 2E-06\n"

test summary-of-log {} -body {
    set result [ktc_check::summary [logged $free$summary] $flat]
    lmap name {vb1_lowest vb2_total vb2_quadrature vb2_frozen} {format %.4g [dict get $result $name]}
} -result {4.188e+04 0.0004786 2.236e-05 2.236e-05}

test summary-of-log-no-free-time {} -body {
    ktc_check::summary [logged $summary] $flat
} -returnCodes error -match glob -result {frame: the kT/C noise run printed no free time for vb1; see *ktc_noise.out}

test summary-of-log-free-time-past-draw {} -body {
    ktc_check::summary [logged "ktc vb1 free 3.8E-06\nktc vb2 free 2.1E-06\n$summary"] $flat
} -returnCodes error -result {frame: the free time of vb2, '2.1E-06' s, is not over 0 s and at most 2e-06 s}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR OMP_NUM_THREADS} {
    if {$name ni $env_names} {
        unset -nocomplain ::env($name)
    }
}

cleanupTests
