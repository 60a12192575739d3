package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches spread.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) spread-test-[pid]]
} else {
    set scratch [file join /tmp spread-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch

# outcomes of samples 1..count that all print 30 dB, with some texts or codes replaced
proc outcomes {count {changes {}}} {
    set result [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        dict set result $sample [list 0 "gain_db = 30\ngain_held_db = 60\nop_agreement_mv = 1.2\n"]
    }
    dict for {sample outcome} $changes {
        dict set result $sample $outcome
    }
    return $result
}

# 38 samples at 40 dB and two at 100 (1 -+ part) in linear gain, so the mean stays 100
# and the spread is 200 part percent
proc around {part} {
    set gains [dict create]
    for {set sample 1} {$sample <= 38} {incr sample} {
        dict set gains $sample 40.0
    }
    dict set gains 39 [expr {20 * log10(100 * (1 - $part))}]
    dict set gains 40 [expr {20 * log10(100 * (1 + $part))}]
    return $gains
}

proc rounded {figures} {
    dict map {name value} $figures {format %.6g $value}
}

# sample headers
test header-sample-7 {} -body {
    string equal [spread::sample_header [spice::read_text [case spread_header_tt.spice]] 7] \
        [spice::read_text [case spread_header_tt_sample_7.spice]]
} -result 1

test header-diodes-stay {} -body {
    regexp -all -line {_mismatch$} [spread::sample_header [spice::read_text [case spread_header_tt.spice]] 3]
} -result 5

test header-already-sampled {} -body {
    spread::sample_header [spice::read_text [case spread_header_tt_sample_7.spice]] 2
} -returnCodes error -result {spread: the header does not begin with the plain corner line: * tt sample 7}

test header-other-seed {} -body {
    spread::sample_header "* tt\n.lib models.lib mos_tt\n.option seed=4 reltol=1e-4\n" 2
} -returnCodes error -result {spread: the header is not the nominal one: .option seed=4 reltol=1e-4}

test header-no-seed {} -body {
    spread::sample_header "* tt\n.lib models.lib mos_tt\n.option reltol=1e-4\n" 2
} -returnCodes error -result {spread: the header sets seed=1 0 times, not once}

test header-no-mismatch-models {} -body {
    spread::sample_header "* tt\n.lib models.lib dio_tt\n.option seed=1\n" 2
} -returnCodes error -result {spread: the header loads no model section with a mismatch counterpart}

# spread of the linear gain: 10 and 100 have a mean of 55
test figures-rising {} -body {
    rounded [spread::figures {1 20.0 2 40.0} 2]
} -result {spread_pct 163.636 mean_db 34.8073 min_db 20 min_sample 1 max_db 40 max_sample 2}

test figures-falling {} -body {
    rounded [spread::figures {1 40.0 2 20.0} 2]
} -result {spread_pct 163.636 mean_db 34.8073 min_db 20 min_sample 2 max_db 40 max_sample 1}

test figures-equal {} -body {
    rounded [spread::figures {1 30.0 2 30.0 3 30.0} 3]
} -result {spread_pct 0 mean_db 30 min_db 30 min_sample 1 max_db 30 max_sample 1}

test figures-just-under {} -body {
    set pct [dict get [spread::figures [around 0.0749] 40] spread_pct]
    list [format %.4f $pct] [expr {$pct <= 15}]
} -result {14.9800 1}

test figures-just-past {} -body {
    set pct [dict get [spread::figures [around 0.0751] 40] spread_pct]
    list [format %.4f $pct] [expr {$pct <= 15}]
} -result {15.0200 0}

test figures-fewer-samples {} -body {
    spread::figures [dict remove [around 0.05] 17] 40
} -returnCodes error -result {spread: 39 samples gave a gain, not 40}

test figures-not-a-number {} -body {
    spread::figures {1 30.0 2 nan} 2
} -returnCodes error -result {spread: sample 2 has no gain: nan}

# samples' logs
test collect-all {} -body {
    dict size [spread::collect [outcomes 40] gain_db 40]
} -result 40

test collect-one-failed {} -body {
    spread::collect [outcomes 40 {13 {1 "gain_db = 30\nac: the loop sweep's .op lies 12.0 mV from the frame end, 10 mV at most, so no gain is given"}}] gain_db 40
} -returnCodes error -result {spread: sample 13 failed: ac: the loop sweep's .op lies 12.0 mV from the frame end, 10 mV at most, so no gain is given}

test collect-missing-line {} -body {
    spread::collect [outcomes 40 {9 {0 "gain_held_db = 60\n"}}] gain_db 40
} -returnCodes error -result {spread: sample 9 printed no gain_db}

test collect-garbled-line {} -body {
    spread::collect [outcomes 40 {5 {0 "gain_db = 3l.99\ngain_held_db = 60\n"}}] gain_db 40
} -returnCodes error -result {spread: sample 5 printed a garbled gain_db: 3l.99}

test collect-nan {} -body {
    spread::collect [outcomes 40 {5 {0 "gain_db = nan\n"}}] gain_db 40
} -returnCodes error -result {spread: sample 5 printed a garbled gain_db: nan}

test collect-printed-twice {} -body {
    spread::collect [outcomes 40 {21 {0 "gain_db = 30\ngain_db = 31\n"}}] gain_db 40
} -returnCodes error -result {spread: sample 21 printed gain_db 2 times}

test collect-fewer-samples {} -body {
    spread::collect [dict remove [outcomes 40] 40] gain_db 40
} -returnCodes error -result {spread: sample 40 was not run}

test collect-extra-sample {} -body {
    spread::collect [outcomes 41] gain_db 40
} -returnCodes error -result {spread: 41 samples were run, not 40}

test collect-other-name {} -body {
    spread::figure_in "gain_held_db = 60.5\ngain_db = 30\n" gain_db "sample 1"
} -result 30.0

# The expected spreads come from the 40 "sample N gain X dB held Y dB" lines of the case
# file, a real run at tt, through awk: 10^(X / 20) summed for the mean, the least and
# greatest taken from the same list, and 100 (greatest - least) / mean printed with %.10g.
test spread-real-run {} -body {
    set gains [dict create]
    set held [dict create]
    foreach {line sample gain open} [regexp -all -inline -line \
        {^sample (\d+) gain (\S+) dB held (\S+) dB$} [spice::read_text [case spread_tt_40.txt]]] {
        dict set gains $sample $gain
        dict set held $sample $open
    }
    list [format %.8g [dict get [spread::figures $gains 40] spread_pct]] \
        [format %.8g [dict get [spread::figures $held 40] spread_pct]]
} -result {331.86396 29.927307}

# the runner, on a bench that stands in for the ac bench
test run-samples {} -setup {
    set spread::bench [case fake_ac_bench.tcl]
    file mkdir [file join $scratch run]
} -body {
    set outcomes [spread::run_samples [file join $scratch run] \
        [spice::read_text [case spread_header_tt.spice]] 6]
    set beside 0
    foreach sample {1 2 3 4 5 6} {
        regexp -line {^running (\d+) threads (\d+) seed (\d+)$} [lindex [dict get $outcomes $sample] 1] \
            -> running threads seed
        set beside [expr {max($beside, $running)}]
        lappend seen $threads $seed
    }
    list [rounded [spread::figures [spread::collect $outcomes gain_db 6] 6]] [expr {$beside <= 2}] $seen \
        [file exists [file join $scratch run sample_6 ac.log]] [info exists ::env(SIGNOFF_SEED)]
} -cleanup {
    set spread::bench [file join $root benches ac.tcl]
} -result {{spread_pct 5.75614 mean_db 30.3517 min_db 30.1 min_sample 1 max_db 30.6 max_sample 6} 1 {1 1 1 2 1 3 1 4 1 5 1 6} 1 0}

test run-samples-one-failed {} -setup {
    set spread::bench [case fake_ac_bench.tcl]
    set ::env(SPREAD_FAKE_FAIL) 4
    file mkdir [file join $scratch failed]
} -body {
    set outcomes [spread::run_samples [file join $scratch failed] \
        [spice::read_text [case spread_header_tt.spice]] 5]
    list [lindex [dict get $outcomes 4] 0] [catch {spread::collect $outcomes gain_db 5} message] $message
} -cleanup {
    unset ::env(SPREAD_FAKE_FAIL)
    set spread::bench [file join $root benches ac.tcl]
} -result {1 1 {spread: sample 4 failed: ac: the loop sweep's .op lies 12.0 mV from the frame end, 10 mV at most, so no gain is given}}

test run-samples-silent-exit {} -setup {
    set spread::bench [case fake_ac_bench.tcl]
    set ::env(SPREAD_FAKE_SILENT) 2
    file mkdir [file join $scratch silent]
} -body {
    set outcomes [spread::run_samples [file join $scratch silent] \
        [spice::read_text [case spread_header_tt.spice]] 2]
    list [lindex [dict get $outcomes 2] 0] [catch {spread::collect $outcomes gain_db 2} message] $message
} -cleanup {
    unset ::env(SPREAD_FAKE_SILENT)
    set spread::bench [file join $root benches ac.tcl]
} -result {3 1 {spread: sample 2 failed: child process exited abnormally}}

test run-whole-bench {} -setup {
    set spread::bench [case fake_ac_bench.tcl]
    set spread::samples 3
    set saved [array get ::env SIGNOFF_*]
    file mkdir [file join $scratch whole]
    set ::env(SIGNOFF_DIR) [file join $scratch whole]
    set ::env(SIGNOFF_HEADER) [case spread_header_tt.spice]
    set ::env(SIGNOFF_NETLIST) [case amp_flat.spice]
} -body {
    spread::run
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set spread::samples 40
    set spread::bench [file join $root benches ac.tcl]
} -output {gain_spread_pct = 2.30253
gain_mean_db = 30.2004
gain_min_db = 30.1 at seed 1
gain_max_db = 30.3 at seed 3
gain_held_spread_pct = 0
gain_held_mean_db = 60
ktc_vb1_ratio = 1.08321
ktc_vb2_ratio = 1
sample 1 gain 30.1 dB held 60 dB
sample 2 gain 30.2 dB held 60 dB
sample 3 gain 30.3 dB held 60 dB
}

file delete -force $scratch
# kT/C draws against their rms: draws of 1 and 3 times the rms give sqrt(5)
test draw-ratio {} -body {
    format %.6f [spread::draw_ratio {1 10 2 -30} {1 10 2 10} 2]
} -result [format %.6f [expr {sqrt(5)}]]

test draw-ratio-other-order {} -body {
    format %.6f [spread::draw_ratio {2 -30 1 10} {2 10 1 10} 2]
} -result [format %.6f [expr {sqrt(5)}]]

test draw-ratio-short {} -body {
    spread::draw_ratio {1 10} {1 10 2 10} 2
} -returnCodes error -result {spread: 1 draws and 2 targets, not 2}

test draw-ratio-zero-target {} -body {
    spread::draw_ratio {1 10 2 10} {1 10 2 0} 2
} -returnCodes error -result {spread: sample 2 was drawn with an rms of 0}

cleanupTests
