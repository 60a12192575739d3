package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frame.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# netlist reading
test read-ports {} -body {
    lrange [dict get [frame::read_cell [case amp_flat.spice] pixel_amp] ports] 0 2
} -result {IN OUT1 OUT2}

test read-continuation {} -body {
    set cell [frame::read_cell [case amp_flat.spice] pixel_amp]
    llength [dict get $cell devices]
} -result 10

test read-no-cell {} -body {
    frame::read_cell [case amp_flat.spice] column_mux
} -returnCodes error -match glob -result {*has no subcircuit column_mux}

test read-missing-file {} -body {
    frame::read_cell [case no_such.spice] pixel_amp
} -returnCodes error -match glob -result {frame: cannot read netlist *}

test read-short-line {} -body {
    frame::read_cell [case amp_short_line.spice] pixel_amp
} -returnCodes error -match glob -result {*amp_short_line.spice:3: a transistor line needs four nets*}

test read-no-ends {} -body {
    frame::read_cell [case amp_open_subckt.spice] pixel_amp
} -returnCodes error -match glob -result {*has no .ends}

# amplifier transistors by their nets
test find-split-nets {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MCAS1
} -result x2

test find-swapped-drain {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MLD1
} -result x3

test find-two-pieces {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MLD2
} -result {x7 x9}

test find-diode-not-load {} -body {
    set found [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]]
    expr {"x4" in [concat {*}[dict values $found]] || "x8" in [concat {*}[dict values $found]]}
} -result 0

test find-missing-load {} -body {
    frame::find_amplifiers [frame::read_cell [case amp_no_load.spice] pixel_amp]
} -returnCodes error -result {frame: no nmos transistor with drain OUT1, gate VB1 and source VSS for MLD1}

# clock sequence
test gap-at-limit {} -body {
    frame::check_gap
} -result {}

test gap-just-past-limit {} -setup {
    set saved $frame::timing
    dict set frame::timing gap [expr {$frame::max_gap * 1.001}]
} -body {
    frame::check_gap
} -cleanup {
    set frame::timing $saved
} -returnCodes error -match glob -result {*exceeds the longest allowed*}

test edges-sequence {} -body {
    set edges [frame::edges]
    format "%.2f %.2f %.2f" [expr {[dict get $edges c1_release] * 1e6}] \
        [expr {[dict get $edges c2_fall] * 1e6}] [expr {[dict get $edges end] * 1e6}]
} -result {2.00 6.50 106.50}

test env-missing {} -setup {
    unset -nocomplain ::env(SIGNOFF_NO_SUCH)
} -body {
    frame::env SIGNOFF_NO_SUCH
} -returnCodes error -match glob -result {*SIGNOFF_NO_SUCH is not set*}

# holds and freeze
test freeze-unknown-mode {} -body {
    frame::freeze {in direct vb1 open vb2 dc in2 dc}
} -returnCodes error -result {frame: the hold of vb1 must be direct or dc}

test freeze-missing-mode {} -body {
    frame::freeze {in direct vb1 dc vb2 dc}
} -returnCodes error -result {frame: the hold of in2 must be direct or dc}

test freeze-modes {} -body {
    lsearch -all -inline -glob [frame::freeze {in direct vb1 dc vb2 dc in2 dc}] {alter r*}
} -result {{alter rhold_in resistance = 1} {alter rdc_vb1 resistance = 1e6} {alter rdc_vb2 resistance = 1e6} {alter rdc_in2 resistance = 1e6}}

test freeze-at-time {} -body {
    lindex [frame::freeze {in direct vb1 dc vb2 dc in2 dc} {} 5.8e-6] 1
} -result {meas tran frame_vb1 find v(vb1) at=5.8e-6}

test freeze-at-end {} -body {
    lrange [frame::freeze {in direct vb1 dc vb2 dc in2 dc}] 0 1
} -result {{let last = length(time) - 1} {let frame_in = v(in)[last]}}

# kT/C draw
test ktc-times {} -body {
    dict map {node t} [frame::ktc_times] {format %.2f [expr {$t * 1e6}]}
} -result {vb1 5.80 vb2 8.50}

test ktc-draw-charge {} -body {
    lsearch -inline -glob [frame::ktc_draw {vb1 1e-4 vb2 2e-6} {"" _50}] {BKTC_vb1_50 *}
} -match glob -result {BKTC_vb1_50 0 vb1_50*i = 1.750*e-5 * v(ktc_vb1) * v(ktc_window_vb1)}

test ktc-draw-first-step {} -body {
    lindex [frame::ktc_draw {vb1 1e-4 vb2 2e-6}] 0
} -result {VKTC_vb1 ktc_vb1 0 trrandom(2 1 0 1e-4 0)}

# a ramp of 1 V/s with a 100 uV step in the draw window
proc ramp_with_draw {step} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {5e-6 + $index * 1e-9}]
        lappend times $t
        lappend values [expr {0.5 + 1.0 * $t + ($t > 5.81e-6 ? $step : 0.0)}]
    }
    return [list $times $values]
}

test ktc-step-up {} -body {
    lassign [ramp_with_draw 1e-4] times values
    format %.3f [expr {[frame::ktc_step $times $values 5.8e-6] * 1e6}]
} -result 100.000

test ktc-step-down {} -body {
    lassign [ramp_with_draw -1e-4] times values
    format %.3f [expr {[frame::ktc_step $times $values 5.8e-6] * 1e6}]
} -result -100.000

test ktc-step-outside {} -body {
    lassign [ramp_with_draw 1e-4] times values
    frame::ktc_step $times $values 5.0e-6
} -returnCodes error -match glob -result {measure: time * is outside the data *}

cleanupTests
