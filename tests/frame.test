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

cleanupTests
