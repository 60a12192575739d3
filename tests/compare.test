package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer compare.tcl]

proc leak {predicted simulated {listed {}}} {
    compare::figures [dict create tt:MLD1.ig $predicted] [dict create tt:MLD1.ig $simulated] $listed 0.1 \
        {ig id} sizer:leakage:
}

test compare-inside {} -body {
    lassign [leak 1.099e-12 1e-12] lines failures
    list [llength $failures] [string match *met [lindex $lines 0]]
} -result {0 1}

test compare-just-above {a figure 10.1 % high misses} -body {
    lindex [leak 1.101e-12 1e-12] 1
} -result {{leakage: unlisted miss tt:MLD1.ig: predicted 1.101e-12, simulated 1e-12 (+10.1 %)}}

test compare-just-below {a figure 10.1 % low misses} -body {
    lindex [leak 0.899e-12 1e-12] 1
} -result {{leakage: unlisted miss tt:MLD1.ig: predicted 8.99e-13, simulated 1e-12 (-10.1 %)}}

test compare-negative-reference {a gate current of either sense is compared by its own magnitude} -body {
    lindex [leak -1.2e-14 -1e-14] 1
} -result {{leakage: unlisted miss tt:MLD1.ig: predicted -1.2e-14, simulated -1e-14 (-20.0 %)}}

test compare-swapped-sense {a gate current of the wrong sense misses} -body {
    llength [lindex [leak 1e-14 -1e-14] 1]
} -result 1

test compare-listed-miss {} -body {
    lassign [leak 2e-12 1e-12 tt:MLD1.ig] lines failures
    list $failures [string match {*listed miss} [lindex $lines 0]]
} -result {{} 1}

test compare-listed-but-met {} -body {
    lindex [leak 1e-12 1e-12 tt:MLD1.ig] 1
} -result {{leakage: listed miss tt:MLD1.ig is met now (+0.0 %); take sizer:leakage:tt:MLD1.ig off signoff/pending}}

test compare-listed-unknown {} -body {
    lindex [leak 1e-12 1e-12 tt:MLD9.ig] 1
} -result {{leakage: signoff/pending lists sizer:leakage:tt:MLD9.ig, which is not a figure of the check}}

test compare-listed-other-corner {} -body {
    lindex [leak 1e-12 1e-12 ff_cold:MLD1.ig] 1
} -result {{leakage: signoff/pending lists sizer:leakage:ff_cold:MLD1.ig, at corner ff_cold, which the check does not run (tt)}}

test compare-listed-no-corner {} -body {
    lindex [leak 1e-12 1e-12 MLD1.ig] 1
} -result {{leakage: signoff/pending lists sizer:leakage:MLD1.ig, which names no corner (sizer:leakage:CORNER:DEVICE.FIGURE)}}

test compare-ungated-printed {} -body {
    lassign [compare::figures {tt:MIN1.vgs 0.7} {tt:MIN1.vgs 0.5} {} 0.1 {ig} sizer:leakage:] lines failures
    list $failures [string match *printed [lindex $lines 0]]
} -result {{} 1}

test compare-missing-simulation {} -body {
    compare::figures {tt:MLD1.ig 1e-12} {} {} 0.1 {ig} sizer:leakage:
} -returnCodes error -result {leakage: the simulation gives no tt:MLD1.ig}

test compare-garbled {} -body {
    leak 1e-12 nan
} -returnCodes error -result {leakage: tt:MLD1.ig is not a number: predicted 1e-12, simulated nan}

test compare-zero {} -body {
    leak 1e-12 0
} -returnCodes error -result {leakage: the simulation gives zero for tt:MLD1.ig}

cleanupTests
