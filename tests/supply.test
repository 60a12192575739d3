package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frame.tcl]
source [file join $root benches supply.tcl]

proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 + 1e-6 * abs($expected)}
}
customMatch near near

# a ramp of 0.1 V per span with a 0.5 V fall at t = 2, read over a span of 1
proc ramp_with_step {fall} {
    set times {}
    set values {}
    for {set step 0} {$step <= 300} {incr step} {
        set t [expr {$step / 100.0}]
        lappend times $t
        lappend values [expr {0.1 * $t + ($t > 2.0 ? $fall : 0.0)}]
    }
    return [list $times $values]
}

test response-drift-removed {} -body {
    lassign [ramp_with_step -0.5] times values
    lindex [supply::response $times $values 2.0 1.0] 0
} -match near -result -0.5

test response-drift-reported {} -body {
    lassign [ramp_with_step -0.5] times values
    lindex [supply::response $times $values 2.0 1.0] 2
} -match near -result 0.1

test response-peak-negative-larger {} -body {
    set times {0 1 2 2.2 2.4 3}
    set values {0 0 0 0.2 -0.3 0}
    lindex [supply::response $times $values 2 1] 1
} -match near -result -0.3

test response-peak-positive-larger {} -body {
    set times {0 1 2 2.2 2.4 3}
    set values {0 0 0 -0.2 0.3 0}
    lindex [supply::response $times $values 2 1] 1
} -match near -result 0.3

test response-window-outside {} -body {
    lassign [ramp_with_step -0.5] times values
    supply::response $times $values 2.5 1.0
} -returnCodes error -match glob -result {*outside the data*}

cleanupTests
