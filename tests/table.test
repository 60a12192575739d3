package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sweep.tcl]
source [file join $root sizer table.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc grid {} {
    return [table::load [case grid_table.tsv] sg13_lv_nmos]
}

proc at {figure args} {
    set point [dict create L 0.13 VGS 0.1 VDS 0.1 VSB 0]
    foreach {key value} $args {
        dict set point $key $value
    }
    return [table::lookup [grid] $figure $point]
}

proc at_point {data figure point} {
    return [table::lookup $data $figure $point]
}

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)} {
        return ok
    }
    return "$value, expected $expected"
}

# reading
test load-grid {} -body {
    dict get [grid] grid
} -result {L {0.13 0.52} VGS {0 0.1 0.2 0.3} VDS {0.1 0.5} VSB {0 0.4}}

test load-comment-keys {} -body {
    dict get [grid] meta generator
} -result {tests/cases/grid_tables.tcl}

test load-missing-file {} -body {
    table::load [case no_such.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: cannot read *no_such.tsv}

test load-empty {} -body {
    table::load [case grid_empty.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_empty.tsv:1: the table is empty}

test load-missing-column {} -body {
    table::load [case grid_no_vth.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_no_vth.tsv:7: the header has no column vth}

test load-short-row {} -body {
    table::load [case grid_short_row.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_short_row.tsv:13: expected 23 fields, found 22}

test load-garbled-field {} -body {
    table::load [case grid_garbled.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_garbled.tsv:15: not a number: 0.3x15}

test load-nan-field {} -body {
    table::load [case grid_nan.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_nan.tsv:17: not a number: nan}

test load-missing-point {} -body {
    table::load [case grid_missing_point.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *: 31 rows for a grid of 32 points; missing L=0.13, VGS=0.3, VDS=0.1, VSB=0}

test load-repeated-point {} -body {
    table::load [case grid_repeated_point.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_repeated_point.tsv:20: the grid point L=0.13, VGS=0.2, VDS=0.5, VSB=0.4 appears twice}

test load-wrong-device {} -body {
    table::load [case grid_table.tsv] sg13_lv_pmos
} -returnCodes error -match glob -result {table: *grid_table.tsv:7: the table is for sg13_lv_nmos, not sg13_lv_pmos}

test load-no-device-line {} -body {
    table::load [case grid_no_device.tsv] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *grid_no_device.tsv:6: no device line before the header}

# the whole-table read and the line-by-line read give the same table
proc copy_case {name text} {
    set path [file join $::root build unit table $name]
    file mkdir [file dirname $path]
    spice::write_text $path $text
    return $path
}

proc grid_text {} {
    return [spice::read_text [case grid_table.tsv]]
}

test load-spaces-read-by-line {} -body {
    set spaced [table::load [copy_case spaced.tsv [string map {\t "  "} [grid_text]]] sg13_lv_nmos]
    set plain [grid]
    list [expr {[dict get $spaced values] eq [dict get $plain values]}] \
        [expr {[dict get $spaced grid] eq [dict get $plain grid]}]
} -result {1 1}

test load-layout-order-unsorted {} -body {
    set lines [split [string trimright [grid_text] \n] \n]
    set head [lsearch -all -inline -glob $lines {[#L]*}]
    set rows [lsearch -all -inline -not -glob $lines {[#L]*}]
    set sorted [lsort -real -index 0 [lsort -real -index 3 [lsort -real -index 2 [lsort -real -index 1 \
        [lmap row $rows {split $row \t}]]]]]
    set text [join [concat $head [lmap row $sorted {join $row \t}]] \n]\n
    set ordered [table::load [copy_case ordered.tsv $text] sg13_lv_nmos]
    expr {[dict get $ordered values] eq [dict get [grid] values]}
} -result 1

test load-comment-among-rows {} -body {
    set lines [split [grid_text] \n]
    set text [join [linsert $lines 10 "# note: a comment among the rows"] \n]
    set data [table::load [copy_case comment.tsv $text] sg13_lv_nmos]
    list [dict get $data meta note] [expr {[dict get $data values] eq [dict get [grid] values]}]
} -result {{a comment among the rows} 1}

# the rows in the layout's order, as the sweep writes them, with its checksum
proc swept_text {} {
    set lines [split [string trimright [grid_text] \n] \n]
    set head [lsearch -all -inline -glob $lines {[#L]*}]
    set rows [lsearch -all -inline -not -glob $lines {[#L]*}]
    set sorted [lsort -real -index 0 [lsort -real -index 3 [lsort -real -index 2 [lsort -real -index 1 \
        [lmap row $rows {split $row \t}]]]]]
    set text [join [concat $head [lmap row $sorted {join $row \t}]] \n]\n
    return $text[sweep::checksum $text]
}

proc same_table {first second} {
    set size [table::size $first]
    if {$size != [table::size $second] || [dict get $first grid] ne [dict get $second grid]} {
        return "grid differs"
    }
    for {set index 0} {$index < $size} {incr index} {
        if {[table::cell $first $index] ne [table::cell $second $index]} {
            return "point $index differs"
        }
    }
    return same
}

test load-by-checksum {} -body {
    set data [table::load [copy_case swept.tsv [swept_text]] sg13_lv_nmos]
    list [same_table $data [grid]] [llength [lindex [dict get $data values] 0]] \
        [string is list -strict [lindex [dict get $data values] 0]]
} -result {same 23 1}

test load-checksum-rows-kept-as-text {} -body {
    set data [table::load [copy_case swept.tsv [swept_text]] sg13_lv_nmos]
    string first \t [lindex [dict get $data values] 0]
} -result 4

test load-edited-after-checksum {} -body {
    set text [string map {"\t0.315\t" "\t0.316\t"} [swept_text]]
    set data [table::load [copy_case edited.tsv $text] sg13_lv_nmos]
    list [string is list [lindex [dict get $data values] 0]] [at_point $data vth {L 0.13 VGS 0 VDS 0.5 VSB 0.4}]
} -result {1 0.316}

test load-garbled-after-checksum {} -body {
    set text [string map {"\t0.315\t" "\t0.3.15\t"} [swept_text]]
    table::load [copy_case garbled_swept.tsv $text] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *garbled_swept.tsv:*: vth is not a number: 0.3.15}

test load-garbled-checksum {} -body {
    set text [regsub {# crc32: [0-9]+} [swept_text] {# crc32: 12ab}]
    table::load [copy_case bad_sum.tsv $text] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *bad_sum.tsv: the checksum line holds 12ab, not a CRC-32}

test load-short-under-checksum {} -body {
    set lines [split [swept_text] \n]
    set text [join [lrange $lines 0 end-3] \n]\n
    table::load [copy_case short_swept.tsv $text[sweep::checksum $text]] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *short_swept.tsv: 31 rows under a sound checksum, for a grid of 32 points}

test load-hexadecimal-value {} -body {
    set text [grid_text]
    set at [string first "\n0.52" $text]
    set text [string replace $text [expr {$at + 1}] [expr {$at + 4}] 0x10]
    table::load [copy_case hexadecimal.tsv $text] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *hexadecimal.tsv:*: not a number: 0x10}

test load-malformed-number {} -body {
    set text [string map {"\t0.315\t" "\t0.3.15\t"} [grid_text]]
    table::load [copy_case malformed.tsv $text] sg13_lv_nmos
} -returnCodes error -match glob -result {table: *malformed.tsv:*: vth is not a number: 0.3.15}

# lookup on grid points and between them
test lookup-grid-point {} -body {
    at vth VDS 0.5 VSB 0.4
} -result 0.315

test lookup-falling-axis {} -body {
    near [at vth VDS 0.2] 0.29
} -result ok

test lookup-rising-axis {} -body {
    near [at vth VSB 0.3] 0.325
} -result ok

test lookup-both-axes {} -body {
    near [at vth VDS 0.2 VSB 0.3] 0.32
} -result ok

test lookup-falling-figure {} -body {
    near [at gm/ID VGS 0.15] 22.5
} -result ok

test lookup-rising-figure {} -body {
    near [at Cgg/W VGS 0.175] 1.175e-15
} -result ok

# gm/gds is formed from gm/ID, ID/W and gds/W, the last two interpolated in log
test lookup-gm-gds-on-grid {} -body {
    near [at gm/gds L 0.52 VDS 0.5] 600 1e-5
} -result ok

test lookup-length-in-log {} -body {
    near [at gm/gds L 0.26] [expr {26.0 * sqrt((110.0 / 25) * (440.0 / 27))}] 1e-5
} -result ok

test lookup-length-rising-in-log {} -body {
    near [at gm/gds L [expr {0.13 * pow(4.0, 0.25)}]] \
        [expr {25.5 * pow(110.0 / 25, 0.75) * pow(440.0 / 27, 0.25)}] 1e-5
} -result ok

test lookup-gm-gds-between-drains {} -body {
    near [at gm/gds VDS 0.3] [expr {25.0 * sqrt((110.0 / 25) * (150.0 / 25))}] 1e-5
} -result ok

test lookup-current-in-log {} -body {
    near [at ID/W VGS 0.05] [expr {1e-9 * sqrt(10.0)}]
} -result ok

test lookup-negative-figure {a gate current that reaches zero is interpolated linearly} -body {
    near [at ig/W@5 VGS 0.05] -5.15e-18
} -result ok

test lookup-signed-in-log {a gate current of one sign around the point is interpolated in log} -body {
    near [at ig/W@5 VGS 0.25] [expr {sqrt(1.03e-17 * 2.06e-17)}]
} -result ok

test lookup-integer-point {} -body {
    table::lookup [table::load [case grid_table.tsv] sg13_lv_nmos] vth {L 0.13 VGS 0 VDS 0.5 VSB 0}
} -result 0.275

# edges
test lookup-top-edge {} -body {
    at gm/ID VGS 0.3
} -result 15.0

test lookup-past-top {} -body {
    at gm/ID VGS 0.3001
} -returnCodes error -result {lookup: VGS=0.3001 is outside the table, which covers 0 to 0.3}

test lookup-past-bottom {} -body {
    at gm/ID VGS -0.0001
} -returnCodes error -result {lookup: VGS=-0.0001 is outside the table, which covers 0 to 0.3}

test lookup-short-length {} -body {
    at gm/ID L 0.1299
} -returnCodes error -result {lookup: L=0.1299 is outside the table, which covers 0.13 to 0.52}

test lookup-long-length {} -body {
    at gm/ID L 0.5201
} -returnCodes error -result {lookup: L=0.5201 is outside the table, which covers 0.13 to 0.52}

test lookup-body-past-top {} -body {
    at gm/ID VSB 0.41
} -returnCodes error -result {lookup: VSB=0.41 is outside the table, which covers 0 to 0.4}

test lookup-unknown-figure {} -body {
    at gmid
} -returnCodes error -match glob -result {lookup: unknown figure gmid; the tables hold gm/ID, *}

test lookup-unknown-key {} -body {
    table::lookup [grid] vth {L 0.13 VGS 0 VDS 0.5 VSB 0 W 1}
} -returnCodes error -match glob -result {lookup: unknown key W; *}

test lookup-missing-key {} -body {
    table::lookup [grid] vth {L 0.13 VGS 0 VDS 0.5}
} -returnCodes error -result {lookup: the point needs VSB}

test lookup-garbled-value {} -body {
    at vth VDS half
} -returnCodes error -result {lookup: VDS=half is not a number}

# inverse lookup
proc vgs {wanted args} {
    set point [dict create L 0.13 VDS 0.1 VSB 0 gm/ID $wanted]
    foreach {key value} $args {
        dict set point $key $value
    }
    return [table::vgs_for [grid] $point]
}

test vgs-between-points {} -body {
    near [vgs 22.5] 0.15
} -result ok

test vgs-at-peak {} -body {
    near [vgs 25] 0.1
} -result ok

test vgs-at-top {} -body {
    near [vgs 15] 0.3
} -result ok

test vgs-length-between {} -body {
    near [vgs 21 L 0.26] 0.2
} -result ok

test vgs-above-peak {} -body {
    vgs 26
} -returnCodes error -result {lookup: gm/ID=26 is not reached at L=0.13, VDS=0.1, VSB=0; from VGS=0.1 to 0.3 V gm/ID falls from 25 to 15 S/A}

test vgs-below-top {} -body {
    vgs 14.9
} -returnCodes error -match glob -result {lookup: gm/ID=14.9 is not reached *falls from 25 to 15 S/A}

# the leakage-set peak at VGS 0 lies below the branch, so it is never used
test vgs-ignores-bottom {} -body {
    vgs 30
} -returnCodes error -match glob -result {lookup: gm/ID=30 is not reached *}

# the peak picked in both orders: the later of two rising points, and the earlier
proc peak {length wanted} {
    table::vgs_for [table::load [case grid_peak.tsv] sg13_lv_nmos] \
        [dict create L $length VDS 0.1 VSB 0 gm/ID $wanted]
}

test vgs-peak-inside-branch {} -body {
    near [peak 0.13 26] [expr {0.2 + 0.1 / 3}]
} -result ok

test vgs-peak-at-branch-start {} -body {
    near [peak 0.52 26] 0.15
} -result ok

test vgs-peak-range {} -body {
    peak 0.13 28.5
} -returnCodes error -match glob -result {*from VGS=0.2 to 0.4 V gm/ID falls from 28 to 16 S/A}

test vgs-without-gm-id {} -body {
    table::vgs_for [grid] {L 0.13 VDS 0.1 VSB 0}
} -returnCodes error -result {lookup: VGS is found from gm/ID, so the point needs gm/ID}

test vgs-outside-length {} -body {
    vgs 20 L 0.6
} -returnCodes error -result {lookup: L=0.6 is outside the table, which covers 0.13 to 0.52}

# drawn devices
test width-terms-between {a width between two drawn ones shares its current between them} -body {
    lmap value [table::Width_terms 0.8] {format %.6g $value}
} -result {0.4 0.5 1.2 0.5}

test width-terms-drawn {} -body {
    table::Width_terms 0.15
} -result {0.15 1.0}

test width-terms-above {a width above the widest scales from it} -body {
    table::Width_terms 10
} -result {5 2.0}

test width-terms-below {} -body {
    table::Width_terms 0.149
} -returnCodes error -result {lookup: the width 0.149 um is below the narrowest drawn device, 0.15 um}

test width-terms-garbled {} -body {
    table::Width_terms 0.4u
} -returnCodes error -result {lookup: the width 0.4u is not a positive number of um}

test width-terms-zero {} -body {
    table::Width_terms 0
} -returnCodes error -result {lookup: the width 0 is not a positive number of um}

test drawn-between-widths {channel and other drain current, and gate current, of a 0.8 um device} -body {
    set drawn [table::drawn [grid] {L 0.13 VGS 0.2 VDS 0.1 VSB 0} 0.8]
    list [near [dict get $drawn id] [expr {0.2 * (1.25e-7 + 1.1e-16) + 0.6 * (1.08333e-7 + 1.1e-16)}]] \
        [near [dict get $drawn ig] [expr {0.2 * 1.375e-17 + 0.6 * 1.125e-17}]]
} -result {ok ok}

test drawn-at-current {the 0.4 um device reaches 125 nA/um at VGS 0.2 V} -body {
    set drawn [table::drawn_at_current [grid] {L 0.13 VDS 0.1 VSB 0} 0.4 5e-8]
    list [near [dict get $drawn ig] [expr {0.4 * 1.375e-17}]] [near [lindex [dict get $drawn vgs] 1] 0.2 1e-6]
} -result {ok ok}

test drawn-at-current-own-vgs {each drawn width is set on its own VGS} -body {
    set drawn [table::drawn_at_current [grid] {L 0.13 VDS 0.1 VSB 0} 0.8 1e-7]
    set vgs12 [expr {log10(125.0 / 1.08333) / 10.0}]
    set ig12 [expr {1.125e-17 * pow(2.0, ($vgs12 - 0.2) / 0.1)}]
    list [near [lindex [dict get $drawn vgs] 3] $vgs12 1e-6] \
        [near [dict get $drawn ig] [expr {0.5 * 0.4 * 1.375e-17 + 0.5 * 1.2 * $ig12}] 1e-6]
} -result {ok ok}

test drawn-at-current-unreached {} -body {
    table::drawn_at_current [grid] {L 0.13 VDS 0.1 VSB 0} 0.4 1
} -returnCodes error -match glob -result {lookup: the drawn 0.4 um device does not reach 2.5 A/um at L=0.13, VSB=0}

test drawn-at-current-zero {} -body {
    table::drawn_at_current [grid] {L 0.13 VDS 0.1 VSB 0} 0.4 0
} -returnCodes error -result {lookup: the current 0 A is not positive}

cleanupTests
