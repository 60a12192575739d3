package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mc_summary.tcl]

# the case trees keep each command.log as command.txt, so the repository holds no logs;
# a copy in the scratch folder gets the names that signoff sim writes
set scratch [file join $root build unit mc_summary]
file delete -force $scratch
file mkdir $scratch
file copy [file join $root tests cases mc] [file join $scratch cases]
foreach path [exec find [file join $scratch cases] -name command.txt] {
    file rename $path [file join [file dirname $path] command.log]
}

proc case {name} {
    return [file join $::scratch cases $name]
}

# the complete runs of both benches, as signoff sim leaves them
set selfbias_ok runs/pixel_amp.sim.selfbias/spec
set ac_ok runs/pixel_amp.sim.ac/spec

proc selfbias {name {samples 3}} {
    mc::read_bench [case $name] selfbias tt $samples {sat_margin_v}
}

proc ac {name {samples 3}} {
    mc::read_bench [case $name] ac tt $samples {gain_db gain_held_db}
}

# the summary is held to the binding rows of the locked limits file
set limits [file join $root signoff pixel_amp.limits.toml]

proc limits_case {name} {
    return [file join $::root tests cases mc_limits $name]
}

proc summary {selfbias ac samples} {
    mc::summary $selfbias $ac $samples \
        [spec::limit $::limits sat_margin min] [spec::limit $::limits gain min]
}

# limits of the spec rows
test limits-locked-file {} -body {
    list [spec::limit $limits sat_margin min] [spec::limit $limits gain min]
} -result {0.05 50}

test limits-max {} -body {
    spec::limit $limits supply_current max
} -result 20

test limits-other-tables {} -body {
    set path [limits_case other_tables.toml]
    list [spec::limit $path sat_margin min] [spec::limit $path gain min]
} -result {0.050 1000}

test limits-missing-file {} -body {
    spec::limit [limits_case no_such.toml] sat_margin min
} -returnCodes error -match glob -result {spec: */mc_limits/no_such.toml is missing, so the sat_margin row cannot be read}

test limits-no-row {} -body {
    spec::limit [limits_case no_sat_margin.toml] sat_margin min
} -returnCodes error -match glob -result {spec: */mc_limits/no_sat_margin.toml has no \[\[spec\]\] row named sat_margin}

test limits-no-min {} -body {
    spec::limit [limits_case no_min.toml] sat_margin min
} -returnCodes error -match glob -result {spec: the sat_margin row of */mc_limits/no_min.toml has no min}

test limits-no-max {} -body {
    spec::limit $limits gain max
} -returnCodes error -match glob -result {spec: the gain row of */signoff/pixel_amp.limits.toml has no max}

test limits-garbled-min {} -body {
    spec::limit [limits_case garbled_min.toml] sat_margin min
} -returnCodes error -match glob -result {spec: the sat_margin row of */mc_limits/garbled_min.toml gives a min that is not a number, at line 7: 0,05}

test limits-string {} -body {
    spec::limit $limits gain figure
} -returnCodes error -match glob -result {spec: the gain row of */signoff/pixel_amp.limits.toml gives a figure that is not a number, at line *: "ac.gain_db"}

test limits-repeated-row {} -body {
    spec::limit [limits_case repeated.toml] sat_margin min
} -returnCodes error -match glob -result {spec: */mc_limits/repeated.toml has 2 \[\[spec\]\] rows named sat_margin, at lines 4, 16}

test limits-repeated-key {} -body {
    spec::limit [limits_case min_twice.toml] sat_margin min
} -returnCodes error -match glob -result {spec: the sat_margin row of */mc_limits/min_twice.toml gives min 2 times}

test limits-unread-line {} -body {
    spec::limit [limits_case multiline_array.toml] sat_margin min
} -returnCodes error -match glob -result {spec: line 10 of */mc_limits/multiline_array.toml is neither a table heading nor a key line, so the sat_margin row cannot be read: "tt",}

# least of the samples
test least-first {} -body {
    mc::least {1 0.06 2 0.07}
} -result {1 0.06}

test least-second {} -body {
    mc::least {1 0.07 2 0.06}
} -result {2 0.06}

test least-equal {} -body {
    mc::least {1 0.07 2 0.06 3 0.06}
} -result {2 0.06}

test least-negative {} -body {
    mc::least {1 0.02 2 -0.03 3 0.01}
} -result {2 -0.03}

test least-passes-over-missing {} -body {
    mc::least {1 {} 2 0.07 3 0.08}
} -result {2 0.07}

test least-none {} -body {
    mc::least {1 {} 2 {}}
} -returnCodes error -result {mc: no sample gave a value}

# run folders of signoff sim
test read-selfbias {} -body {
    selfbias $selfbias_ok
} -result {1 {sat_margin_v 0.0685359} 2 {sat_margin_v 0.0819738} 3 {sat_margin_v 0.0737957}}

test read-ac {} -body {
    ac $ac_ok
} -result {1 {gain_db 32.7291 gain_held_db 61.2712} 2 {gain_db 27.3878 gain_held_db 60.7881} 3 {gain_db 37.187 gain_held_db 61.7139}}

test read-failed-sample {} -body {
    selfbias selfbias_failing
} -result {1 {sat_margin_v {}} 2 {sat_margin_v 0.0412} 3 {sat_margin_v 0.0737957}}

test read-no-csv {} -body {
    ac ac_no_csv
} -returnCodes error -match glob -result {mc: */ac_no_csv/values.csv is missing, so signoff sim did not finish}

test read-no-log {} -body {
    ac ac_no_log
} -returnCodes error -match glob -result {mc: */ac_no_log/ac/tt_sample_3/command.log is missing}

test read-garbled {} -body {
    ac ac_garbled
} -returnCodes error -result {spread: ac sample 2 printed a garbled gain_db: 27.38.78}

test read-other-count {} -body {
    ac $ac_ok 4
} -returnCodes error -match glob -result {mc: */pixel_amp.sim.ac/spec/ac holds 3 samples at tt, not 4}

test read-other-corner {} -body {
    mc::read_bench [case $ac_ok] ac ss_hot 3 {gain_db}
} -returnCodes error -match glob -result {mc: */pixel_amp.sim.ac/spec/ac holds 0 samples at ss_hot, not 3}

test read-not-a-values-table {} -body {
    ac ac_bad_table
} -returnCodes error -match glob -result {mc: */ac_bad_table/values.csv does not begin with the heading of signoff's values table: gain,tt,31.9916,dB,layout}

# summaries; the gain spreads of the three samples are 105.6 % and 10.65 % of the linear gain
test summary-gain-low {} -body {
    summary [selfbias $selfbias_ok] [ac $ac_ok] 3
} -result {{{least sat_margin_v 0.06854 V at sample 1} {gain_db spread 105.6 % of the mean linear gain, 27.39 dB at sample 2 to 37.19 dB at sample 3, mean 33.32 dB} {gain_held_db spread 10.65 % of the mean linear gain, 60.79 dB at sample 2 to 61.71 dB at sample 3, mean 61.27 dB} {failing samples 3 of 3} {  no selfbias figure: 0} {  no ac figure: 0} {  sat_margin_v under 0.05 V: 0} {  gain_db under 50 dB: 3}} 0}

test summary-met {} -body {
    lindex [summary [selfbias $selfbias_ok] [ac ac_high] 3] end
} -result 1

test summary-failing-samples {} -body {
    lassign [summary [selfbias selfbias_failing] [ac ac_high] 3] lines met
    list [lindex $lines 0] {*}[lrange $lines 3 end] $met
} -result {{least sat_margin_v 0.0412 V at sample 2} {failing samples 2 of 3} {  no selfbias figure: 1} {  no ac figure: 0} {  sat_margin_v under 0.05 V: 1} {  gain_db under 50 dB: 0} 0}

test summary-no-gain {} -body {
    set ac [ac ac_high]
    dict set ac 2 gain_db {}
    lassign [summary [selfbias $selfbias_ok] $ac 3] lines met
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 5] $met
} -result {{gain_db spread none, spread: 2 samples gave a gain, not 3} {failing samples 1 of 3} {  no ac figure: 1} 0}

# samples just past and exactly at each limit
test summary-margin-just-under {} -body {
    set selfbias {1 {sat_margin_v 0.0501} 2 {sat_margin_v 0.0499} 3 {sat_margin_v 0.05}}
    lassign [summary $selfbias [ac ac_high] 3] lines met
    list [lindex $lines 0] [lindex $lines 3] [lindex $lines 6] $met
} -result {{least sat_margin_v 0.0499 V at sample 2} {failing samples 1 of 3} {  sat_margin_v under 0.05 V: 1} 0}

test summary-margin-at-limit {} -body {
    set selfbias {1 {sat_margin_v 0.0501} 2 {sat_margin_v 0.05} 3 {sat_margin_v 0.06}}
    lindex [summary $selfbias [ac ac_high] 3] end
} -result 1

test summary-gain-just-under {} -body {
    set ac {1 {gain_db 50 gain_held_db 61.27} 2 {gain_db 50.01 gain_held_db 61.27} 3 {gain_db 49.99 gain_held_db 61.27}}
    lassign [summary [selfbias $selfbias_ok] $ac 3] lines met
    list [lindex $lines 3] [lindex $lines 7] $met
} -result {{failing samples 1 of 3} {  gain_db under 50 dB: 1} 0}

test summary-gain-at-limit {} -body {
    set ac {1 {gain_db 50.01 gain_held_db 61.27} 2 {gain_db 50 gain_held_db 61.27} 3 {gain_db 50.2 gain_held_db 61.27}}
    lindex [summary [selfbias $selfbias_ok] $ac 3] end
} -result 1

# the command line
test run-usage {} -body {
    mc::run {200}
} -returnCodes error -result {usage: tclsh benches/mc_summary.tcl SAMPLES CORNER, with 2 samples or more}

test run-one-sample {} -body {
    mc::run {1 tt}
} -returnCodes error -result {usage: tclsh benches/mc_summary.tcl SAMPLES CORNER, with 2 samples or more}

test run-from-folders {} -setup {
    set saved $mc::runs
    set mc::runs [case runs]
} -body {
    mc::run {3 tt}
} -cleanup {
    set mc::runs $saved
} -result 0 -output {3 mismatch samples of selfbias and ac at tt
least sat_margin_v 0.06854 V at sample 1
gain_db spread 105.6 % of the mean linear gain, 27.39 dB at sample 2 to 37.19 dB at sample 3, mean 33.32 dB
gain_held_db spread 10.65 % of the mean linear gain, 60.79 dB at sample 2 to 61.71 dB at sample 3, mean 61.27 dB
failing samples 3 of 3
  no selfbias figure: 0
  no ac figure: 0
  sat_margin_v under 0.05 V: 0
  gain_db under 50 dB: 3
}

test run-missing-folder {} -setup {
    set saved $mc::runs
    set mc::runs [case no_such_runs]
} -body {
    mc::run {3 tt}
} -cleanup {
    set mc::runs $saved
} -returnCodes error -match glob -result {mc: */no_such_runs/pixel_amp.sim.selfbias/spec/values.csv is missing, so signoff sim did not finish}

test run-missing-limits {} -setup {
    set saved $mc::limits
    set mc::limits [limits_case no_such.toml]
} -body {
    mc::run {3 tt}
} -cleanup {
    set mc::limits $saved
} -returnCodes error -match glob -result {spec: */mc_limits/no_such.toml is missing, so the sat_margin row cannot be read}

cleanupTests
