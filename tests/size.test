package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer size.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# equations against figures computed outside the sizer

test eq3-paper-example {the paper's example gives close to 170 uV per electron} -body {
    set gain [size::charge_gain [size::ceq 0.805e-15 36e-15 250]]
    list [near $gain 170e-6 0.02] [format %.1f [expr {$gain * 1e6}]]
} -result {1 168.3}

test eq3-in-phase-coupling {0.02 fF to a node at +1000 takes 19.98 fF off the input side} -body {
    format %.4f [expr {[size::ceq 0.1e-15 40e-15 100 {0.02e-15 1000}] * 1e15}]
} -result 0.3012

test eq3-latch {couplings that outweigh the input capacitance latch the stage} -body {
    size::ceq 0.1e-15 40e-15 100 {0.06e-15 1000}
} -returnCodes error -match glob -result {*latches*}

test eq3-no-gain {} -body {
    size::ceq 0.1e-15 40e-15 0
} -returnCodes error -match glob -result {*gain above zero*}

test eq1-ktc {kT/C on 350 fF at 300 K is 109 uV} -body {
    set noise [size::ktc 350e-15 300]
    list [near $noise 109e-6 0.01] [format %.1f [expr {$noise * 1e6}]]
} -result {1 108.8}

test eq5-hand {white term of eq. 5 at 300 K, 2 pF, gml 30 uS, gmi 120 uS, go2 4 uS, 41 fF + 0.15 fF} -body {
    format %.3f [size::eq5 300 2e-12 30e-6 120e-6 4e-6 41e-15 0.15e-15]
} -result 2.386

test mim-plate {11 x 21.06 um of cap_cmim} -body {
    format %.2f [expr {[size::mim 11 21.06] * 1e15}]
} -result 350.05

test storage-rounds-up {the plate length reaches C_str on the 5 nm grid} -body {
    lassign [size::storage [dict create cstr_width 11e-6 c_str 350e-15]] w l
    list $w $l [expr {[size::mim $w $l] >= 350e-15}] [expr {[size::mim $w [expr {$l - 0.005}]] < 350e-15}]
} -result {11.0 21.06 1 1}

test coupling-division {the square plate gives at least the division asked for} -body {
    set spec [dict create cc_division 0.85]
    set side [size::coupling $spec 3.29e-15]
    set cc [size::mim $side $side]
    set smaller [size::mim [expr {$side - 0.05}] [expr {$side - 0.05}]]
    list $side [expr {$cc / ($cc + 3.29e-15) >= 0.85}] [expr {$smaller / ($smaller + 3.29e-15) < 0.85}]
} -result {3.5 1 1}

test grid-width {} -body {
    list [size::grid_width 0.1234 0.15] [size::grid_width 3.1234 0.15] [size::grid_width 3.1226 0.15]
} -result {0.15 3.125 3.125}

# the spec reader

test spec-project {} -body {
    set spec [spec::load [file join $root design pixel_amp.spec]]
    list [format %.3g [dict get $spec c_in]] [dict get $spec gm_id MIN1] [llength [dict get $spec lengths MLD1]]
} -result {3.6e-14 10.25 6}

test spec-missing-file {} -body {
    spec::load [case no_such.spec]
} -returnCodes error -match glob -result {spec: cannot read *}

test spec-missing-key {} -body {
    spec::load [case spec_no_load.spec]
} -returnCodes error -match glob -result {spec: * has no c_load}

test spec-garbled {} -body {
    spec::load [case spec_garbled.spec]
} -returnCodes error -match glob -result {spec: *:22: 350ff is not a number}

test spec-negative-current {} -body {
    spec::load [case spec_negative_current.spec]
} -returnCodes error -match glob -result {spec: *:18: stage2_current must be above zero, not -4u}

test spec-zero-current {} -body {
    spec::load [case spec_zero_current.spec]
} -returnCodes error -match glob -result {spec: *:16: stage1_current must be above zero, not 0}

test spec-repeated {} -body {
    spec::load [case spec_repeated.spec]
} -returnCodes error -match glob -result {spec: *:89: c_in is given twice}

test spec-unknown-key {} -body {
    spec::load [case spec_unknown_key.spec]
} -returnCodes error -match glob -result {spec: *:89: unknown key c_tail}

test spec-two-widths {} -body {
    spec::load [case spec_two_widths.spec]
} -returnCodes error -match glob -result {spec: *:67: width takes one value for MDIO2}

test spec-width-other-device {a width the sizer would not read fails rather than pass unused} -body {
    set path [file join $root build unit size spec_width_mld1.spec]
    file mkdir [file dirname $path]
    set channel [open [file join $root design pixel_amp.spec]]
    set text [read $channel]
    close $channel
    regsub -line {^width MDIO2 .*$} $text {width MLD1          1u} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    spec::load $path
} -returnCodes error -match glob -result {spec: *: the sizer reads a width for MDIO2 only, not for MLD1}

test spec-two-gm-id {} -body {
    spec::load [case spec_two_gm_id.spec]
} -returnCodes error -match glob -result {spec: *:67: gm_id takes one value for MIN1}

# the fixture has no designed balance, so its copy gets both keys at zero
test spec-over-budget {a first current that the supply budget cannot hold names the row} -body {
    set path [file join $root build unit size spec_over_budget.spec]
    file mkdir [file dirname $path]
    file copy -force [case spec_over_budget.spec] $path
    set channel [open $path a]
    puts $channel "balance_vb1 0\nbalance_vb2 0"
    close $channel
    size::run [spec::load $path] [file join $root build tables]
} -returnCodes error -match glob -result {size: row supply_current cannot be met: * take 16 uA against a budget of 15 uA}

test drift-load-no-length {a stage 1 floor that no length of MLD1 reaches is named, with what each gave} -body {
    set path [file join $root build unit size spec_high_floor.spec]
    file mkdir [file dirname $path]
    set channel [open [file join $root design pixel_amp.spec]]
    set text [read $channel]
    close $channel
    regsub -line {^stage1_gain_db .*$} $text {stage1_gain_db      40} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    size::run [spec::load $path] [file join $root build tables]
} -returnCodes error -match glob -result {size: no length of MLD1 keeps stage 1 at its floor of 40* dB (2.0 um * dB*)}

# rows that no size meets, on a made-up design: two locked corners and two headroom corners

proc solution {gain1 gain2 margins} {
    dict create gain1 $gain1 gain2 $gain2 margins $margins \
        ops [dict create MIN1 {cgg 5e-15} MIN2 {gm 40e-6} MCAS2 {gm 60e-6}]
}

proc made_up {gain1 margins_a margins_b {hot 1.1}} {
    set locked [dict create tt.27 [solution $gain1 12 {}] ss.125 [solution [expr {$gain1 * $hot}] 12 {}]]
    set corners [dict create tt.27 [solution 1 1 $margins_a] ss.-40 [solution 1 1 $margins_b]]
    return [dict create division 0.85 locked $locked corners $corners]
}

set rows_spec [dict create sat_margin 0.05 gain_db 50 charge_gain 1e-3 out2_swing 0.35 \
    signal_electrons 100 c_in 36e-15 c_p 0.15e-15 c_out2_in 0 c_n2_in 0 c_out2_budget 0.02e-15 \
    c_n2_budget 0.3e-15 vdd_low 1.08]

test rows-met {} -body {
    size::rows [made_up 100 {MIN1 0.06 MIN2 0.051} {MIN1 0.07 MCAS2 0.09}] $rows_spec
} -result {}

test rows-margin-just-past {49 mV at one corner fails and names it} -body {
    size::rows [made_up 100 {MIN1 0.06 MIN2 0.051} {MIN1 0.049 MCAS2 0.09}] $rows_spec
} -returnCodes error -result {size: row sat_margin cannot be met: the least predicted VDS - VDSAT at 1.08 V is 49.0 mV (MIN1 at ss.-40), against 50 mV}

test rows-margin-other-order {} -body {
    size::rows [made_up 100 {MIN1 0.049 MIN2 0.051} {MIN1 0.06 MCAS2 0.09}] $rows_spec
} -returnCodes error -match glob -result {*49.0 mV (MIN1 at tt.27)*}

test rows-gain-unmet {the gain row names the best gain reached and its corner} -body {
    size::rows [made_up 20 {MIN1 0.06} {MIN1 0.07}] $rows_spec
} -returnCodes error -result {size: row gain cannot be met: the best sizing gives 46.2 dB at tt.27, against 50 dB}

test rows-gain-other-order {} -body {
    size::rows [made_up 20 {MIN1 0.06} {MIN1 0.07} 0.9] $rows_spec
} -returnCodes error -result {size: row gain cannot be met: the best sizing gives 45.3 dB at ss.125, against 50 dB}

test rows-swing {the highest charge gain must keep 100 electrons inside the swing} -body {
    set spec [dict replace $rows_spec out2_swing 0.2]
    size::rows [made_up 100 {MIN1 0.06} {MIN1 0.07}] $spec
} -returnCodes error -match glob -result {size: the OUT2 swing cannot be met: 100 electrons take * mV at the highest charge gain, against 200 mV}

test rows-latch {} -body {
    set spec [dict replace $rows_spec c_out2_budget 0.05e-15]
    size::rows [made_up 100 {MIN1 0.06} {MIN1 0.07}] $spec
} -returnCodes error -match glob -result {size: the in-phase couplings at their budgets latch the stage: loop gain * at ss.125}

test rows-open {a row that the pending list holds open is reported, not an error} -body {
    set size::report {}
    size::rows [made_up 100 {MIN1 0.06} {MIN1 0.049}] $rows_spec {sat_margin}
    string match {*49.0 mV (MIN1 at ss.-40)*open in signoff/pending} [lindex $size::report end]
} -result 1

test rows-open-other-row {a row open in the list does not excuse another} -body {
    size::rows [made_up 20 {MIN1 0.06} {MIN1 0.049}] $rows_spec {sat_margin}
} -returnCodes error -match glob -result {size: row gain cannot be met*}

test open-rows {} -body {
    size::open_rows [case size_pending.txt]
} -result sat_margin

test open-rows-missing {} -body {
    size::open_rows [case no_such_pending]
} -returnCodes error -match glob -result {cannot read the pending list *}

# choices on the real tables, which make unit builds first

set tables [file join $root build tables]
set size::folder $tables
set choice_spec [dict create w_min 0.15e-6 w_max 10e-6 margin 0.1 gm_id {MIN1 20} \
    lengths {MIN1 {0.13e-6 0.25e-6 0.5e-6}}]

test input-least-leakage {MIN1 takes the length with the least gate current, whatever the order} -body {
    set forward [size::input_device [dict create devices {}] $choice_spec MIN1 6e-6]
    dict set choice_spec lengths MIN1 {0.5e-6 0.25e-6 0.13e-6}
    set backward [size::input_device [dict create devices {}] $choice_spec MIN1 6e-6]
    set leaks {}
    foreach l {0.13 0.25 0.5} {
        lassign [size::width_for pmos tt.27 $l 20 6e-6 0.25 0 0.15 10] w
        lappend leaks [format %.3g [dict get [size::at_current pmos tt.27 $l $w 6e-6 0.25 0] ig]]
    }
    list [dict get [lindex $forward 0] devices MIN1 l] [dict get [lindex $backward 0] devices MIN1 l] \
        [expr {[lindex $forward 1] <= [tcl::mathfunc::min {*}$leaks] * 1.05}]
} -result {0.13 0.13 1}

test width-for-gm-id {the width found for a gm/ID gives that gm/ID back at the current} -body {
    lassign [size::width_for nmos tt.27 2.5 6 6e-6 0.45 0 0.15 10] w m
    set op [size::at_current nmos tt.27 2.5 [expr {$w * $m}] 6e-6 0.45 0]
    list $m [near [dict get $op gm/ID] 6 0.02]
} -result {1 1}

test table-missing {a table that is not there stops the sizer} -body {
    set size::folder [file join $root tests cases no_tables]
    array unset size::cache
    size::at_current nmos tt.27 1 1 1e-6 0.3 0
} -returnCodes error -match glob -result {table: cannot read *no_tables/sg13_lv_nmos.tt.27.tsv}

cleanupTests
