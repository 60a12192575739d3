package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study.tcl]

set printed {hold tt balance=0.0: hold1_tau_us=13.18, hold2_tau_us=86.8, balance1_pa=0, balance2_pa=0
hold tt balance=1n: hold1_tau_us=0.515, hold2_tau_us=0.87, balance1_pa=1004, balance2_pa=1405.4
hold ss_hot balance=1n: hold1_tau_us=0.767, hold2_tau_us=Inf, balance1_pa=1015.8, balance2_pa=1971.2
row settle, missed: 96.6 us (at most 2) at tt balance=0.0
Not a sign-off.}

# signoff sim lines
test parse-runs {} -body {
    set runs [study::parse hold $printed]
    list [lsort [dict keys $runs]] [dict get $runs {tt 1e-09} main hold2_tau_us] \
        [dict get $runs {ss_hot 1e-09} main hold2_tau_us]
} -result {{{ss_hot 1e-09} {tt 0} {tt 1e-09}} 0.87 Inf}

test parse-other-bench {lines of another bench are passed over} -body {
    dict size [study::parse charge $printed]
} -result 0

test parse-supply-run {a run at 1.32 V gives only its supply current} -body {
    set runs [study::parse selfbias "selfbias tt balance=1n vdd=1.32: settle_us=3.2, idd_ua=7.54
selfbias tt balance=1n: settle_us=3.3, idd_ua=7.4"]
    list [dict get $runs {tt 1e-09} idd_1.32] [dict get $runs {tt 1e-09} main idd_ua]
} -result {7.54 7.4}

test parse-garbled-figure {} -body {
    study::parse hold "hold tt balance=1n: hold1_tau_us=0.5, hold2_tau_us=fast"
} -returnCodes error -result {study: hold tt balance=1n: cannot read 'hold2_tau_us=fast'}

test parse-garbled-balance {} -body {
    study::parse hold "hold tt balance=lots: hold1_tau_us=0.5"
} -returnCodes error -result {study: hold tt: balance 'lots' is not a number}

test parse-twice {} -body {
    study::parse hold "hold tt balance=1n: hold1_tau_us=0.5\nhold tt balance=1000p: hold1_tau_us=0.6"
} -returnCodes error -result {study: hold tt balance=1000p is printed twice}

# least reading
test least-both-orders {} -body {
    list [study::least {gain_50e_end_mv_per_e 0.004 gain_100e_end_mv_per_e 0.0041} gain_*_end_mv_per_e] \
        [study::least {gain_50e_end_mv_per_e 0.0041 gain_100e_end_mv_per_e 0.004} gain_*_end_mv_per_e]
} -result {{gain_50e_end_mv_per_e 0.004} {gain_100e_end_mv_per_e 0.004}}

test least-only-matching {} -body {
    study::least {gain_50e_1us_mv_per_e 3.1 gain_50e_end_mv_per_e 0.004} gain_*_1us_mv_per_e
} -result {gain_50e_1us_mv_per_e 3.1}

test least-none {} -body {
    study::least {hold_us 3} gain_*_end_mv_per_e
} -returnCodes error -result {study: no figure matches gain_*_end_mv_per_e}

# measured against predicted
test compare-just-inside {} -body {
    list [lindex [study::compare 1.99 1 2.0] 1] [lindex [study::compare 0.501 1 2.0] 1]
} -result {1 1}

test compare-just-outside {} -body {
    list [lindex [study::compare 2.01 1 2.0] 1] [lindex [study::compare 0.499 1 2.0] 1]
} -result {0 0}

test compare-ratio-sense {measured over predicted} -body {
    format %.2f [lindex [study::compare 3 1.5 2.0] 0]
} -result 2.00

test compare-infinite {an open loop agrees only with an open loop} -body {
    list [study::compare Inf Inf 2.0] [study::compare Inf 5 2.0] [study::compare 5 Inf 2.0]
} -result {{1.0 1} {Inf 0} {Inf 0}}

test compare-zero {} -body {
    study::compare 0 1 2.0
} -returnCodes error -result {study: time constants must be above zero, not 0 and 1}

test relative-inside {} -body {
    study::relative [file join $frame::root runs selfbias_study.tsv]
} -result runs/selfbias_study.tsv

test relative-outside {} -body {
    study::relative /tmp/elsewhere/study.tsv
} -result /tmp/elsewhere/study.tsv

# study rows, with the sizer replaced by fixed predictions
proc fixed_prediction {corner balance1 balance2 after {sizes ""} {spec ""}} {
    return [dict create vb1 {regime forward tau_after_s 5e-7 pole_s 0} vb2 {regime reverse tau_after_s Inf pole_s 7e-7}]
}

proc made_up_runs {} {
    set key {tt 1e-09}
    dict set runs selfbias $key main {settle_us 3.3 settle_from_c1_us 7.8 sat_margin_v 0.015 out1_drift_mv 8.9
        in_drift_mv 3.4 final_out1_v 0.35 final_out2_v 1.03 idd_ua 7.4}
    dict set runs selfbias $key idd_1.32 7.54
    dict set runs charge $key main {hold_us 0.24 gain_mv_per_e 0.004 gain_50e_1us_mv_per_e 0.2
        gain_100e_1us_mv_per_e 0.18 gain_50e_end_mv_per_e 0.0043 gain_100e_end_mv_per_e 0.0042}
    dict set runs ac $key main {gain_db 2.2 gain_held_db 55 f_low_hz 1e5}
    dict set runs noise $key main {input_noise_e 14 in_gross_fa 1486 in_net_fa 1486}
    dict set runs hold $key main {hold1_tau_us 0.515 hold2_tau_us 0.87 diode1_read_mv 150 diode2_read_mv 312
        diode1_end_mv 149 diode2_end_mv 311 balance1_pa 1004 balance2_pa 1405}
    return $runs
}

test row-figures {} -body {
    rename study::predict real_predict
    rename fixed_prediction study::predict
    try {
        set row [study::row tt 1e-9 [made_up_runs]]
    } finally {
        rename study::predict fixed_prediction
        rename real_predict study::predict
    }
    lmap name {gain_1us_mv_per_e gain_end_mv_per_e idd_ua tau1_predicted_us tau1_within tau2_within regime2} {
        study::number [dict get $row $name]
    }
} -result {0.18 0.0042 7.54 0.5 yes no reverse}

test row-output-pole {stage 2's prediction adds the column load's pole to the loop's tau} -body {
    proc pole_prediction {corner balance1 balance2 after {sizes ""} {spec ""}} {
        return [dict create vb1 {regime forward tau_after_s 5e-7 pole_s 0} vb2 {regime forward tau_after_s 6e-7 pole_s 3e-7}]
    }
    rename study::predict real_predict
    rename pole_prediction study::predict
    try {
        set row [study::row tt 1e-9 [made_up_runs]]
    } finally {
        rename study::predict {}
        rename real_predict study::predict
    }
    list [study::number [dict get $row tau2_predicted_us]] [study::number [dict get $row tau2_ratio]] \
        [dict get $row tau2_within]
} -result {0.9 0.9667 yes}

test row-missing-bench {} -body {
    study::row tt 1e-9 [dict remove [made_up_runs] noise]
} -returnCodes error -result {study: bench noise printed nothing at tt with a balance of 1e-9 A}

test row-missing-figure {} -body {
    set runs [made_up_runs]
    dict set runs hold {tt 1e-09} main [dict remove [dict get $runs hold {tt 1e-09} main] balance2_pa]
    study::row tt 1e-9 $runs
} -returnCodes error -result {study: bench hold printed no balance2_pa at tt with a balance of 1e-9 A}

test row-missing-supply-run {} -body {
    set runs [made_up_runs]
    dict unset runs selfbias {tt 1e-09} idd_1.32
    study::row tt 1e-9 $runs
} -returnCodes error -result {study: no supply current at 1.32 V at tt with a balance of 1e-9 A}

# restating a study table's time constants
proc study_table {name text} {
    set path [file join $::root build unit study $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test read-table {} -body {
    study::read_table [study_table ok.tsv "# note\ncorner\tbalance_a\ntt\t0\nss_hot\t1e-11\n"]
} -result {{corner tt balance_a 0} {corner ss_hot balance_a 1e-11}}

test read-table-short-row {} -body {
    study::read_table [study_table short.tsv "corner\tbalance_a\ntt\n"]
} -returnCodes error -match glob -result {study: *short.tsv:2: expected 2 fields, found 1}

test read-table-empty {} -body {
    study::read_table [study_table empty.tsv "# note\ncorner\tbalance_a\n"]
} -returnCodes error -match glob -result {study: *empty.tsv holds no rows}

test restate-missing-column {} -body {
    study::restate [study_table no_tau.tsv "corner\tbalance_a\tbalance1_pa\tbalance2_pa\thold1_tau_us\ntt\t0\t0\t0\t13\n"] \
        sizes spec out
} -returnCodes error -match glob -result {study: *no_tau.tsv has no column hold2_tau_us}

test restate-garbled-balance {} -body {
    study::restate [study_table garbled.tsv "corner\tbalance_a\tbalance1_pa\tbalance2_pa\thold1_tau_us\thold2_tau_us\ntt\t0\t1o\t0\t13\t80\n"] \
        sizes spec out
} -returnCodes error -match glob -result {study: *garbled.tsv: balance1_pa is not a number: 1o}

test restate-counts-within {each stage of each row is counted, with the sizer replaced by fixed predictions} -setup {
    rename study::predict real_predict
    rename fixed_prediction study::predict
} -body {
    set out [file join $root build unit study restated.tsv]
    set counts [study::restate [study_table two.tsv "corner\tbalance_a\tbalance1_pa\tbalance2_pa\thold1_tau_us\thold2_tau_us\ntt\t1e-9\t1004\t1405\t0.515\tInf\ntt\t0\t0\t0\t2.0\t0.87\n"] \
        sizes spec $out]
    list $counts [lindex [study::read_table $out] 0]
} -cleanup {
    rename study::predict fixed_prediction
    rename real_predict study::predict
} -result {{2 4} {corner tt balance_a 1e-09 balance1_pa 1004 balance2_pa 1405 hold1_tau_us 0.515 hold2_tau_us Inf regime1 forward tau1_predicted_us 0.5 tau1_ratio 1.03 tau1_within yes regime2 reverse tau2_predicted_us Inf tau2_ratio 1 tau2_within yes}}

cleanupTests
