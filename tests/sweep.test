package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sweep.tcl]

set folder [file join $root build unit sweep]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::root tests cases $name]
}

proc tt27 {{out tables}} {
    return [sweep::run ihp-sg13g2 sg13_lv_nmos {{tt 27}} 1 [file join $::folder $out]]
}

# ngspice is taken from the test's PATH, and Tcl remembers where it found a command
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

proc stale {out} {
    set path [file join $::folder $out sg13_lv_nmos.tt.27.tsv]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# a table from an earlier sweep"
    close $channel
    return $path
}

# checks before anything runs
test sweep-wrong-kit {} -body {
    sweep::run nokit sg13_lv_nmos {{tt 27}} 1 [file join $folder tables]
} -returnCodes error -match glob -result {sweep: kit nokit not found under * (PDK_ROOT)}

test sweep-missing-section {} -body {
    sweep::run ihp-sg13g2 sg13_lv_nmos {{xx 27}} 1 [file join $folder tables]
} -returnCodes error -result {sweep: cornerMOSlv.lib of kit ihp-sg13g2 has no section mos_xx}

test sweep-unknown-device {} -body {
    sweep::run ihp-sg13g2 sg13_hv_nmos {{tt 27}} 1 [file join $folder tables]
} -returnCodes error -result {sweep: no table for device sg13_hv_nmos; the tables cover sg13_lv_nmos and sg13_lv_pmos}

test sweep-unwritable-folder {} -body {
    sweep::run ihp-sg13g2 sg13_lv_nmos {{tt 27}} 1 [file join [case grid_table.tsv] tables]
} -returnCodes error -match glob -result {sweep: cannot make the table folder *grid_table.tsv/tables: *}

test sweep-no-jobs {} -body {
    sweep::run ihp-sg13g2 sg13_lv_nmos {{tt 27}} 0 [file join $folder tables]
} -returnCodes error -result {sweep: --jobs must be a whole number of at least 1, not 0}

test sweep-corner-garbled {} -body {
    sweep::parse_corner tt
} -returnCodes error -result {sweep: corner tt is not PROCESS.TEMP, for example tt.27}

test sweep-corner-cold {} -body {
    sweep::parse_corner ff.-40
} -result {ff -40}

test sweep-no-ngspice {} -body {
    with_ngspice no_such_folder {
        set ::env(PATH) [case no_such_folder]
        tt27
    }
} -returnCodes error -result {sweep: ngspice is not on PATH}

# failures of the simulator leave no table under the final name
test sweep-ngspice-error {} -setup {
    set old [stale error]
} -body {
    with_ngspice fake_ngspice_error {
        catch {tt27 error} message
    }
    list $message [file exists $old] [file exists $old.tmp]
} -match glob -result {{sweep: sg13_lv_nmos.tt.27: ngspice reported: Error: unknown subckt: * (see *ngspice.log)} 0 0}

test sweep-ngspice-crash {} -setup {
    set old [stale crash]
} -body {
    with_ngspice fake_ngspice_crash {
        catch {tt27 crash} message
    }
    list $message [file exists $old]
} -match glob -result {{sweep: sg13_lv_nmos.tt.27: ngspice failed: * (see *ngspice.log)} 0}

test sweep-short-data {} -setup {
    set old [stale short]
} -body {
    with_ngspice fake_ngspice_short {
        catch {tt27 short} message
    }
    list $message [file exists $old] [file exists $old.tmp]
} -match glob -result {{sweep: sg13_lv_nmos.tt.27: *sweep.txt:1: expected 243 fields, found 3} 0 0}

# deck
test deck-nmos-signs {} -body {
    set deck [sweep::deck ihp-sg13g2 sg13_lv_nmos tt 27]
    list [regexp -line {^alter vb dc=-0.4$} $deck] [regexp -line {^alter vd dc=1.32$} $deck] \
        [regexp -line {^dc vg 0 1.32 0.02$} $deck]
} -result {1 1 1}

test deck-pmos-signs {} -body {
    set deck [sweep::deck ihp-sg13g2 sg13_lv_pmos ss -40]
    list [regexp -line {^alter vb dc=0.4$} $deck] [regexp -line {^alter vd dc=-0.01$} $deck] \
        [regexp -line {^dc vg 0 -1.32 -0.02$} $deck] [regexp -line {^\.temp -40$} $deck] \
        [regexp -line {mos_ss$} $deck]
} -result {1 1 1 1 1}

test deck-devices {} -body {
    set deck [sweep::deck ihp-sg13g2 sg13_lv_nmos tt 27]
    list [llength [regexp -all -line -inline {^XM[0-9]+ d g 0 b sg13_lv_nmos w=5u l=\S+ ng=1 m=1$} $deck]] \
        [regexp -line {^XM12 .* l=8u } $deck] [llength [regexp -all -line -inline {^dc } $deck]]
} -result {12 1 72}

test deck-grid {} -body {
    list [llength [sweep::vgs_points]] [lindex [sweep::vgs_points] end]
} -result {67 1.32}

test checksum-line {} -body {
    list [sweep::checksum "a\n"] [sweep::checksum "b\n"]
} -result [list "# crc32: [zlib crc32 a\n]\n" "# crc32: [zlib crc32 b\n]\n"]

test kit-version {} -body {
    sweep::kit_version ihp-sg13g2
} -match glob -result {ihp-sg13g2 (change log *, PSP 103.6 revision 200310)}

test header-columns {} -body {
    lindex [split [string trim [sweep::header ihp-sg13g2 sg13_lv_pmos ff 125]] \n] end
} -result [join [concat {L VGS VDS VSB gm/ID gm/gds ID/W Cgg/W vdsat vth gds/W} \
    [concat {*}[lmap width {0.15 0.4 1.2 5} {list ID/W@$width il/W@$width ig/W@$width}]]] \t]

# sweep data
test convert-missing-file {} -body {
    sweep::convert [file join $folder no_such.txt] sg13_lv_nmos
} -returnCodes error -match glob -result {*no_such.txt*}

test convert-garbled {} -setup {
    set path [file join $folder garbled.txt]
    set channel [open $path w]
    puts $channel " v-sweep[string repeat { x} 242]"
    puts $channel " 0[string repeat { 1e-3} 241] nan"
    close $channel
} -body {
    sweep::convert $path sg13_lv_nmos
} -returnCodes error -match glob -result {sweep: *garbled.txt:2: not a number: nan}

test convert-empty {} -setup {
    set path [file join $folder empty.txt]
    close [open $path w]
} -body {
    sweep::convert $path sg13_lv_nmos
} -returnCodes error -match glob -result {sweep: *empty.txt holds 0 sweeps, expected 72}

# drawn devices
test drawn-fields-pmos {a PMOS meter reads negative currents, which the table turns round} -body {
    sweep::drawn_fields -1 0.5 {1.5e-9 -1.8e-9 2e-15 4e-9 -4.8e-9 -4e-15 1.2e-8 -1.2e-8 0 5e-8 -5e-8 1e-14}
} -result "\t1e-08\t2e-09\t-1.33333e-14\t1e-08\t2e-09\t1e-14\t1e-08\t0\t0\t1e-08\t0\t-2e-15"

test drawn-fields-nmos {} -body {
    sweep::drawn_fields 1 0.5 {1.5e-9 1.8e-9 2e-15 4e-9 4e-9 0 1.2e-8 1.2e-8 0 5e-8 5e-8 0}
} -result "\t1e-08\t2e-09\t1.33333e-14\t1e-08\t0\t0\t1e-08\t0\t0\t1e-08\t0\t0"

test drawn-fields-no-channel {} -body {
    sweep::drawn_fields 1 0.5 {1.5e-9 1.8e-9 2e-15 0 4e-9 0 1.2e-8 1.2e-8 0 5e-8 5e-8 0}
} -returnCodes error -result {the drawn 0.4 um device at L 0.5 carries no channel current (0 A)}

test drawn-fields-short {} -body {
    sweep::drawn_fields 1 0.5 {1.5e-9 1.8e-9 2e-15 4e-9 4e-9 0}
} -returnCodes error -result {the drawn devices at L 0.5 give 6 values, expected 12}

test deck-drawn-devices {four drawn widths per length, pre_layout=0, with meters at drain and gate} -body {
    set deck [sweep::deck ihp-sg13g2 sg13_lv_nmos tt 27]
    list [llength [regexp -all -line -inline {^XD[0-9]+ d[0-9]+ g[0-9]+ 0 b sg13_lv_nmos w=\S+ l=\S+ ng=1 m=1 pre_layout=0$} $deck]] \
        [regexp -line {^XD48 d48 g48 0 b sg13_lv_nmos w=5u l=8u ng=1 m=1 pre_layout=0$} $deck] \
        [regexp -line {^VMD1 d d1 0$} $deck] [regexp {i\(vmd48\) i\(vmg48\)} $deck]
} -result {48 1 1 1}

cleanupTests
