package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ac.tcl]

proc within {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}
customMatch tenth {within 0.001}

# a 3 kHz sine of the given amplitude on an offset and a drift, 50 points a cycle
proc sine {amplitude drift} {
    set times {}
    set values {}
    for {set index 0} {$index <= 300} {incr index} {
        set t [expr {$index / 150e3}]
        lappend times $t
        lappend values [expr {0.9 + $drift * $t + $amplitude * sin(2 * acos(-1) * 3e3 * $t + 0.4)}]
    }
    return [list $times $values]
}

test amplitude-plain {} -body {
    lassign [sine 2e-3 0] times values
    ac::amplitude $times $values 3e3 [expr {1 / 3e3}] 1
} -match tenth -result 2e-3

test amplitude-drift-removed {} -body {
    lassign [sine 2e-3 5.0] times values
    ac::amplitude $times $values 3e3 [expr {0.5 / 3e3}] 1
} -match tenth -result 2e-3

test amplitude-outside {} -body {
    lassign [sine 2e-3 0] times values
    ac::amplitude $times $values 3e3 [expr {5 / 3e3}] 2
} -returnCodes error -match glob -result {measure: window end * is outside the data *}

cleanupTests
