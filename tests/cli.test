package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set command [file join $root bin kaypixelsizer]
set folder [file join $root build unit cli]
file delete -force $folder
file mkdir $folder
file copy [file join $root tests cases grid_table.tsv] [file join $folder sg13_lv_nmos.tt.27.tsv]

# output and exit status of one call
proc call {args} {
    set status [catch {exec tclsh $::command {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test cli-lookup {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0.3 --tables $folder
} -result {0 0.32}

test cli-inverse {} -body {
    call lookup sg13_lv_nmos tt.27 VGS L=0.13 VDS=0.1 VSB=0 gm/ID=22.5 --tables $folder
} -result {0 0.15}

test cli-outside {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.4 VDS=0.2 VSB=0 --tables $folder
} -result {1 {lookup: VGS=0.4 is outside the table, which covers 0 to 0.3}}

test cli-missing-table {} -body {
    call lookup sg13_lv_nmos ss.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $folder
} -match glob -result {1 {table: cannot read *sg13_lv_nmos.ss.27.tsv}}

test cli-garbled-point {} -body {
    call lookup sg13_lv_nmos tt.27 vth L0.13 --tables $folder
} -result {1 {lookup: L0.13 is not key=value}}

test cli-wrong-kit {} -body {
    call sweep --kit nokit --out $folder
} -match glob -result {1 {sweep: kit nokit not found under *}}

test cli-unknown-option {} -body {
    call sweep --core 2
} -result {1 {unknown option --core}}

test cli-usage {} -body {
    lindex [call] 0
} -result 2

cleanupTests
