package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ac.tcl]

# a log as the ac bench's deck writes it, with the levels given
proc ac_log {frame op held {step {}}} {
    lassign $frame frame1 frame2
    lassign $op op1 op2
    lassign $held held1 held2
    set lines [list "frame out1 $frame1" "frame out2 $frame2" "loop out1 $op1" "loop out2 $op2" \
        "held out1 $held1" "held out2 $held2"]
    if {$step ne ""} {
        lappend lines "step origin [lindex $step 0] drift [lindex $step 1] change [lindex $step 2]"
    }
    return [join $lines \n]
}

test agreement-largest {the larger distance of the two nodes, in either order} -body {
    list [format %.4f [ac::agreement [ac_log {0.25 0.90} {0.251 0.904} {0.25 0.90}] loop {out1 out2}]] \
        [format %.4f [ac::agreement [ac_log {0.25 0.90} {0.254 0.901} {0.25 0.90}] loop {out1 out2}]]
} -result {0.0040 0.0040}

test agreement-just-past {} -body {
    ac::agreement [ac_log {0.25 0.90} {0.25 0.9101} {0.25 0.90}] loop {out1 out2}
} -returnCodes error -result {ac: the loop sweep's .op lies 10.1 mV from the frame end, 10 mV at most, so no gain is given}

test agreement-held-just-past {the held sweep's .op is checked on its own} -body {
    ac::agreement [ac_log {0.25 0.90} {0.25 0.90} {0.2399 0.90}] held {out1 out2}
} -returnCodes error -result {ac: the held sweep's .op lies 10.1 mV from the frame end, 10 mV at most, so no gain is given}

test agreement-held-within {} -body {
    format %.4f [ac::agreement [ac_log {0.25 0.90} {0.25 0.90} {0.25 0.9099}] held {out1 out2}]
} -result 0.0099

test agreement-missing {} -body {
    ac::agreement [ac_log {0.25 0.90} {0.25 0.90} {0.25 0.90}] ac2 {out1 out2}
} -returnCodes error -result {ac: the log has no frame and ac2 levels of out1}

test agreement-garbled {} -body {
    ac::agreement [ac_log {0.25 0.90} {0.25 0.9x} {0.25 0.90}] loop {out1 out2}
} -returnCodes error -result {ac: the log has no frame and loop levels of out2}

test step-within {} -body {
    ac::step_reading [ac_log {0.25 0.90} {0.25 0.90} {0.25 0.90} {0.9099 2e-4 4.4e-3}]
} -result {2e-4 4.4e-3}

test step-just-past {a step run that starts 10.1 mV off gives no step gain} -body {
    ac::step_reading [ac_log {0.25 0.90} {0.25 0.90} {0.25 0.90} {0.8899 2e-4 4.4e-3}]
} -returnCodes error -result {ac: the step run starts OUT2 10.1 mV from the frame end, 10 mV at most, so no step gain is given}

test step-on-the-rail {the case of ss, -40 C where the step run's operating point left IN2 floating} -body {
    ac::step_reading [ac_log {0.25 0.835} {0.25 0.835} {0.25 0.835} {1.07997 0 0}]
} -returnCodes error -result {ac: the step run starts OUT2 245.0 mV from the frame end, 10 mV at most, so no step gain is given}

test step-missing {} -body {
    ac::step_reading [ac_log {0.25 0.90} {0.25 0.90} {0.25 0.90}]
} -returnCodes error -result {ac: the log has no step response of OUT2}

test step-garbled {a failed measure leaves the echo without its values} -body {
    ac::step_reading "frame out2 0.9\nstep origin 0.9 drift  change "
} -returnCodes error -result {ac: the log has no step response of OUT2}

cleanupTests
