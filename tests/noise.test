package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc within {tolerance expected actual} {
    expr {abs($actual - $expected) <= $tolerance * abs($expected)}
}
customMatch percent {within 0.01}

# log-spaced frequencies, points per decade from one decade to another
proc grid {from to per_decade} {
    set frequencies {}
    for {set index [expr {$from * $per_decade}]} {$index <= $to * $per_decade} {incr index} {
        lappend frequencies [expr {10 ** ($index / double($per_decade))}]
    }
    return $frequencies
}

# white noise through one pole: the variance of a difference of samples T apart is
# pi S0 fc (1 - exp(-2 pi fc T))
test two-sample-one-pole {} -body {
    set frequencies [grid -2 9 100]
    set density [lmap f $frequencies {expr {1e-12 / (1 + ($f / 1e4) ** 2)}}]
    noise::two_sample $frequencies $density 100e-6
} -match percent -result [expr {acos(-1) * 1e-12 * 1e4 * (1 - exp(-2 * acos(-1) * 1e4 * 100e-6))}]

# a slower pole lets less of the noise decorrelate between the samples
test two-sample-slow-pole {} -body {
    set frequencies [grid -2 9 100]
    set density [lmap f $frequencies {expr {1e-12 / (1 + ($f / 1e3) ** 2)}}]
    noise::two_sample $frequencies $density 100e-6
} -match percent -result [expr {acos(-1) * 1e-12 * 1e3 * (1 - exp(-2 * acos(-1) * 1e3 * 100e-6))}]

# shot noise of 14 fA integrated on a node for 100 us gives sqrt(I T / q) electrons
test two-sample-shot-noise {} -body {
    set frequencies [grid -3 9 40]
    set charge [lmap f $frequencies {expr {2 * $noise::electron * 14e-15 / (2 * acos(-1) * $f) ** 2}}]
    expr {sqrt([noise::two_sample $frequencies $charge 100e-6]) / $noise::electron}
} -match percent -result [expr {sqrt(14e-15 * 100e-6 / $noise::electron)}]

test two-sample-lengths {} -body {
    noise::two_sample {1 10 100} {1e-12 1e-12} 100e-6
} -returnCodes error -result {noise: 3 frequencies but 2 densities}

test two-sample-one-point {} -body {
    noise::two_sample {1} {1e-12} 100e-6
} -returnCodes error -result {noise: 1 frequencies but 1 densities}

test two-sample-garbled {} -body {
    noise::two_sample {1 10 100} {1e-12 nan 1e-12} 100e-6
} -returnCodes error -match glob -result {noise: density * is not a number at or above zero}

test two-sample-negative {} -body {
    noise::two_sample {1 10 100} {1e-12 -1e-12 1e-12} 100e-6
} -returnCodes error -match glob -result {noise: density * is not a number at or above zero}

test two-sample-falling-frequency {} -body {
    noise::two_sample {1 100 10} {1e-12 1e-12 1e-12} 100e-6
} -returnCodes error -result {noise: frequencies must rise, not 100 then 10}

# a flat 1 uV/sqrt(Hz) at OUT2 from 1 Hz to 1 MHz behind a charge gain of exactly 1 mV/e
test referred-case {} -body {
    set result [noise::referred [case noise_flat.txt] 100e-6]
    set omega [expr {2 * acos(-1) * 100e-6}]
    set variance [expr {2e-12 * (1e6 - 1) - 2e-12 * (sin($omega * 1e6) - sin($omega)) / $omega}]
    list [within 1e-6 1e-3 [dict get $result gain]] \
        [within 1e-6 [expr {sqrt($variance)}] [dict get $result output]] \
        [within 1e-6 [expr {sqrt($variance) / 1e-3}] [dict get $result electrons]]
} -result {1 1 1}

# the greatest charge gain is taken, wherever it lies in the sweep
test referred-greatest-gain-first {} -body {
    format %.3g [dict get [noise::referred [case noise_peak_first.txt] 100e-6] gain]
} -result 0.002

test referred-greatest-gain-last {} -body {
    format %.3g [dict get [noise::referred [case noise_peak_last.txt] 100e-6] gain]
} -result 0.002

test referred-garbled {} -body {
    noise::referred [case noise_garbled.txt] 100e-6
} -returnCodes error -match glob -result {measure: *noise_garbled.txt:4: onoise_spectrum is not a number: 1.0e-6x}

test referred-zero-input {} -body {
    noise::referred [case noise_zero_input.txt] 100e-6
} -returnCodes error -match glob -result {noise: *: the input density at 10 Hz is 0, not above zero}

test referred-missing {} -body {
    noise::referred [case no_such_noise.txt] 100e-6
} -returnCodes error -match glob -result {measure: * does not exist}

# terminals on IN, found through split nets
test terminals-on-in {} -body {
    noise::terminals [frame::read_cell [case amp_flat.spice] pixel_amp] IN
} -result {{@n.xdut.x0.nsg13_lv_pmos[ide]} 1 {@n.xdut.x1.nsg13_lv_pmos[ige]} 1}

test terminals-none {} -body {
    noise::terminals [frame::read_cell [case amp_flat.spice] pixel_amp] NOWHERE
} -returnCodes error -result {noise: no transistor terminal on NOWHERE}

test terminals-nmos-sign {} -body {
    lrange [noise::terminals [frame::read_cell [case amp_flat.spice] pixel_amp] VB1] 0 1
} -result {{@n.xdut.x3.nsg13_lv_nmos[ige]} -1}

# an NMOS gate takes 2 pA out of the node and a PMOS gate gives 5 pA to it
test currents-net-gross {} -body {
    set terminals {a -1 b 1}
    lmap value [noise::currents $terminals "terminal 0 2e-12\nterminal 1 5e-12\n"] {format %.3g $value}
} -result {3e-12 7e-12}

test currents-other-order {} -body {
    set terminals {b 1 a -1}
    lmap value [noise::currents $terminals "terminal 0 5e-12\nterminal 1 2e-12\n"] {format %.3g $value}
} -result {3e-12 7e-12}

test currents-missing {} -body {
    noise::currents {a -1 b 1} "terminal 0 2e-12\n"
} -returnCodes error -result {noise: the log has no current for b}

test currents-garbled {} -body {
    noise::currents {a -1} "terminal 0 2e-12pA\n"
} -returnCodes error -result {noise: the log has no current for a}

cleanupTests
