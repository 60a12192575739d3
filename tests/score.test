package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer score.tcl]

set folder [file join $root build unit score]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::root tests cases $name]
}

proc grid {} {
    global grid_data
    if {![info exists grid_data]} {
        set grid_data [table::load [case grid_table.tsv] sg13_lv_nmos]
    }
    return $grid_data
}

# a result with one error for every figure
proc result {L error} {
    set figures [dict create]
    foreach figure $score::figures {
        dict set figures $figure [dict create table [expr {1 + $error}] ngspice 1.0 error $error]
    }
    return [dict create point [dict create device sg13_lv_nmos process tt temperature 27 \
        L $L VGS 0.6 VDS 0.6 VSB 0] class saturated figures $figures]
}

set log_points {
    {device sg13_lv_nmos process tt temperature 27 L 6.74 VGS 0.57 VDS 0.379 VSB 0.011}
    {device sg13_lv_nmos process tt temperature 27 L 0.5 VGS 0.6 VDS 0.3 VSB 0}
}

# class boundaries at vdsat 0.3 V
test class-above-saturation-margin {} -body {
    score::class 0.351 0.3
} -result saturated

test class-below-saturation-margin {} -body {
    score::class 0.349 0.3
} -result edge

test class-above-triode-margin {} -body {
    score::class 0.251 0.3
} -result edge

test class-below-triode-margin {} -body {
    score::class 0.249 0.3
} -result triode

test within-limit {} -body {
    list [score::within 0.0999] [score::within -0.0999] [score::within 0.1001] [score::within -0.1001]
} -result {1 1 0 0}

# worst and median
test worst-later {} -body {
    dict get [score::worst [list [result 0.5 0.05] [result 2 -0.12]] gm/gds] point L
} -result 2

test worst-earlier {} -body {
    dict get [score::worst [list [result 2 -0.12] [result 0.5 0.05]] gm/gds] point L
} -result 2

test worst-skips-failed-lookup {} -body {
    set failed [result 3 0.5]
    dict set failed figures gm/gds [dict create ngspice 1.0 failure "lookup: planted"]
    dict get [score::worst [list $failed [result 0.5 0.05]] gm/gds] point L
} -result 0.5

test median-odd-and-even {} -body {
    list [score::median {0.3 0.1 0.2}] [score::median {0.4 0.1 0.3 0.2}] [score::median {}]
} -result {0.2 0.25 {}}

# points
test points-fixed {} -body {
    expr {[score::points 7919 240] eq [score::points 7919 240]}
} -result 1

test points-seed-matters {} -body {
    expr {[score::points 7919 20] eq [score::points 7920 20]}
} -result 0

test points-first {} -body {
    lindex [score::points 7919 1] 0
} -result {device sg13_lv_nmos process ff temperature 27 L 0.17 VGS 0.894 VDS 0.878 VSB 0.131}

test points-ranges {} -body {
    set misses {}
    set seen [dict create]
    foreach point [score::points 7919 240] {
        dict with point {}
        dict set seen $device 1
        dict set seen $process 1
        dict set seen $temperature 1
        if {$device ni $sweep::devices || $process ni $sweep::processes
                || $temperature ni $sweep::temperatures
                || $L < 0.13 || $L > 8 || ![regexp {^[0-9]+(\.[0-9]{1,2})?$} $L]
                || $VGS < 0.25 || $VGS > 1.32 || $VDS < 0.01 || $VDS > 1.32 || $VSB < 0 || $VSB > 0.6} {
            lappend misses $point
        }
        foreach value [list $VGS $VDS $VSB] {
            if {![regexp {^[0-9]+(\.[0-9]{1,3})?$} $value]} {
                lappend misses $point
            }
        }
    }
    list [dict size $seen] $misses
} -result {8 {}}

test points-bad-seed {} -body {
    score::points -1 10
} -returnCodes error -result {score: --seed must be a whole number of at least 0, not -1}

test points-bad-count {} -body {
    score::points 7919 0
} -returnCodes error -result {score: --points must be a whole number of at least 1, not 0}

test read-points-subset {} -body {
    set points [score::read_points [case score_subset.tsv]]
    list [llength $points] [lindex $points 0]
} -result {11 {device sg13_lv_pmos process tt temperature 125 L 5.56 VGS 1.08 VDS 0.708 VSB 0.495}}

test read-points-garbled {} -body {
    score::read_points [case score_points_garbled.tsv]
} -returnCodes error -match glob -result {score: *score_points_garbled.tsv:3: VDS is not a number: 0.3x}

test read-points-missing {} -body {
    score::read_points [case no_such.tsv]
} -returnCodes error -match glob -result {score: cannot read the point list *no_such.tsv}

# deck
test deck-pmos-signs {} -body {
    set lines [split [score::deck ihp-sg13g2 sg13_lv_pmos tt 125 {
        {device sg13_lv_pmos process tt temperature 125 L 5.56 VGS 1.08 VDS 0.708 VSB 0.495}
        {device sg13_lv_pmos process tt temperature 125 L 0.3 VGS 0.836 VDS 0.391 VSB 0}
    }] \n]
    list [string match {.lib "*/cornerMOSlv.lib" mos_tt} [lindex $lines 1]] \
        [lsearch -all -inline -regexp $lines {^(V|X|\.temp|op|print)}]
} -result {1 {{.temp 125} {VG1 g1 0 -1.08} {VD1 d1 0 -0.708} {VB1 b1 0 0.495}\
    {XM1 d1 g1 0 b1 sg13_lv_pmos w=5u l=5.56u ng=1 m=1} {VG2 g2 0 -0.836} {VD2 d2 0 -0.391} {VB2 b2 0 0}\
    {XM2 d2 g2 0 b2 sg13_lv_pmos w=5u l=0.3u ng=1 m=1} op {print @n.xm1.nsg13_lv_pmos[ids]\
    @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[vdss]}\
    {print @n.xm2.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[gm] @n.xm2.nsg13_lv_pmos[gds]\
    @n.xm2.nsg13_lv_pmos[vdss]}}}

# reading the log
test log-read {} -body {
    score::read_log [case score_log.out] sg13_lv_nmos $log_points
} -result {{ids 1.780361e-05 gm 9.358812e-05 gds 3.365767e-06 vdss 3.206496e-01}\
    {ids 2.5e-06 gm 5e-05 gds 2.5e-07 vdss 1.2e-01}}

test log-missing-vector {} -body {
    score::read_log [case score_log_missing.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {score: *score_log_missing.out: @n.xm2.nsg13_lv_nmos\[gds\],\
    sg13_lv_nmos tt 27 C, L 0.5 um, VGS 0.6 V, VDS 0.3 V, VSB 0 V: not printed}

test log-garbled-value {} -body {
    score::read_log [case score_log_garbled.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {score: *score_log_garbled.out: @n.xm2.nsg13_lv_nmos\[gm\],\
    sg13_lv_nmos tt 27 C, L 0.5 um, VGS 0.6 V, VDS 0.3 V, VSB 0 V: not a number: 5e-0.5}

test log-repeated-vector {} -body {
    score::read_log [case score_log_repeated.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {score: *score_log_repeated.out: @n.xm2.nsg13_lv_nmos\[vdss\],\
    sg13_lv_nmos tt 27 C, L 0.5 um, VGS 0.6 V, VDS 0.3 V, VSB 0 V: printed 2 times}

test log-zero-current {} -body {
    score::read_log [case score_log_zero.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {score: *score_log_zero.out: zero drain current or output\
    conductance at sg13_lv_nmos tt 27 C, L 0.5 um, VGS 0.6 V, VDS 0.3 V, VSB 0 V}

test log-voided {} -body {
    score::read_log [case score_log_voided.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {spice: ngspice reported: Error: no such vector*score_log_voided.out)}

test log-missing-file {} -body {
    score::read_log [case no_such.out] sg13_lv_nmos $log_points
} -returnCodes error -match glob -result {spice: cannot read the ngspice log *no_such.out*}

# comparison on the small grid, which holds gm/ID 25, gm/gds 110, ID/W 1e-8 and vdsat 0.1
# at this point; errors in units of 0.01 %
test compare-grid-point {} -body {
    set result [score::compare [grid] {device sg13_lv_nmos process tt temperature 27 L 0.13 VGS 0.1 VDS 0.1 VSB 0} \
        {ids 5e-8 gm 1.25e-6 gds 1.25e-8 vdss 0.1}]
    list [dict get $result class] {*}[lmap figure $score::figures {
        expr {round(1e4 * [dict get $result figures $figure error])}
    }]
} -result {edge 0 1000 0 0}

test compare-failed-lookup-kept {} -body {
    set point {device sg13_lv_nmos process tt temperature 27 L 0.13 VGS 0.4 VDS 0.1 VSB 0}
    set result [score::compare [grid] $point {ids 5e-8 gm 1.25e-6 gds 1.25e-8 vdss 0.1}]
    set failures [score::failures [list $result]]
    list [llength $failures] [lindex $failures 1]
} -result {4 {gm/gds at sg13_lv_nmos tt 27 C, L 0.13 um, VGS 0.4 V, VDS 0.1 V, VSB 0 V: lookup: VGS=0.4 is outside the table, which covers 0 to 0.3}}

# report
test report-summary {} -body {
    set results [list [result 0.5 0.02] [result 1 -0.15] [result 2 0.08]]
    lset results 2 [dict replace [lindex $results 2] class triode]
    lrange [score::report $results] end-2 end
} -result {{saturated: 1 of 2 within 10 % for gm/gds, median 8.50 %, worst -15.00 %}\
    {edge: 0 of 0 within 10 % for gm/gds} {triode: 1 of 1 within 10 % for gm/gds, median 8.00 %, worst +8.00 %}}

test report-lists-misses {} -body {
    set results [list [result 0.5 0.02] [result 1 -0.15] [result 2 0.25]]
    set lines [score::report $results]
    set start [lsearch -exact $lines "gm/gds outside 10 %:"]
    lrange $lines $start+1 $start+2
} -result {{saturated  sg13_lv_nmos tt 27 C, L 2 um, VGS 0.6 V, VDS 0.6 V, VSB 0 V: table 1.25, ngspice 1, +25.00 %}\
    {saturated  sg13_lv_nmos tt 27 C, L 1 um, VGS 0.6 V, VDS 0.6 V, VSB 0 V: table 0.85, ngspice 1, -15.00 %}}

test report-lists-failed-lookups {} -body {
    set failed [result 3 0.5]
    dict set failed figures gm/gds [dict create ngspice 1.0 failure "lookup: planted"]
    set lines [score::report [list $failed [result 0.5 0.02]]]
    list [lindex $lines [expr {[lsearch -exact $lines "failed lookups:"] + 1}]] [lindex $lines end-2]
} -result {{gm/gds at sg13_lv_nmos tt 27 C, L 3 um, VGS 0.6 V, VDS 0.6 V, VSB 0 V: lookup: planted}\
    {saturated: 1 of 2 within 10 % for gm/gds, median 2.00 %, worst +2.00 %, 1 lookups failed}}

# command line, stopped before ngspice runs
test command-bad-jobs {} -body {
    score::command [dict create points 240 seed 7919 tables [file join $root build tables] run $folder jobs 0]
} -returnCodes error -result {score: --jobs must be a whole number of at least 1, not 0}

test command-missing-tables {} -body {
    score::command [dict create points 5 seed 7919 tables [file join $folder no_tables] run $folder jobs 2]
} -returnCodes error -match glob -result {score: no table for sg13_lv_nmos ff 27 (*no_tables/sg13_lv_nmos.ff.27.tsv)}

test table-rows {} -body {
    set failed [result 3 0.5]
    dict set failed figures gm/gds [dict create ngspice 1.0 failure "lookup: planted"]
    set path [file join $folder rows.tsv]
    score::write_table $path [list [result 0.5 0.02] $failed]
    split [string trim [spice::read_text $path]] \n
} -result [list [join {point device process temperature L VGS VDS VSB class gm/ID.table gm/ID.ngspice gm/ID.error
    gm/gds.table gm/gds.ngspice gm/gds.error ID/W.table ID/W.ngspice ID/W.error
    vdsat.table vdsat.ngspice vdsat.error} \t] \
    [join {1 sg13_lv_nmos tt 27 0.5 0.6 0.6 0 saturated 1.02 1 0.02000 1.02 1 0.02000 1.02 1 0.02000
    1.02 1 0.02000} \t] \
    [join {2 sg13_lv_nmos tt 27 3 0.6 0.6 0 saturated 1.5 1 0.50000 failed 1 - 1.5 1 0.50000
    1.5 1 0.50000} \t]]

# runs with a stand-in for ngspice taken from the test's PATH
proc with_ngspice {fake script} {
    set path $::env(PATH)
    set ::env(PATH) [case $fake]:$path
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

test run-ngspice-crash {} -body {
    with_ngspice fake_ngspice_crash {
        score::run ihp-sg13g2 [lrange $log_points 0 0] [file join $root build tables] [file join $folder crash] 1
    }
} -returnCodes error -match glob -result {score: ngspice failed in *crash/sg13_lv_nmos.tt.27: * (see *ngspice.log)}

test run-ngspice-error {} -body {
    with_ngspice fake_ngspice_error {
        score::run ihp-sg13g2 [lrange $log_points 0 0] [file join $root build tables] [file join $folder error] 1
    }
} -returnCodes error -match glob -result {spice: ngspice reported: Error: unknown subckt: * (see *error/sg13_lv_nmos.tt.27/ngspice.log)}

# subset against ngspice, one deck for each device and corner; a failed run fails
# every subset test without running again
proc subset {} {
    global subset_results subset_error
    if {[info exists subset_error]} {
        error $subset_error
    }
    if {![info exists subset_results]} {
        if {[catch {score::run ihp-sg13g2 [score::read_points [case score_subset.tsv]] \
                [file join $::root build tables] [file join $::folder subset] 2} subset_results]} {
            set subset_error $subset_results
            unset subset_results
            error $subset_error
        }
        puts "    subset against ngspice:"
        foreach result $subset_results {
            puts "    [score::describe [dict get $result point]] ([dict get $result class]):\
                [join [lmap figure $score::figures {
                    set entry [dict get $result figures $figure]
                    if {![dict exists $entry error]} {
                        string cat $figure " lookup failed"
                    } else {
                        format "%s %+.2f %%" $figure [expr {100 * [dict get $entry error]}]
                    }
                }] {, }]"
        }
    }
    return $subset_results
}

proc subset_misses {figures limit classes} {
    set misses {}
    foreach result [subset] {
        if {[dict get $result class] ni $classes} {
            continue
        }
        foreach figure $figures {
            set entry [dict get $result figures $figure]
            if {![dict exists $entry error]} {
                lappend misses "$figure at [score::describe [dict get $result point]]: [dict get $entry failure]"
            } elseif {abs([dict get $entry error]) > $limit} {
                lappend misses [format "%s at %s: table %.4g, ngspice %.4g, %+.1f %%" $figure \
                    [score::describe [dict get $result point]] [dict get $entry table] [dict get $entry ngspice] \
                    [expr {100 * [dict get $entry error]}]]
            }
        }
    }
    return $misses
}

test subset-classes {} -body {
    lmap result [subset] {dict get $result class}
} -result {saturated saturated saturated saturated saturated saturated saturated edge edge edge edge}

test subset-gm-id-and-current {} -body {
    subset_misses {gm/ID ID/W} 0.05 $score::classes
} -result {}

test subset-gm-gds-saturated {} -body {
    subset_misses gm/gds 0.10 saturated
} -result {}

cleanupTests
