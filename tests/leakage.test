package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer leakage.tcl]

set folder [file join $root build unit leakage]
file delete -force $folder
file mkdir $folder

proc written {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# geometry as the cell's extraction writes it
test geometry-narrow {} -body {
    leakage::geometry 0.15
} -result {0.1005 1.34}

test geometry-wide {0.41 um, as extracted for MTP1} -body {
    lmap value [leakage::geometry 0.41] {format %.4g $value}
} -result {0.1394 1.5}

test geometry-unknown-narrow {} -body {
    leakage::geometry 0.25
} -returnCodes error -result {leakage: no extracted geometry for a 0.25 um device}

test geometry-garbled {} -body {
    leakage::geometry 0.4u
} -returnCodes error -result {leakage: the width 0.4u is not a positive number of um}

# the gate sweep of a device set by its current
test at-current-between-rows {log in the drain current, linear in the gate current} -body {
    set found [leakage::at_current {{0.4 1e-7 1e-13} {0.41 1e-6 3e-13}} [expr {sqrt(1e-13)}]]
    list [format %.4g [dict get $found id]] [format %.4g [dict get $found ig]]
} -result {3.162e-07 2e-13}

test at-current-pmos-magnitude {a PMOS sweep reads negative meters} -body {
    dict get [leakage::at_current {{-0.4 -1e-7 -1e-13} {-0.41 -1e-6 -3e-13}} 1e-6] ig
} -result -3e-13

test at-current-first-of-two {a sweep that crosses twice is read at the first crossing} -body {
    dict get [leakage::at_current {{0 1e-8 0} {0.1 2e-6 1e-13} {0.2 1e-7 5e-13} {0.3 3e-6 9e-13}} 2e-6] ig
} -result 1e-13

test at-current-unreached {} -body {
    leakage::at_current {{0.4 1e-7 1e-13} {0.41 1e-6 3e-13}} 2e-6
} -returnCodes error -result {leakage: the gate sweep does not reach 2e-06 A}

test read-sweep {} -body {
    leakage::read_sweep [written sweep_ok.txt " 0.000 1e-12 -2e-15\n 0.001 1.1e-12 -2e-15\n"]
} -result {{0.000 1e-12 -2e-15} {0.001 1.1e-12 -2e-15}}

test read-sweep-garbled {} -body {
    leakage::read_sweep [written sweep_garbled.txt " 0.000 1e-12 -2e-15\n 0.001 1.1e-12x -2e-15\n"]
} -returnCodes error -match glob -result {leakage: *sweep_garbled.txt:2: not a number: 1.1e-12x}

test read-sweep-short {} -body {
    leakage::read_sweep [written sweep_short.txt " 0.000 1e-12\n"]
} -returnCodes error -match glob -result {leakage: *sweep_short.txt:1: expected 3 values, found 2}

test read-sweep-empty {} -body {
    leakage::read_sweep [written sweep_empty.txt ""]
} -returnCodes error -match glob -result {leakage: the gate sweep *sweep_empty.txt is empty}

test read-sweep-missing {} -body {
    leakage::read_sweep [file join $folder no_such.txt]
} -returnCodes error -match glob -result {leakage: cannot read the gate sweep *no_such.txt}

# printed meters of the operating point
test printed {} -body {
    leakage::printed "i(vmd3) = -2.5e-11\ni(vmg3) = 1e-14\nnoise\n" 3
} -result {3 {d -2.5e-11 g 1e-14}}

test printed-missing {} -body {
    leakage::printed "i(vmd3) = -2.5e-11\n" 3
} -returnCodes error -result {leakage: no reading of meter vmg3}

test printed-garbled {} -body {
    leakage::printed "i(vmd3) = -2.5e-11x\ni(vmg3) = 1e-14\n" 3
} -returnCodes error -result {leakage: cannot read '-2.5e-11x' for meter vmd3}

test printed-twice {} -body {
    leakage::printed "i(vmd3) = 1\ni(vmd3) = 2\ni(vmg3) = 0\n" 3
} -returnCodes error -result {leakage: meter vmd3 is printed twice}

# decks
set points [list \
    [dict create name MIN1 type pmos l 0.13 w 0.51 mode current bias {current 4.8e-6 vds 0.29 vsb 0}] \
    [dict create name MDIO2 type pmos l 1.0 w 0.15 mode diode bias {current 1e-10 vsb 0.35}] \
    [dict create name MSW2 type nmos l 4.0 w 0.15 mode voltage bias {vgs 0 vds 0.68 vsb 0}]]

test deck-signs {a PMOS sits below its source and the diode's current is drawn out of it} -body {
    set deck [leakage::deck ihp-sg13g2 ss.125 1.08 $points]
    list [regexp -line {^VD1 dx1 0 -0.29$} $deck] [regexp -line {^dc vg1 0 -1.08 -0.001$} $deck] \
        [regexp -line {^VS2 s2 0 -0.35$} $deck] [regexp -line {^ID2 dx2 0 1e-10$} $deck] \
        [regexp -line {^VD3 dx3 0 0.68$} $deck] [regexp -line {^VG3 gx3 0 0$} $deck] \
        [regexp -line {^\.temp 125$} $deck]
} -result {1 1 1 1 1 1 1}

test deck-extracted-flags {} -body {
    set deck [leakage::deck ihp-sg13g2 tt.27 1.2 $points]
    regexp -line {^XM3 d3 g3 s3 0 sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u pre_layout=0$} $deck
} -result 1

test deck-wrong-kit {} -body {
    leakage::deck nokit tt.27 1.2 $points
} -returnCodes error -match glob -result {sweep: kit nokit not found under *}

# the device runs turned to the tables' sense
test simulated-senses {a PMOS gate current out of the gate and an NMOS one into it count positive} -body {
    written sweep1.txt " 0 -1e-7 -1e-13\n -0.001 -1e-5 -2e-13\n"
    set text "i(vmd2) = -1e-10\ni(vmg2) = -3e-15\ni(vmd3) = 2e-11\ni(vmg3) = -4e-15\n"
    lmap run [leakage::simulated $points $text $folder] {list [format %.3g [dict get $run id]] [format %.3g [dict get $run ig]]}
} -result {{4.8e-06 1.84e-13} {1e-10 3e-15} {2e-11 -4e-15}}

cleanupTests
