package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer predict.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# one figure each way round the 20 % limit
proc compared {predicted simulated {listed {}}} {
    predict::compare [dict create MLD1.gds $predicted] [dict create MLD1.gds $simulated] $listed
}

test compare-inside {} -body {
    lassign [compared 1.19e-6 1e-6] lines failures
    list [llength $failures] [string match *met [lindex $lines 0]]
} -result {0 1}

test compare-just-above {a prediction 20.1 % high misses} -body {
    lassign [compared 1.201e-6 1e-6] lines failures
    set failures
} -result {{predict: unlisted miss MLD1.gds: predicted 1.201e-06, simulated 1e-06 (+20.1 %)}}

test compare-just-below {a prediction 20.1 % low misses} -body {
    lassign [compared 0.799e-6 1e-6] lines failures
    set failures
} -result {{predict: unlisted miss MLD1.gds: predicted 7.99e-07, simulated 1e-06 (-20.1 %)}}

test compare-negative-figure {the error is taken against the size of the simulated value} -body {
    lassign [compared -1.3e-6 -1e-6] lines failures
    llength $failures
} -result 1

test compare-listed-miss {a listed miss is printed and does not fail} -body {
    lassign [compared 2e-6 1e-6 MLD1.gds] lines failures
    list [llength $failures] [string match {*listed miss} [lindex $lines 0]]
} -result {0 1}

test compare-listed-met {a listed miss that is met now fails} -body {
    lassign [compared 1.05e-6 1e-6 MLD1.gds] lines failures
    set failures
} -result {{predict: listed miss MLD1.gds is met now (+5.0 %); take sizer:predict:MLD1.gds off signoff/pending}}

test compare-printed-only {VGS and vdsat are printed, not held to the limit} -body {
    lassign [predict::compare {MIN1.vgs 0.6} {MIN1.vgs 0.4} {}] lines failures
    list [llength $failures] [string match {*printed} [lindex $lines 0]]
} -result {0 1}

test compare-unknown-listed {a pending row for a figure the check has not is an error} -body {
    lassign [compared 1e-6 1e-6 MIN3.gm] lines failures
    set failures
} -result {{predict: signoff/pending lists sizer:predict:MIN3.gm, which is not a figure of the check}}

test compare-missing-figure {} -body {
    predict::compare {MIN1.gm 1e-5} {MIN1.gds 1e-6} {}
} -returnCodes error -result {predict: the simulation gives no MIN1.gm}

test compare-zero {} -body {
    predict::compare {MIN1.gm 1e-5} {MIN1.gm 0} {}
} -returnCodes error -result {predict: the simulation gives zero for MIN1.gm}

# files

test read-op {the last row of the transient is the end of the frame} -body {
    set op [predict::read_op [case predict_op.txt]]
    list [dict size $op] [format %.4g [dict get $op MIN1.gm]] [format %.4g [dict get $op MLD2.vdsat]]
} -result {24 0.0001123 0.162}

test read-op-missing {} -body {
    predict::read_op [case no_such_op.txt]
} -returnCodes error -match glob -result {measure: *no_such_op.txt does not exist}

test read-op-garbled {} -body {
    predict::read_op [case predict_op_garbled.txt]
} -returnCodes error -match glob -result {measure: *:3: * is not a number: garbled}

test read-gains {} -body {
    set gains [predict::read_gains [case predict_gain.txt]]
    list [format %.4g [dict get $gains stage1.gain]] [format %.4g [dict get $gains stage2.gain]]
} -result {103.1 12.16}

test read-gains-missing {} -body {
    predict::read_gains [case no_such_gain.txt]
} -returnCodes error -match glob -result {measure: *no_such_gain.txt does not exist}

test listed-rows {} -body {
    predict::listed [case predict_pending.txt]
} -result {MLD1.gds MIN2.gm}

test listed-missing {} -body {
    predict::listed [case no_such_pending]
} -returnCodes error -match glob -result {cannot read the pending list *}

test expected-follows-sizes-file {the recomputed prediction is the one the sizer wrote} -body {
    sizes::load [file join $root design pixel_amp.sizes]
    set expected [predict::expected [file join $root build tables]]
    set off {}
    foreach name {MIN1 MCAS1 MLD1 MIN2 MCAS2 MLD2} {
        foreach {figure scale} {gm 1e6 gds 1e6 vgs 1 vdsat 1} {
            set written [sizes::get $name $figure]
            set value [expr {[dict get $expected $name.$figure] * $scale}]
            if {abs($value - $written) > 0.001 * abs($written)} {
                lappend off "$name.$figure $written $value"
            }
        }
    }
    set off
} -result {}

cleanupTests
