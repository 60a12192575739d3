package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer measure.tcl]

if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) measure-test-[pid]]
} else {
    set scratch [file join /tmp measure-test-[pid]]
}
file mkdir $scratch

proc fixture {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# relative tolerance for computed times and voltages
proc near {expected actual} {
    if {![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), 1e-15)}
}
customMatch near near

# rows as written by ngspice -b with wr_singlescale and wr_vecnames
set wrdata [join {
    { time            v(a)            v(b)            @m1[id]        }
    { 0.00000000e+00  0.00000000e+00 -1.00023635e-24  9.98337263e-06 }
    { 5.00000000e-13  0.00000000e+00 -9.99736486e-25  9.98337263e-06 }
    { 1.00000000e-12  0.00000000e+00 -9.99236868e-25  9.98337263e-06 }
    { 5.00000000e-09  1.00000000e+00  9.59222141e-01  9.98337263e-06 }
} \n]\n

# a 20 mV error ramping to zero over 2 us, final value 0.9 V
set ramp_times {0 2e-6 3e-6}
set ramp_values {0.92 0.9 0.9}
set fine_times {}
set fine_values {}
for {set step 0} {$step <= 30} {incr step} {
    lappend fine_times [expr {$step * 1e-7}]
    lappend fine_values [expr {$step < 20 ? 0.9 + 0.02 * (1 - $step / 20.0) : 0.9}]
}

# read_table
test read-ngspice-names {} -body {
    dict get [measure::read_table [fixture wrdata.txt $wrdata]] names
} -result {time v(a) v(b) {@m1[id]}}

test read-ngspice-column {} -body {
    measure::column [measure::read_table [fixture wrdata.txt $wrdata]] v(b)
} -result {-1.00023635e-24 -9.99736486e-25 -9.99236868e-25 9.59222141e-01}

test read-ngspice-time {} -body {
    measure::column [measure::read_table [fixture wrdata.txt $wrdata]] time
} -result {0.00000000e+00 5.00000000e-13 1.00000000e-12 5.00000000e-09}

test read-device-vector-name {} -body {
    set path [fixture device.txt "time v(out1) @n.xdut.x3.nsg13_lv_nmos\[vds\]\n0 0.1 0.2\n1e-9 0.3 0.4\n"]
    measure::column [measure::read_table $path] {@n.xdut.x3.nsg13_lv_nmos[vds]}
} -result {0.2 0.4}

test read-equal-times {} -body {
    measure::column [measure::read_table [fixture equal.txt "time v(a)\n0 1\n1e-9 2\n1e-9 3\n"]] v(a)
} -result {1 2 3}

test read-missing-file {} -body {
    measure::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*absent.txt does not exist}

test read-directory {} -body {
    measure::read_table $scratch
} -returnCodes error -match glob -result {measure: cannot read *}

test read-empty-file {} -body {
    measure::read_table [fixture empty.txt ""]
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-header-only {} -body {
    measure::read_table [fixture header.txt " time  v(a)  \n"]
} -returnCodes error -match glob -result {*header.txt has a header but no data}

test read-short-row {} -body {
    measure::read_table [fixture short.txt "time v(a) v(b)\n0 1 2\n1e-9 1\n"]
} -returnCodes error -match glob -result {*short.txt:3: expected 3 fields, found 2}

test read-long-row {} -body {
    measure::read_table [fixture long.txt "time v(a)\n0 1 2\n"]
} -returnCodes error -match glob -result {*long.txt:2: expected 2 fields, found 3}

test read-non-numeric {} -body {
    measure::read_table [fixture word.txt "time v(a)\n0 1\n1e-9 1.0e-3x\n"]
} -returnCodes error -match glob -result {*word.txt:3: v(a) is not a number: 1.0e-3x}

test read-nan {} -body {
    measure::read_table [fixture nan.txt "time v(a)\n0 nan\n"]
} -returnCodes error -match glob -result {*nan.txt:2: v(a) is not a number: nan}

test read-time-not-first {} -body {
    measure::read_table [fixture order.txt "v(a) time\n1 0\n"]
} -returnCodes error -match glob -result {*order.txt:1: first column is v(a), expected time*}

test read-no-names {} -body {
    measure::read_table [fixture bare.txt " 0.0e+00 1.0e+00\n 1.0e-09 1.0e+00\n"]
} -returnCodes error -match glob -result {*bare.txt:1: first column is 0.0e+00, expected time*}

test read-repeated-time {} -body {
    measure::read_table [fixture pairs.txt "time v(a) time v(b)\n0 1 0 2\n"]
} -returnCodes error -match glob -result {*pairs.txt:1: repeated column names*}

test read-time-backwards {} -body {
    measure::read_table [fixture back.txt "time v(a)\n0 1\n2e-9 1\n1.999e-9 1\n"]
} -returnCodes error -match glob -result {*back.txt:4: time 1.999e-9 is earlier than 2e-9}

# column
test column-missing {} -body {
    measure::column [measure::read_table [fixture wrdata.txt $wrdata]] v(c)
} -returnCodes error -match glob -result {measure: no column v(c), *}

# value_at
test value-at-between {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1 3} 1.5e-6
} -match near -result 2.0

test value-at-sample {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1 3} 1e-6
} -match near -result 1.0

test value-at-last {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1 3} 2e-6
} -match near -result 3.0

test value-at-past-end {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1 3} 2.000001e-6
} -returnCodes error -match glob -result {*outside the data*}

test value-at-before-start {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1 3} -1e-12
} -returnCodes error -match glob -result {*outside the data*}

test value-at-length-mismatch {} -body {
    measure::value_at {0 1e-6 2e-6} {0 1} 1e-6
} -returnCodes error -result {measure: 3 times but 2 values}

# settle_time
test settle-ramp {} -body {
    measure::settle_time $ramp_times $ramp_values 0 0.9 5e-3
} -match near -result 1.5e-6

test settle-ramp-fine-steps {} -body {
    measure::settle_time $fine_times $fine_values 0 0.9 5e-3
} -match near -result 1.5e-6

test settle-ramp-late-start {} -body {
    measure::settle_time $ramp_times $ramp_values 1e-6 0.9 5e-3
} -match near -result 0.5e-6

test settle-inside-from-start {} -body {
    measure::settle_time $ramp_times $ramp_values 1.6e-6 0.9 5e-3
} -match near -result 0.0

test settle-just-above-band {} -body {
    measure::settle_time {0 3e-6 3.001e-6 5e-6} {5.001e-3 5.001e-3 0 0} 0 0 5e-3
} -match near -result [expr {3e-6 + 1e-9 * 1e-6 / 5.001e-3}]

test settle-just-below-band {} -body {
    measure::settle_time {0 3e-6 3.001e-6 5e-6} {-5.001e-3 -5.001e-3 0 0} 0 0 5e-3
} -match near -result [expr {3e-6 + 1e-9 * 1e-6 / 5.001e-3}]

test settle-just-inside-band {} -body {
    measure::settle_time {0 3e-6 3.001e-6 5e-6} {4.999e-3 4.999e-3 0 0} 0 0 5e-3
} -match near -result 0.0

test settle-on-band-edge {} -body {
    measure::settle_time {0 3e-6 5e-6} {5e-3 -5e-3 5e-3} 0 0 5e-3
} -match near -result 0.0

test settle-last-excursion {} -body {
    measure::settle_time {0 1e-6 2e-6 3e-6 4e-6 5e-6} {0.02 0 0 0.01 0 0} 0 0 5e-3
} -match near -result 3.5e-6

test settle-start-past-end {} -body {
    measure::settle_time {0 1e-6 2e-6} {0 0 0} 2.001e-6 0 5e-3
} -returnCodes error -match glob -result {*settle start 2.001e-6 is outside the data*}

test settle-not-settled {} -body {
    measure::settle_time {0 1e-6 2e-6} {0 0 0.01} 0 0 5e-3
} -returnCodes error -match glob -result {*still outside the band at the end*}

# least_over
test least-earlier-dip {} -body {
    measure::least_over {0 1 2 3 4} {1 0.2 1 0.3 1} 0 4
} -match near -result 0.2

test least-later-dip {} -body {
    measure::least_over {0 1 2 3 4} {1 0.3 1 0.2 1} 0 4
} -match near -result 0.2

test least-interpolated-end {} -body {
    measure::least_over {0 1 2} {1 0.8 0} 0.5 1.5
} -match near -result 0.4

test least-interpolated-start {} -body {
    measure::least_over {0 1 2} {0 0.8 1} 0.5 1.5
} -match near -result 0.4

test least-end-one-sample-out {} -body {
    measure::least_over {0 1 2} {1 0.8 0} 0 3
} -returnCodes error -match glob -result {*window end 3 is outside the data*}

test least-start-one-sample-out {} -body {
    measure::least_over {0 1 2} {1 0.8 0} -1 2
} -returnCodes error -match glob -result {*window start -1 is outside the data*}

test least-empty-window {} -body {
    measure::least_over {0 1 2} {1 0.8 0} 1 1
} -returnCodes error -match glob -result {*window 1 to 1 is empty}

test least-reversed-window {} -body {
    measure::least_over {0 1 2} {1 0.8 0} 1.5 0.5
} -returnCodes error -match glob -result {*is empty}

# mean_over
test mean-unequal-steps {} -body {
    measure::mean_over {0 1 3} {0 2 2} 0 3
} -match near -result [expr {5.0 / 3}]

test mean-inner-window {} -body {
    measure::mean_over {0 1 2} {0 1 2} 0.25 1.5
} -match near -result 0.875

test mean-end-outside {} -body {
    measure::mean_over {0 1 2} {0 1 2} 0 2.5
} -returnCodes error -match glob -result {*outside the data*}

# greatest_over
test greatest-first-higher {} -body {
    measure::greatest_over {0 1 2} {3 1 2} 0 2
} -match near -result 3.0

test greatest-last-higher {} -body {
    measure::greatest_over {0 1 2} {1 2 3} 0 2
} -match near -result 3.0

# corner
# a one-pole roll-off from 100 at 1 kHz, read from a coarse decade grid
test corner-one-pole {} -body {
    set frequencies {10 100 1000 10000}
    set values [lmap f $frequencies {expr {100 / sqrt(1 + ($f / 1000.0) ** 2)}}]
    expr {abs([measure::corner $frequencies $values 10 up] / 1000.0 - 1) < 1e-3}
} -result 1

# a one-zero high-pass at 100 Hz, read down from 10 kHz
test corner-high-pass {} -body {
    set frequencies {1 10 100 1000 10000}
    set values [lmap f $frequencies {expr {($f / 100.0) / sqrt(1 + ($f / 100.0) ** 2)}}]
    expr {abs([measure::corner $frequencies $values 10000 down] / 100.0 - 1) < 1e-3}
} -result 1

test corner-just-above-level {} -body {
    measure::corner {1 10} {1.0 0.7072} 1 up
} -returnCodes error -match glob -result {*never falls 3 dB above 1}

test corner-just-below-level {} -body {
    expr {[measure::corner {1 10} {1.0 0.7070} 1 up] > 9.9}
} -result 1

test corner-down-just-above-level {} -body {
    measure::corner {1 10} {0.7072 1.0} 10 down
} -returnCodes error -match glob -result {*never falls 3 dB below 10}

test corner-down-just-below-level {} -body {
    expr {[measure::corner {1 10} {0.7070 1.0} 10 down] < 1.1}
} -result 1

test corner-bad-direction {} -body {
    measure::corner {1 10} {1.0 0.5} 1 sideways
} -returnCodes error -match glob -result {*up or down*}

# worst_device
test worst-first-lower {} -body {
    measure::worst_device {xm1 0.10 xm2 0.20}
} -result {xm1 0.10}

test worst-second-lower {} -body {
    measure::worst_device {xm1 0.20 xm2 0.10}
} -result {xm2 0.10}

test worst-negative {} -body {
    measure::worst_device {xm1 0.02 xm2 -0.01 xm3 0.0}
} -result {xm2 -0.01}

test worst-tie {} -body {
    measure::worst_device {xm10 0.1 xm9 0.1}
} -result {xm9 0.1}

test worst-empty {} -body {
    measure::worst_device {}
} -returnCodes error -result {measure: no device margins given}

test worst-non-numeric {} -body {
    measure::worst_device {xm1 0.1 xm2 low}
} -returnCodes error -result {measure: margin of xm2 is not a number: low}

# decay_constant
proc decay {tau start {step 1e-7} {until 20e-6} {floor 0}} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $until + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$start * exp(-$t / $tau) + $floor}]
    }
    return [list $times $values]
}

test decay-exponential {2 us from an exponential sampled at 100 ns} -body {
    lassign [decay 2e-6 0.03] times values
    format %.4f [expr {[measure::decay_constant $times $values 1e-6] * 1e6}]
} -result 2.0000

test decay-negative-step {a falling step gives the same time constant as a rising one} -body {
    lassign [decay 2e-6 -0.03] times values
    format %.4f [expr {[measure::decay_constant $times $values 1e-6] * 1e6}]
} -result 2.0000

test decay-stops-at-one-over-e {a later floor beyond 1/e does not enter the fit} -body {
    lassign [decay 1e-6 1.0 1e-8 10e-6] times values
    set values [lmap t $times value $values {expr {$t > 1.2e-6 ? 0.3 : $value}}]
    format %.3f [expr {[measure::decay_constant $times $values 0] * 1e6}]
} -result 1.000

test decay-slower-than-the-data {a 1 ms tail over 20 us is fitted from the whole window} -body {
    lassign [decay 1e-3 0.01] times values
    format %.0f [expr {[measure::decay_constant $times $values 0] * 1e6}]
} -result 1000

test decay-held {a difference that stays put has no finite time constant} -body {
    lassign [decay 1 0.01] times values
    set values [lmap value $values {expr {0.01}}]
    measure::decay_constant $times $values 0
} -result Inf

test decay-growing {} -body {
    lassign [decay -5e-6 0.01] times values
    measure::decay_constant $times $values 0
} -result Inf

test decay-sign-change {an undershoot before 1/e is refused} -body {
    measure::decay_constant {0 1 2 3} {1.0 0.6 -0.2 0.1} 0
} -returnCodes error -result {measure: the difference changes sign at 2 before it decays to 1/e}

test decay-crossing-interpolated {1/e between two samples is placed on the log line} -body {
    set e [expr {exp(1.0)}]
    format %.4f [measure::decay_constant {0 2 4} [list 1.0 [expr {1 / $e ** 2}] 0.01] 0]
} -result 1.0000

test decay-just-past-one-over-e {a second sample just under 1/e ends the fit there, just over it takes the third} -body {
    set e [expr {exp(1.0)}]
    set under [measure::decay_constant {0 1 2} [list 1.0 [expr {0.999 / $e}] 0.5] 0]
    set over [measure::decay_constant {0 1 2} [list 1.0 [expr {1.001 / $e}] [expr {1.001 / $e ** 2}]] 0]
    list [format %.3f $under] [format %.3f $over]
} -result {0.999 1.001}

test decay-reading-at-end {} -body {
    measure::decay_constant {0 1 2} {1.0 0.1 0.01} 2
} -returnCodes error -result {measure: window 2 to 2 is empty}

# peak_time
test peak-positive {} -body {
    measure::peak_time {0 1 2 3 4} {0 0.2 0.5 0.4 0.1} 0 4
} -result 2

test peak-negative {the greatest magnitude, whatever its sign} -body {
    measure::peak_time {0 1 2 3 4} {0 -0.2 -0.5 0.4 0.1} 0 4
} -result 2

test peak-unequal-both-orders {} -body {
    list [measure::peak_time {0 1 2} {0.3 0.31 0.1} 0 2] [measure::peak_time {0 1 2} {0.31 0.3 0.1} 0 2]
} -result {1 0}

test peak-garbled {} -body {
    measure::peak_time {0 1 2 3 4} {0.3 0.2 x 0.2 0.1} 0 4
} -returnCodes error -result {measure: the value at 2 is not a number: x}

test decay-zero-start {} -body {
    measure::decay_constant {0 1 2 3} {0 0.1 0.2 0.3} 0
} -returnCodes error -result {measure: no difference at 0 to take a time constant of}

test decay-reading-outside {} -body {
    measure::decay_constant {0 1 2 3} {1 0.5 0.2 0.1} 5
} -returnCodes error -match glob -result {measure: window start 5 is outside the data*}

test decay-garbled {} -body {
    measure::decay_constant {0 1 2 3} {1 0.5 low 0.1} 0
} -returnCodes error -result {measure: the value at 2 is not a number: low}

file delete -force $scratch
cleanupTests
