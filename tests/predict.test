package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer predict.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# one figure each way round the 20 % limit, at tt unless a corner is given
proc compared {predicted simulated {listed {}} {corner tt}} {
    predict::compare [dict create $corner:MLD1.gds $predicted] [dict create $corner:MLD1.gds $simulated] $listed
}

test compare-inside {} -body {
    lassign [compared 1.19e-6 1e-6] lines failures
    list [llength $failures] [string match *met [lindex $lines 0]]
} -result {0 1}

test compare-just-above {a prediction 20.1 % high misses} -body {
    lassign [compared 1.201e-6 1e-6] lines failures
    set failures
} -result {{predict: unlisted miss tt:MLD1.gds: predicted 1.201e-06, simulated 1e-06 (+20.1 %)}}

test compare-just-below {a prediction 20.1 % low misses} -body {
    lassign [compared 0.799e-6 1e-6] lines failures
    set failures
} -result {{predict: unlisted miss tt:MLD1.gds: predicted 7.99e-07, simulated 1e-06 (-20.1 %)}}

test compare-ss-hot-inside {} -body {
    lassign [compared 0.81e-6 1e-6 {} ss_hot] lines failures
    list [llength $failures] [string match {ss_hot:MLD1.gds *met} [lindex $lines 0]]
} -result {0 1}

test compare-ss-hot-just-above {a prediction 20.1 % high misses at ss_hot} -body {
    lassign [compared 1.201e-6 1e-6 {} ss_hot] lines failures
    set failures
} -result {{predict: unlisted miss ss_hot:MLD1.gds: predicted 1.201e-06, simulated 1e-06 (+20.1 %)}}

test compare-ff-cold-just-below {a prediction 20.1 % low misses at ff_cold} -body {
    lassign [compared 0.799e-6 1e-6 {} ff_cold] lines failures
    set failures
} -result {{predict: unlisted miss ff_cold:MLD1.gds: predicted 7.99e-07, simulated 1e-06 (-20.1 %)}}

test compare-negative-figure {the error is taken against the size of the simulated value} -body {
    lassign [compared -1.3e-6 -1e-6] lines failures
    llength $failures
} -result 1

test compare-listed-miss {a listed miss is printed and does not fail} -body {
    lassign [compared 2e-6 1e-6 tt:MLD1.gds] lines failures
    list [llength $failures] [string match {*listed miss} [lindex $lines 0]]
} -result {0 1}

test compare-listed-other-corner {a miss listed at one corner is not listed at another} -body {
    lassign [predict::compare {tt:MLD1.gds 2e-6 ss_hot:MLD1.gds 2e-6} {tt:MLD1.gds 1e-6 ss_hot:MLD1.gds 1e-6} \
        tt:MLD1.gds] lines failures
    set failures
} -result {{predict: unlisted miss ss_hot:MLD1.gds: predicted 2e-06, simulated 1e-06 (+100.0 %)}}

test compare-listed-met {a listed miss that is met now fails} -body {
    lassign [compared 1.05e-6 1e-6 tt:MLD1.gds] lines failures
    set failures
} -result {{predict: listed miss tt:MLD1.gds is met now (+5.0 %); take sizer:predict:tt:MLD1.gds off signoff/pending}}

test compare-printed-only {VGS, VDS, vdsat and the current are printed, not held to the limit} -body {
    lassign [predict::compare {tt:MIN1.vgs 0.6 tt:MIN1.vds 0.1 tt:MIN1.id 1e-6} \
        {tt:MIN1.vgs 0.4 tt:MIN1.vds 0.3 tt:MIN1.id 3e-6} {}] lines failures
    list [llength $failures] [lmap line $lines {string match {*printed} $line}]
} -result {0 {1 1 1}}

test compare-in-order {figures are reported in the order of the prediction} -body {
    lassign [predict::compare {tt:MLD1.gds 1e-6 ss_hot:MIN1.gm 1e-5 ff_cold:MCAS1.gds 1e-6} \
        {tt:MLD1.gds 1e-6 ss_hot:MIN1.gm 1e-5 ff_cold:MCAS1.gds 1e-6} {}] lines
    lmap line $lines {lindex $line 0}
} -result {tt:MLD1.gds ss_hot:MIN1.gm ff_cold:MCAS1.gds}

test compare-unknown-listed {a pending row for a figure the check has not is an error} -body {
    lassign [compared 1e-6 1e-6 tt:MIN3.gm] lines failures
    set failures
} -result {{predict: signoff/pending lists sizer:predict:tt:MIN3.gm, which is not a figure of the check}}

test compare-unknown-corner {a pending row at a corner the check does not run is an error} -body {
    lassign [predict::compare {tt:MLD1.gds 1e-6 ss_hot:MLD1.gds 1e-6} {tt:MLD1.gds 1e-6 ss_hot:MLD1.gds 1e-6} \
        ss_cold:MLD1.gds] lines failures
    set failures
} -result {{predict: signoff/pending lists sizer:predict:ss_cold:MLD1.gds, at corner ss_cold, which the check does not run (tt, ss_hot)}}

test compare-listed-without-corner {a pending row in the form before the corners is an error} -body {
    lassign [compared 2e-6 1e-6 MLD1.gds] lines failures
    set failures
} -result {{predict: unlisted miss tt:MLD1.gds: predicted 2e-06, simulated 1e-06 (+100.0 %)} {predict: signoff/pending lists sizer:predict:MLD1.gds, which names no corner (sizer:predict:CORNER:DEVICE.FIGURE)}}

test compare-missing-figure {} -body {
    predict::compare {tt:MIN1.gm 1e-5} {tt:MIN1.gds 1e-6} {}
} -returnCodes error -result {predict: the simulation gives no tt:MIN1.gm}

test compare-zero {} -body {
    predict::compare {tt:MIN1.gm 1e-5} {tt:MIN1.gm 0} {}
} -returnCodes error -result {predict: the simulation gives zero for tt:MIN1.gm}

test keyed {} -body {
    predict::keyed ss_hot {MLD1.gm 2 MIN1.gm 1}
} -result {ss_hot:MIN1.gm 1 ss_hot:MLD1.gm 2}

# files

test read-op {the last row of the transient is the end of the frame} -body {
    set op [predict::read_op [case predict_op.txt]]
    list [dict size $op] [format %.4g [dict get $op MIN1.gm]] [format %.4g [dict get $op MLD2.vdsat]] \
        [format %.4g [dict get $op MIN1.vds]] [format %.4g [dict get $op MIN1.id]]
} -result {36 0.0001123 0.162 0.1992 5.571e-06}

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
} -result {tt:MLD1.gds ss_hot:MIN2.gm}

test listed-missing {} -body {
    predict::listed [case no_such_pending]
} -returnCodes error -match glob -result {cannot read the pending list *}

# signoff's corners

test corners-from-limits {the check runs signoff's three locked corners} -body {
    lmap corner [predict::corners $predict::limits] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
            [dict get $corner cap]
    }
} -result {{tt tt 27 1.2 typ} {ss_hot ss 125 1.08 wcs} {ff_cold ff -40 1.32 bcs}}

test corners-no-vdd {} -body {
    predict::corners [case predict_limits_no_vdd.toml]
} -returnCodes error -match glob -result {predict: *predict_limits_no_vdd.toml:9: the corner has no vdd}

test corners-key-twice {} -body {
    predict::corners [case predict_limits_vdd_twice.toml]
} -returnCodes error -match glob -result {predict: *predict_limits_vdd_twice.toml:8: the corner gives vdd 2 times}

test corners-garbled-value {} -body {
    predict::corners [case predict_limits_garbled.toml]
} -returnCodes error -match glob -result {predict: *predict_limits_garbled.toml:5: cannot read this line of a corner: process = "tt" "ss"}

test corners-missing-file {} -body {
    predict::corners [case no_such_limits.toml]
} -returnCodes error -match glob -result {predict: cannot read the limits file *}

test header-at-ss-hot {the frame's header at ss_hot is signoff's process, capacitor, temperature and supply} -body {
    set place [file join $root build unit predict_header]
    file delete -force $place
    set corner [lindex [predict::corners $predict::limits] 1]
    frame::outside_signoff $place [file join $root build pixel_amp.spice] $corner
    set text [spice::read_text [file join $place header.spice]]
    lmap line [split [string trim $text] \n] {lindex [split $line] end}
} -result {ss_hot mos_ss cap_wcs gmin=1e-15 125 vdd=1.08}

test header-default-tt {} -body {
    set place [file join $root build unit predict_header]
    file delete -force $place
    frame::outside_signoff $place [file join $root build pixel_amp.spice]
    set text [spice::read_text [file join $place header.spice]]
    lmap line [split [string trim $text] \n] {lindex [split $line] end}
} -result {tt mos_tt cap_typ gmin=1e-15 27 vdd=1.2}

# the sizes file's blocks

test block-missing-corner {a sizes file without a corner's prediction fails the check} -body {
    sizes::load [case predict_no_ff_cold.sizes]
    predict::block [lindex [predict::corners $predict::limits] 2]
} -returnCodes error -result {predict: the sizes file has no prediction at ff_cold; rerun make sizes}

test block-other-temperature {} -body {
    sizes::load [case predict_ss_at_27.sizes]
    predict::block [lindex [predict::corners $predict::limits] 1]
} -returnCodes error -result {predict: the sizes file predicts ss_hot at ss.27 and 1.08 V, where signoff runs it at ss.125 and 1.08 V}

test block-found {} -body {
    sizes::load [case predict_ss_at_27.sizes]
    predict::block [lindex [predict::corners $predict::limits] 2]
} -result ff.-40

test run-missing-corner {the check stops on a missing corner before any lookup or run} -body {
    predict::run [case predict_no_ff_cold.sizes] [file join $root build tables] [file join $root build pixel_amp.spice] \
        [case predict_pending.txt] [file join $root build unit predict_run]
} -returnCodes error -result {predict: the sizes file has no prediction at ff_cold; rerun make sizes}

test run-garbled-value {a garbled figure in a corner's table fails the check} -body {
    predict::run [case sizes_corner_garbled.sizes] [file join $root build tables] [file join $root build pixel_amp.spice] \
        [case predict_pending.txt] [file join $root build unit predict_run]
} -returnCodes error -match glob -result {sizes: *sizes_corner_garbled.sizes:10: MIN1 gm at ss_hot is not a number: lots}

test expected-follows-sizes-file {the recomputed prediction is the one the sizer wrote, at each corner} -body {
    sizes::load [file join $root design pixel_amp.sizes]
    set off {}
    foreach corner [sizes::corners] {
        set expected [predict::expected [file join $root build tables] $corner]
        foreach name {MIN1 MCAS1 MLD1 MIN2 MCAS2 MLD2} {
            foreach {figure scale} {gm 1e6 gds 1e6 vgs 1 vdsat 1 vds 1 id 1e6} {
                set written [sizes::predicted $corner $name $figure]
                set value [expr {[dict get $expected $name.$figure] * $scale}]
                if {abs($value - $written) > 0.001 * abs($written)} {
                    lappend off "$corner:$name.$figure $written $value"
                }
            }
        }
        foreach {stage name} {1 MIN1 2 MIN2} {
            set written [sizes::predicted $corner $name gain]
            set value [dict get $expected stage$stage.gain]
            if {abs($value - $written) > 0.001 * abs($written)} {
                lappend off "$corner:stage$stage.gain $written $value"
            }
        }
    }
    list [sizes::corners] $off
} -result {{tt ss_hot ff_cold} {}}

cleanupTests
