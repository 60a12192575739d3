package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set command [file join $root bin kaypixelsizer]
set folder [file join $root build unit cli]
file delete -force $folder
file mkdir $folder
file copy [file join $root tests cases grid_table.tsv] [file join $folder sg13_lv_nmos.tt.27.tsv]
file copy [file join $root tests cases grid_table.tsv] [file join $folder sg13_lv_nmos.ff.-40.tsv]

# the same grid as a PMOS table
set channel [open [file join $root tests cases grid_table.tsv]]
set text [read $channel]
close $channel
set channel [open [file join $folder sg13_lv_pmos.tt.27.tsv] w]
puts -nonewline $channel [string map {"# device: sg13_lv_nmos" "# device: sg13_lv_pmos"} $text]
close $channel

# folders with no tables and with a garbled one
set empty [file join $folder empty]
file mkdir $empty
set channel [open [file join $empty notes.txt] w]
puts $channel "no tables here"
close $channel
set garbled [file join $folder garbled]
file mkdir $garbled
set channel [open [file join $garbled sg13_lv_nmos.tt.27.tsv] w]
puts $channel "L VGS VDS VSB"
close $channel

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

test cli-suffix-micro {} -body {
    list [call lookup sg13_lv_nmos tt.27 gm/ID L=0.5u VGS=0.1 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=0.5 VGS=0.1 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=1U VGS=0.1 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=1 VGS=0.1 VDS=0.1 VSB=0 --tables $folder]
} -result {{0 26.9434} {0 26.9434} {1 {lookup: L=1.0 is outside the table, which covers 0.13 to 0.52}}\
    {1 {lookup: L=1.0 is outside the table, which covers 0.13 to 0.52}}}

test cli-suffix-milli {} -body {
    list [call lookup sg13_lv_nmos tt.27 gm/ID L=0.13 VGS=150m VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=0.13 VGS=0.15 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=0.13 VGS=450M VDS=0.1 VSB=0 --tables $folder]
} -result {{0 22.5} {0 22.5} {1 {lookup: VGS=0.45 is outside the table, which covers 0 to 0.3}}}

test cli-suffix-nano {} -body {
    list [call lookup sg13_lv_nmos tt.27 gm/ID L=450n VGS=0.1 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 gm/ID L=0.45 VGS=0.1 VDS=0.1 VSB=0 --tables $folder]
} -result {{0 26.7914} {0 26.7914}}

# 600n * 1e-9 * 1e6 is 0.6000000000000001 and 3e8n * 1e-9 is 0.30000000000000004
test cli-suffix-exact {} -body {
    list [call lookup sg13_lv_nmos tt.27 vth L=600n VGS=0.1 VDS=0.1 VSB=0 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=3e8n VDS=0.1 VSB=0 --tables $folder]
} -result {{1 {lookup: L=0.6 is outside the table, which covers 0.13 to 0.52}} {0 0.295}}

test cli-suffix-other {} -body {
    list [call lookup sg13_lv_nmos tt.27 vth L=130000p VGS=100e-3 VDS=200000u VSB=3e-4k --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 VGS L=0.13 VDS=0.1 VSB=0 gm/ID=22500m --tables $folder]
} -result {{0 0.32} {0 0.15}}

test cli-bare-number {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=1e-1 VDS=.2 VSB=+0.3 --tables $folder
} -result {0 0.32}

# read as decimal, where expr would take 010 as octal
test cli-leading-zero {} -body {
    list [call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=010 --tables $folder] \
        [call lookup sg13_lv_nmos tt.27 vth L=1.3e-010k VGS=0.1 VDS=0.2 VSB=0.3 --tables $folder]
} -result {{1 {lookup: VSB=10.0 is outside the table, which covers 0 to 0.4}} {0 0.32}}

foreach {name point} {
    double-suffix L=1uu
    unknown-suffix L=1x
    meg L=1meg
    letters VGS=abc
    empty VDS=
    bare-exponent VSB=1e
    suffix-first L=u1
    two-points VGS=0.1.2
    gm-id gm/ID=22.5s
} {
    test cli-garbled-$name {} -body {
        call lookup sg13_lv_nmos tt.27 VGS L=0.13 VGS=0.1 VDS=0.1 VSB=0 gm/ID=22.5 $point --tables $folder
    } -result [list 1 "lookup: $point is not a number with an optional SPICE scale suffix (f p n u m k)"]
}

test cli-unknown-key {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 W=1x --tables $folder
} -result {1 {lookup: unknown key W; give L, VGS, VDS, VSB}}

test cli-missing-table {} -body {
    call lookup sg13_lv_nmos ss.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $folder
} -result [list 1 "lookup: no table for sg13_lv_nmos at corner ss.27; the tables in $folder cover ff.-40, tt.27"]

test cli-unknown-corner {} -body {
    call lookup sg13_lv_pmos xx.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $folder
} -result [list 1 "lookup: no table for sg13_lv_pmos at corner xx.27; the tables in $folder cover tt.27"]

test cli-unknown-device {} -body {
    call lookup sg13_hv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $folder
} -result [list 1 "lookup: no table for device sg13_hv_nmos; the tables in $folder cover sg13_lv_nmos, sg13_lv_pmos"]

test cli-no-tables {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $empty
} -result [list 1 "lookup: there are no tables in $empty; make tables writes them to build/tables"]

test cli-no-folder {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables [file join $folder absent]
} -result [list 1 "lookup: there are no tables in [file join $folder absent]; make tables writes them to build/tables"]

test cli-garbled-corner {} -body {
    call lookup sg13_lv_nmos tt27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $folder
} -result {1 {sweep: corner tt27 is not PROCESS.TEMP, for example tt.27}}

test cli-garbled-table {} -body {
    call lookup sg13_lv_nmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0 --tables $garbled
} -result [list 1 "table: [file join $garbled sg13_lv_nmos.tt.27.tsv]:1: no device line before the header"]

test cli-pmos-table {} -body {
    call lookup sg13_lv_pmos tt.27 vth L=0.13 VGS=0.1 VDS=0.2 VSB=0.3 --tables $folder
} -result {0 0.32}

test cli-garbled-point {} -body {
    call lookup sg13_lv_nmos tt.27 vth L0.13 --tables $folder
} -result {1 {lookup: L0.13 is not key=value}}

test cli-wrong-kit {} -body {
    call sweep --kit nokit --out $folder
} -match glob -result {1 {sweep: kit nokit not found under *}}

test cli-unknown-option {} -body {
    call sweep --core 2
} -result {1 {unknown option --core}}

# score options, refused before ngspice runs
test cli-score-unknown-option {} -body {
    call score --point 10
} -result {1 {unknown option --point}}

test cli-score-option-without-value {} -body {
    call score --seed
} -result {1 {option --seed needs a value}}

test cli-score-argument {} -body {
    call score extra
} -result {1 {score takes no argument extra}}

# the balance step on the committed sizes and the real tables
set sizes [file join $root design pixel_amp.sizes]
set tables [file join $root build tables]

# the fields of one row of the balance table, by the names of its header
proc balance_row {output corner node} {
    set lines [split $output \n]
    set header [split [lindex $lines 0] \t]
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[lrange $fields 0 1] eq [list $corner $node]} {
            return [concat {*}[lmap name $header value $fields {list $name $value}]]
        }
    }
    error "no row for $corner $node in: $output"
}

test cli-balance-table {six rows under the header, the locked corners at both bias nodes} -body {
    lassign [call balance $sizes --tables $tables] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lmap line [lrange $lines 1 end] {
        join [lrange [split $line \t] 0 1] .
    }]
} -result [list 0 7 "corner\tnode\tbalance_a\tnet_a\ttracking_a\tregime\tdiode_v\tconductance_s\ttau_end_s\ttau_after_s\tpole_s\tout_drift_v_per_s" \
    {tt.27.vb1 tt.27.vb2 ss.125.vb1 ss.125.vb2 ff.-40.vb1 ff.-40.vb2}]

test cli-balance-garbled-current {} -body {
    call balance $sizes --vb1 1x --tables $tables
} -result {2 {balance: --vb1 1x is not a current of zero or more with an optional SPICE scale suffix (f p n u m k)}}

test cli-balance-negative-current {} -body {
    call balance $sizes --vb2 -1n --tables $tables
} -result {2 {balance: --vb2 -1n is not a current of zero or more with an optional SPICE scale suffix (f p n u m k)}}

test cli-balance-zero-time {} -body {
    call balance $sizes --after 0 --tables $tables
} -result {2 {balance: --after 0 is not a time above zero with an optional SPICE scale suffix (f p n u m k)}}

test cli-balance-unknown-option {} -body {
    call balance $sizes --vb3 1n
} -result {2 {unknown option --vb3}}

test cli-balance-no-sizes {} -body {
    call balance --vb1 1n
} -result {2 {balance needs one sizes file}}

# tau / tau_law is g n kT/q / I at the same loop gain and C_str, I the net and tracking currents and n kT/q the inverse
# of the table's gm/ID at the diode's voltage and MDIO1's source near OUT1
test cli-balance-forward {1 nA into VB1 makes MDIO1 forward at tt.27, within 10 % of the weak-inversion law} -body {
    lassign [call balance $sizes --vb1 1n --tables $tables] status output
    set row [balance_row $output tt.27 vb1]
    set voltage [dict get $row diode_v]
    lassign [call lookup sg13_lv_nmos tt.27 gm/ID L=1 VGS=$voltage VDS=$voltage VSB=0.45 --tables $tables] - gm_id
    set law [expr {[dict get $row tau_end_s] * [dict get $row conductance_s] / (([dict get $row net_a] + [dict get $row tracking_a]) * $gm_id)}]
    list $status [dict get $row balance_a] [dict get $row regime] \
        [expr {abs($law / [dict get $row tau_end_s] - 1.0) <= 0.1}]
} -result {0 1e-09 forward 1}

test cli-usage {} -body {
    lindex [call] 0
} -result 2

cleanupTests
