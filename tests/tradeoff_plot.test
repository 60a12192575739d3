package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc tradeoff_plot.tcl]
source $script

if {[info exists env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) tradeoff-test-[pid]]
} else {
    set scratch [file join /tmp tradeoff-test-[pid]]
}
file mkdir $scratch

proc case {name} {
    return [file join $::root tests cases $name]
}

proc fixture {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc study {rows} {
    fixture study.tsv "corner\tbalance_a\tsettle_us\tgain_end_mv_per_e\n[join $rows \n]\n"
}

proc limits {settle_lines gain_lines} {
    fixture limits.toml "\[\[spec\]\]\nname = \"settle\"\n[join $settle_lines \n]\n\n\[\[spec\]\]\nname = \"charge_gain\"\n[join $gain_lines \n]\n"
}

proc plot {study_path} {
    tradeoff::svg $study_path [tradeoff::read_study $study_path] [tradeoff::read_limits [case tradeoff_limits.toml]]
}

proc good_plot {} {
    plot [case tradeoff_study.tsv]
}

proc read_back {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# the plot script as a command, giving its exit status and what it printed
proc run_plot {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

# pixel of a value on an axis from decade low to decade high
proc expected_pixel {value low high start end} {
    format %.2f [expr {$start + (log10($value) - $low) * ($end - $start) / ($high - $low)}]
}

proc attribute {element name} {
    if {![regexp " $name=\"(\[^\"\]*)\"" $element -> value]} {
        error "no $name in $element"
    }
    return $value
}

proc element {svg id} {
    if {![regexp "<\[a-z\]+ id=\"$id\"\[^>\]*>" $svg element]} {
        error "no element $id"
    }
    return $element
}

# study
test study-corners-in-first-order {} -body {
    dict keys [tradeoff::read_study [case tradeoff_study.tsv]]
} -result {tt ss_hot ff_cold}

test study-runs-in-rising-balance {} -body {
    lmap point [dict get [tradeoff::read_study [case tradeoff_study.tsv]] tt] {lindex $point 0}
} -result {0.0 1e-11 1e-10 1e-9}

test study-columns-by-name {} -body {
    lindex [dict get [tradeoff::read_study [case tradeoff_study.tsv]] ff_cold] end
} -result {1e-9 0.8 2.4}

test study-same-balance-in-two-corners {} -body {
    dict size [tradeoff::read_study [study {"tt\t0\t1.5\t1.2" "ss_hot\t0\t1.5\t1.2"}]]
} -result 2

test study-missing-file {} -body {
    tradeoff::read_study [case tradeoff_no_such.tsv]
} -returnCodes error -match glob -result {tradeoff: */tradeoff_no_such.tsv does not exist}

test study-missing-column {} -body {
    tradeoff::read_study [case tradeoff_missing_column.tsv]
} -returnCodes error -match glob -result {tradeoff: */tradeoff_missing_column.tsv:1: the header has no column settle_us}

test study-repeated-column {} -body {
    tradeoff::read_study [fixture twice.tsv "corner\tbalance_a\tsettle_us\tsettle_us\tgain_end_mv_per_e\ntt\t0\t1\t1\t1\n"]
} -returnCodes error -match glob -result {tradeoff: */twice.tsv:1: the header has column settle_us 2 times}

test study-short-row {} -body {
    tradeoff::read_study [study {"tt\t0\t96.6\t0.039" "tt\t1e-11\t80.2"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:3: expected 4 fields, found 3}

test study-long-row {} -body {
    tradeoff::read_study [study {"tt\t0\t96.6\t0.039\t12.1"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: expected 4 fields, found 5}

test study-garbled-number {} -body {
    tradeoff::read_study [case tradeoff_garbled.tsv]
} -returnCodes error -match glob -result {tradeoff: */tradeoff_garbled.tsv:3: column gain_end_mv_per_e is not a number: 0.02x}

test study-empty-value {} -body {
    tradeoff::read_study [study {"tt\t0\t\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column settle_us is empty}

test study-nan {} -body {
    tradeoff::read_study [study {"tt\t0\t96.6\tnan"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column gain_end_mv_per_e is not a number: nan}

test study-inf {} -body {
    tradeoff::read_study [study {"tt\t0\tinf\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column settle_us is not a number: inf}

test study-overflow {} -body {
    tradeoff::read_study [study {"tt\t0\t1e999\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column settle_us is out of range: 1e999}

test study-non-numeric-balance {} -body {
    tradeoff::read_study [study {"tt\t1n\t96.6\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column balance_a is not a number: 1n}

test study-negative-balance {} -body {
    tradeoff::read_study [study {"tt\t-1e-12\t96.6\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column balance_a is negative: -1e-12}

test study-zero-settle {} -body {
    tradeoff::read_study [study {"tt\t0\t0\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column settle_us is not above zero: 0}

test study-negative-settle {} -body {
    tradeoff::read_study [study {"tt\t0\t-0.5\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column settle_us is not above zero: -0.5}

test study-settle-just-above-zero {} -body {
    lindex [dict get [tradeoff::read_study [study {"tt\t0\t1e-300\t0.039"}]] tt] 0 1
} -result 1e-300

test study-empty-corner {} -body {
    tradeoff::read_study [study {"\t0\t96.6\t0.039"}]
} -returnCodes error -match glob -result {tradeoff: */study.tsv:2: column corner is empty}

test study-duplicate-balance {} -body {
    tradeoff::read_study [case tradeoff_duplicate.tsv]
} -returnCodes error -match glob -result {tradeoff: */tradeoff_duplicate.tsv:5: column balance_a repeats 1.0e-11 for corner tt, first given at line 3}

test study-no-runs {} -body {
    tradeoff::read_study [case tradeoff_no_runs.tsv]
} -returnCodes error -match glob -result {tradeoff: */tradeoff_no_runs.tsv has a header but no runs}

test study-empty-file {} -body {
    tradeoff::read_study [fixture empty.tsv "# comments only\n"]
} -returnCodes error -match glob -result {tradeoff: */empty.tsv has no header line}

# limits
test limits-fixture {} -body {
    tradeoff::read_limits [case tradeoff_limits.toml]
} -result {settle_max 2.0 charge_gain_min 1.0}

test limits-locked-file {} -body {
    tradeoff::read_limits [file join $root signoff pixel_amp.limits.toml]
} -result {settle_max 2.0 charge_gain_min 1.0}

test limits-missing-file {} -body {
    tradeoff::read_limits [case tradeoff_no_such.toml]
} -returnCodes error -match glob -result {spec: */tradeoff_no_such.toml is missing, so the settle row cannot be read}

test limits-missing-row {} -body {
    tradeoff::read_limits [case tradeoff_no_charge_gain.toml]
} -returnCodes error -match glob -result {spec: */tradeoff_no_charge_gain.toml has no \[\[spec\]\] row named charge_gain}

test limits-garbled-max {} -body {
    tradeoff::read_limits [case tradeoff_garbled_max.toml]
} -returnCodes error -match glob -result {spec: the settle row of */tradeoff_garbled_max.toml gives a max that is not a number, at line 4: 2,0}

test limits-string-min {} -body {
    tradeoff::read_limits [limits {{max = 2.0} {unit = "us"}} {{min = "1.0"} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {spec: the charge_gain row of */limits.toml gives a min that is not a number, at line 8: "1.0"}

test limits-nan-max {} -body {
    tradeoff::read_limits [limits {{max = nan} {unit = "us"}} {{min = 1.0} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {spec: the settle row of */limits.toml gives a max that is not a number, at line 3: nan}

test limits-no-max {} -body {
    tradeoff::read_limits [limits {{min = 2.0} {unit = "us"}} {{min = 1.0} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {spec: the settle row of */limits.toml has no max}

test limits-no-min {} -body {
    tradeoff::read_limits [limits {{max = 2.0} {unit = "us"}} {{max = 1.0} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {spec: the charge_gain row of */limits.toml has no min}

test limits-zero-max {} -body {
    tradeoff::read_limits [limits {{max = 0} {unit = "us"}} {{min = 1.0} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {tradeoff: the max of the settle row of */limits.toml cannot be drawn on a logarithmic axis: 0}

test limits-other-unit {} -body {
    tradeoff::read_limits [limits {{max = 2000} {unit = "ns"}} {{min = 1.0} {unit = "mV/e"}}]
} -returnCodes error -match glob -result {tradeoff: */limits.toml:4: the settle row gives unit "ns", the plot is drawn in us}

test limits-no-unit {} -body {
    tradeoff::read_limits [limits {{max = 2.0} {unit = "us"}} {{min = 1.0}}]
} -returnCodes error -match glob -result {spec: the charge_gain row of */limits.toml has no unit}

test limits-multiline-array {a line the reader cannot place fails the read} -body {
    set path [limits {{max = 2.0} {unit = "us"}} {{min = 1.0} {unit = "mV/e"}}]
    set channel [open $path a]
    puts $channel "corners = \[\n    \"tt\",\n\]"
    close $channel
    tradeoff::read_limits $path
} -returnCodes error -match glob -result {spec: line * of */limits.toml is neither a table heading nor a key line, so the settle row cannot be read: "tt",}

test limits-two-settle-rows {} -body {
    set path [limits {{max = 2.0} {unit = "us"}} {{min = 1.0} {unit = "mV/e"}}]
    set channel [open $path a]
    puts $channel "\n\[\[spec\]\]\nname = \"settle\"\nmax = 3.0\nunit = \"us\""
    close $channel
    tradeoff::read_limits $path
} -returnCodes error -match glob -result {spec: */limits.toml has 2 \[\[spec\]\] rows named settle, at lines 1, 11}

# axis decades
test decades-rising-order {} -body {
    tradeoff::decades {0.003 2.0 25}
} -result {-3 2}

test decades-falling-order {} -body {
    tradeoff::decades {25 2.0 0.003}
} -result {-3 2}

test decades-on-decades {} -body {
    tradeoff::decades {10 0.001}
} -result {-3 2}

test decades-just-under-decades {} -body {
    tradeoff::decades {0.00099999 9.9999}
} -result {-4 1}

test decades-one-value {} -body {
    tradeoff::decades {2.0}
} -result {0 1}

test decades-zero {} -body {
    tradeoff::decades {0.003 0}
} -returnCodes error -result {tradeoff: 0 cannot be placed on a logarithmic axis}

test decades-none {} -body {
    tradeoff::decades {}
} -returnCodes error -result {tradeoff: no values to place on an axis}

test svg-decades-from-extremes-either-order {} -body {
    lmap rows {{"a\t0\t0.3\t0.002" "b\t0\t40\t5"} {"b\t0\t40\t5" "a\t0\t0.3\t0.002"}} {
        set svg [plot [study $rows]]
        lmap axis {x-axis y-axis} {
            regexp "<g id=\"$axis\"\[^>\]*?>(.*?)</g>" $svg -> group
            lmap {- label} [regexp -all -inline {>([0-9.]+)</text>} $group] {set label}
        }
    }
} -result [lrepeat 2 {{0.001 0.01 0.1 1 10} {0.1 1 10 100}}]

# mapping
test place-decade-ends {} -body {
    list [tradeoff::pixel [tradeoff::place 1e-4 -4 1 72 470]] [tradeoff::pixel [tradeoff::place 10 -4 1 72 470]]
} -result {72.00 470.00}

test place-inside {} -body {
    tradeoff::pixel [tradeoff::place 2 -1 3 416 28]
} -result [expected_pixel 2 -1 3 416 28]

# floor
test clamp-just-above-floor {} -body {
    tradeoff::clamp [expr {$tradeoff::floor * 1.0001}]
} -result [list [expr {$tradeoff::floor * 1.0001}] 0]

test clamp-on-floor {} -body {
    tradeoff::clamp $tradeoff::floor
} -result [list $tradeoff::floor 0]

test clamp-just-below-floor {} -body {
    tradeoff::clamp [expr {$tradeoff::floor * 0.9999}]
} -result [list $tradeoff::floor 1]

test clamp-zero {} -body {
    tradeoff::clamp 0.0
} -result [list $tradeoff::floor 1]

test clamp-negative {} -body {
    tradeoff::clamp -0.004
} -result [list $tradeoff::floor 1]

test svg-just-above-floor-filled {} -body {
    set svg [plot [study {"tt\t0\t5\t0.00010001" "tt\t1e-9\t1.5\t1.2"}]]
    list [regexp -all {fill="white" stroke} $svg] [regexp -all {open: under} $svg]
} -result {0 0}

test svg-just-below-floor-open {} -body {
    set svg [plot [study {"tt\t0\t5\t0.00009999" "tt\t1e-9\t1.5\t1.2"}]]
    regexp {<circle cx="([0-9.]+)" cy="[0-9.]+" r="3.5" fill="white"} $svg -> x
    list $x [regexp -all {open: under 0.0001 mV/e} $svg]
} -result [list [expected_pixel $tradeoff::floor -4 1 $tradeoff::left $tradeoff::right] 1]

test svg-zero-and-negative-open {} -body {
    set svg [good_plot]
    regexp -all -inline {<circle cx="[0-9.]+" cy="[0-9.]+" r="3.5" fill="white"} $svg
} -result [lrepeat 2 "<circle cx=\"[expected_pixel $tradeoff::floor -4 1 $tradeoff::left $tradeoff::right]\"\
    cy=\"*\" r=\"3.5\" fill=\"white\""] -match glob

test svg-open-note-on-its-corner {} -body {
    regexp {>ss_hot</text>\n<text [^>]*>open: under 0.0001 mV/e</text>} [good_plot]
} -result 1

# drawing
test svg-first-lines {} -body {
    lrange [split [plot [case tradeoff_study.tsv]] \n] 0 1
} -match glob -result [list {<?xml version="1.0" encoding="UTF-8"?>} \
    "<!-- written by doc/tradeoff_plot.tcl from [case tradeoff_study.tsv]; rerun it rather than editing this file -->"]

test svg-one-polyline-per-corner {} -body {
    regexp -all {<polyline } [good_plot]
} -result 3

test svg-corner-colours-in-order {} -body {
    set colours [lmap element [regexp -all -inline {<polyline [^>]*>} [good_plot]] {attribute $element stroke}]
    join $colours { }
} -result {#1f77b4 #d62728 #2ca02c}

test svg-polyline-in-rising-balance {} -body {
    set element [lindex [regexp -all -inline {<polyline [^>]*>} [good_plot]] 0]
    set x [list]
    set y [list]
    foreach gain {0.039 0.02 0.35 1.6} settle {96.6 80.2 8.7 1.4} {
        lappend x [expected_pixel $gain -4 1 $tradeoff::left $tradeoff::right],[expected_pixel $settle -1 3 $tradeoff::bottom $tradeoff::top]
    }
    expr {[attribute $element points] eq [join $x { }]}
} -result 1

test svg-settle-limit-position {} -body {
    set element [element [good_plot] settle-limit]
    list [attribute $element y1] [attribute $element y2] [attribute $element stroke-dasharray]
} -result [list [expected_pixel 2.0 -1 3 $tradeoff::bottom $tradeoff::top] \
    [expected_pixel 2.0 -1 3 $tradeoff::bottom $tradeoff::top] {6 4}]

test svg-charge-gain-limit-position {} -body {
    set element [element [good_plot] charge-gain-limit]
    list [attribute $element x1] [attribute $element x2] [attribute $element stroke-dasharray]
} -result [list [expected_pixel 1.0 -4 1 $tradeoff::left $tradeoff::right] \
    [expected_pixel 1.0 -4 1 $tradeoff::left $tradeoff::right] {6 4}]

test svg-passing-region {} -body {
    set element [element [good_plot] passing-region]
    lmap name {x y} {attribute $element $name}
} -result [list [expected_pixel 1.0 -4 1 $tradeoff::left $tradeoff::right] \
    [expected_pixel 2.0 -1 3 $tradeoff::bottom $tradeoff::top]]

test svg-limit-labels {} -body {
    set svg [good_plot]
    list [regexp {>settle row 2 us</text>} $svg] [regexp {>charge_gain row 1 mV/e</text>} $svg]
} -result {1 1}

test svg-tick-labels {} -body {
    set svg [good_plot]
    lmap axis {x-axis y-axis} {
        regexp "<g id=\"$axis\"\[^>\]*?>(.*?)</g>" $svg -> group
        lmap {- label} [regexp -all -inline {>([0-9.]+)</text>} $group] {set label}
    }
} -result {{0.0001 0.001 0.01 0.1 1 10} {0.1 1 10 100 1000}}

test svg-axis-titles {} -body {
    set svg [good_plot]
    list [regexp {>charge gain at the frame end \(mV/e\)</text>} $svg] [regexp {>settle_us \(us\)</text>} $svg]
} -result {1 1}

test svg-balance-labels {} -body {
    set group [lindex [regexp -all -inline {<g class="corner">.*?</g>} [good_plot]] 0]
    lmap {- label} [regexp -all -inline {>([^<]+)</text>} $group] {set label}
} -result {none {10 pA} {100 pA} {1 nA}}

test svg-legend {} -body {
    regexp {<g id="legend">(.*?)</g>} [good_plot] -> group
    lmap {- label} [regexp -all -inline {<text x="[0-9]+" y="[0-9]+">([^<]+)</text>} $group] {set label}
} -result {tt ss_hot ff_cold}

test svg-corner-name-escaped {} -body {
    regexp {<g id="legend">(.*?)</g>} [plot [study {"a<b&c\t0\t1.5\t1.2"}]] -> group
    regexp {>a[^<]*</text>} $group text
    set text
} -result {>a&lt;b&amp;c</text>}

test svg-path-with-double-dash {} -body {
    set path [fixture study--copy.tsv "corner\tbalance_a\tsettle_us\tgain_end_mv_per_e\ntt\t0\t1.5\t1.2\n"]
    plot $path
} -returnCodes error -match glob -result {tradeoff: the study path */study--copy.tsv cannot be written into an XML comment}

test engineering-balance-labels {} -body {
    lmap value {0 1e-11 1e-10 1e-09 3.3e-09 2.2e-06} {tradeoff::engineering $value}
} -result {none {10 pA} {100 pA} {1 nA} {3.3 nA} {2.2 uA}}

test engineering-rounds-into-next-prefix {} -body {
    tradeoff::engineering 999.99e-12
} -result {1 nA}

# command
test command-writes-plot {} -body {
    set out [file join $scratch command.svg]
    file delete $out
    set status [run_plot [case tradeoff_study.tsv] [case tradeoff_limits.toml] $out]
    list $status [string range [read_back $out] 0 37] [file exists $out.tmp]
} -result {{0 {}} {<?xml version="1.0" encoding="UTF-8"?>} 0}

test command-identical-bytes {} -body {
    set first [file join $scratch first.svg]
    set second [file join $scratch second.svg]
    run_plot [case tradeoff_study.tsv] [case tradeoff_limits.toml] $first
    run_plot [case tradeoff_study.tsv] [case tradeoff_limits.toml] $second
    list [string length [read_back $first]] [expr {[read_back $first] eq [read_back $second]}]
} -match glob -result {[1-9]* 1}

test command-garbled-study-writes-nothing {} -body {
    set out [file join $scratch garbled.svg]
    set status [run_plot [case tradeoff_garbled.tsv] [case tradeoff_limits.toml] $out]
    list $status [file exists $out] [file exists $out.tmp]
} -match glob -result {{1 {tradeoff: */tradeoff_garbled.tsv:3: column gain_end_mv_per_e is not a number: 0.02x}} 0 0}

test command-garbled-limits-writes-nothing {} -body {
    set out [file join $scratch limits.svg]
    set status [run_plot [case tradeoff_study.tsv] [case tradeoff_garbled_max.toml] $out]
    list $status [file exists $out] [file exists $out.tmp]
} -match glob -result {{1 {spec: the settle row of */tradeoff_garbled_max.toml gives a max that is not a number, at line 4: 2,0}} 0 0}

test command-missing-study-writes-nothing {} -body {
    set out [file join $scratch missing.svg]
    set status [run_plot [case tradeoff_no_such.tsv] [case tradeoff_limits.toml] $out]
    list $status [file exists $out] [file exists $out.tmp]
} -match glob -result {{1 {tradeoff: */tradeoff_no_such.tsv does not exist}} 0 0}

test command-usage {} -body {
    run_plot [case tradeoff_study.tsv] [case tradeoff_limits.toml]
} -result {1 {usage: tclsh doc/tradeoff_plot.tcl STUDY.tsv LIMITS.toml OUT.svg}}

test command-unwritable-folder {} -body {
    set out [file join $scratch no_such_folder plot.svg]
    set status [run_plot [case tradeoff_study.tsv] [case tradeoff_limits.toml] $out]
    list [lindex $status 0] [file exists $out]
} -result {1 0}

cleanupTests
file delete -force $scratch
