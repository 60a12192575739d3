package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frame.tcl]
source [file join $root benches charge.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-6 * abs($expected)}
}
customMatch near near

# couplings, against the sums in the case file's first line
test coupling-pieces {} -body {
    expr {[charge::coupling [frame::read_cell [case amp_couplings.spice] pixel_amp] IN OUT2] * 1e18}
} -match near -result 20.0

test coupling-order {} -body {
    expr {[charge::coupling [frame::read_cell [case amp_couplings.spice] pixel_amp] OUT2 IN] * 1e18}
} -match near -result 20.0

test coupling-other-pair {} -body {
    expr {[charge::coupling [frame::read_cell [case amp_couplings.spice] pixel_amp] IN OUT1] * 1e18}
} -match near -result 100.0

test coupling-none {} -body {
    charge::coupling [frame::read_cell [case amp_couplings.spice] pixel_amp] IN N2
} -result 0.0

test coupling-garbled {} -body {
    frame::read_cell [case amp_bad_cap.spice] pixel_amp
} -returnCodes error -match glob -result {*amp_bad_cap.spice:3: cannot read the value lots}

test coupling-missing-file {} -body {
    frame::read_cell [case no_such.spice] pixel_amp
} -returnCodes error -match glob -result {frame: cannot read netlist *}

# values
test farads-suffixes {} -body {
    lmap word {2.5f 3a 1p 4e-15 2fF 1meg 7} expected {2.5e-15 3e-18 1e-12 4e-15 2e-15 1e6 7} {
        expr {abs([frame::farads $word] / $expected - 1) < 1e-12}
    }
} -result {1 1 1 1 1 1 1}

test farads-garbled {} -body {
    list [frame::farads x1] [frame::farads 1q]
} -result {{} {}}

# gains per electron: 50 mV for 50 e is 1 mV/e
proc rounded {gains} {
    dict map {name value} $gains {format %.6g $value}
}

test gains-linear {} -body {
    rounded [charge::gains {50 100} {-0.05 -0.10} 1us]
} -result {50e_1us 1 100e_1us 1}

test gains-second-smaller {} -body {
    rounded [charge::gains {50 100} {-0.05 -0.07} end]
} -result {50e_end 1 100e_end 0.4}

test gains-second-larger {} -body {
    rounded [charge::gains {50 100} {-0.02 -0.07} end]
} -result {50e_end 0.4 100e_end 1}

test gains-wrong-sense {} -body {
    rounded [charge::gains {50} {0.01} 1us]
} -result {50e_1us -0.2}

test gains-counts-not-rising {} -body {
    charge::gains {100 50} {-0.1 -0.05} 1us
} -returnCodes error -result {charge: electron counts must rise, not 100 then 50}

test gains-missing-change {} -body {
    charge::gains {50 100} {-0.05} 1us
} -returnCodes error -result {charge: 2 counts but 1 OUT2 changes}

# smallest gain
test smallest-first {} -body {
    charge::smallest {a 0.5 b 1.0}
} -result {a 0.5}

test smallest-second {} -body {
    charge::smallest {a 1.0 b 0.5}
} -result {b 0.5}

test smallest-wrong-sense {} -body {
    charge::smallest {a 1.0 b -0.2}
} -result {b -0.2}

test smallest-empty {} -body {
    charge::smallest {}
} -returnCodes error -result {charge: no gains to compare}

# decay of a difference, exp(-t / 10 us) from 0, read from 2 us
test decay-exponential {} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        lappend times [expr {$step * 1e-8}]
        lappend values [expr {-0.1 * exp(-$step * 1e-8 / 10e-6)}]
    }
    expr {abs([charge::decay_time $times $values 2e-6] / 10e-6 - 1) < 2e-3}
} -result 1

test decay-never {} -body {
    charge::decay_time {0 1 2 3} {1.0 1.0 0.9 0.8} 1
} -result 2

cleanupTests
