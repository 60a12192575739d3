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

set tables [file join $root build tables]
set folder [file join $root build unit balance]
file delete -force $folder
file mkdir $folder
size::use_tables $tables

# MDIO1 0.15/1 um with OUT1 at 0.45 V, a loop gain of 30 and the 350 fF store
set design [dict create devices [dict create MDIO1 {w 0.15 l 1.0 m 1} MDIO2 {w 0.15 l 1.5 m 1}]]
set source 0.45
set gain 30.0
set c_str 350e-15
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# gm and gds of the diode-connected device from the table, without the sizer's operating points
proc diode {current} {
    set data [size::table nmos tt.27]
    set vgs [table::diode_vgs_for_density $data [dict create L 1.0 VSB $::source] [expr {$current / 0.15}]]
    return [figures $vgs]
}

proc figures {vgs} {
    set point [dict create L 1.0 VGS $vgs VDS $vgs VSB $::source]
    set data [size::table nmos tt.27]
    set id [expr {[table::lookup $data ID/W $point] * 0.15}]
    set gm [expr {[table::lookup $data gm/ID $point] * $id}]
    set gds [expr {[table::lookup $data gds/W $point] * 0.15}]
    return [list $vgs $id $gm $gds]
}

# the slope factor of the weak-inversion law, from the peak gm/ID along VGS at L = 1 um
proc slope_factor {} {
    set data [size::table nmos tt.27]
    set peak 0.0
    foreach vgs [dict get $data grid VGS] {
        if {$vgs >= 0.05 && $vgs <= 0.3} {
            set peak [expr {max($peak, [table::lookup $data gm/ID [dict create L 1.0 VGS $vgs VDS 0.2 VSB $::source]])}]
        }
    }
    return [expr {1.0 / ($peak * $::thermal)}]
}

# regimes

test balance-forward-tau {1 nA through MDIO1 closes the loop with C / ((1 + A) g) from the table} -body {
    set result [size::balance $design tt.27 MDIO1 1e-9 $source $gain $c_str]
    lassign [diode 1e-9] vgs id gm gds
    set tau [expr {$c_str / ((1.0 + $gain) * ($gm + $gds))}]
    set law [expr {$c_str * [slope_factor] * $thermal / ((1.0 + $gain) * 1e-9)}]
    list [dict get $result regime] [near [dict get $result tau] $tau 1e-6] [near $id 1e-9 1e-3] \
        [near [dict get $result tau] $law 0.3] [near [dict get $result diode_v] $vgs 1e-9]
} -result {forward 1 1 1 1}

test balance-near-zero-conductance {20 pA leaves MDIO1 under 3 kT/q, where the slope of its curve there sets tau} -body {
    set result [size::balance $design tt.27 MDIO1 20e-12 $source $gain $c_str]
    lassign [diode 20e-12] vgs - gm gds
    list [dict get $result regime] [expr {[dict get $result diode_v] < 3.0 * $thermal}] \
        [near [dict get $result diode_v] $vgs 1e-6] \
        [near [dict get $result conductance] [expr {$gm + $gds}] 1e-6] \
        [near [dict get $result tau] [expr {$c_str / ((1.0 + $gain) * ($gm + $gds))}] 1e-6]
} -result {near_zero 1 1 1 1}

test balance-under-the-floor {a current whose diode voltage lies under 10 mV is taken at 10 mV} -body {
    lassign [figures 0.01] - floor_current gm gds
    set result [size::balance $design tt.27 MDIO1 [expr {0.5 * $floor_current}] $source $gain $c_str]
    list [dict get $result regime] [dict get $result diode_v] [near [dict get $result conductance] [expr {$gm + $gds}] 1e-9]
} -result {near_zero 0.01 1}

test balance-reverse-drift {a net of -1 pA opens the loop and VB drifts at net / C_str} -body {
    set result [size::balance $design tt.27 MDIO1 -1e-12 $source $gain $c_str]
    list [dict get $result regime] [dict get $result tau] [expr {[dict get $result drift] == -1e-12 / $c_str}]
} -result {reverse Inf 1}

# regime boundaries

test balance-boundary-three-thermal {the near-zero boundary current is the diode's at 3 kT/q of the corner} -body {
    set result [size::balance $design tt.27 MDIO1 1e-9 $source $gain $c_str]
    lassign [figures [expr {3.0 * $thermal}]] - id
    near [dict get $result boundary] $id 1e-9
} -result 1

test balance-boundary-hot-corner {at 125 C the boundary moves to 3 kT/q at 398.15 K, above 0.1 V} -body {
    set hot [expr {3.0 * 1.380649e-23 * 398.15 / 1.602176634e-19}]
    set result [size::balance $design ss.125 MDIO1 1e-9 $source $gain $c_str]
    set id [expr {[table::lookup [size::table nmos ss.125] ID/W \
        [dict create L 1.0 VGS $hot VDS $hot VSB $source]] * 0.15}]
    list [format %.4f $hot] [near [dict get $result boundary] $id 1e-9]
} -result {0.1029 1}

test balance-boundary-just-below {a net just under the boundary current rests near zero} -body {
    set boundary [dict get [size::balance $design tt.27 MDIO1 1e-9 $source $gain $c_str] boundary]
    set result [size::balance $design tt.27 MDIO1 [expr {$boundary * (1 - 1e-6)}] $source $gain $c_str]
    list [dict get $result regime] [expr {[dict get $result diode_v] < 3.0 * $thermal}]
} -result {near_zero 1}

test balance-boundary-just-above {a net just over the boundary current is forward at 3 kT/q} -body {
    set boundary [dict get [size::balance $design tt.27 MDIO1 1e-9 $source $gain $c_str] boundary]
    set result [size::balance $design tt.27 MDIO1 [expr {$boundary * (1 + 1e-6)}] $source $gain $c_str]
    list [dict get $result regime] [near [dict get $result diode_v] [expr {3.0 * $thermal}] 1e-3]
} -result {forward 1}

test balance-zero-just-above {a net just over zero rests near zero with a finite tau} -body {
    set result [size::balance $design tt.27 MDIO1 1e-18 $source $gain $c_str]
    list [dict get $result regime] [expr {[dict get $result tau] < Inf}]
} -result {near_zero 1}

test balance-zero-just-below {a net just under zero drives the diode backwards} -body {
    set result [size::balance $design tt.27 MDIO1 -1e-18 $source $gain $c_str]
    list [dict get $result regime] [dict get $result tau]
} -result {reverse Inf}

test balance-zero-exactly {no net current leaves no equilibrium either} -body {
    dict get [size::balance $design tt.27 MDIO1 0.0 $source $gain $c_str] regime
} -result reverse

# the discharge after the bias clock

test balance-discharge-adds-net {21 us after the clock the diode carries the discharge plus the net} -body {
    lassign [size::discharge $design tt.27 MDIO1 21e-6 $source $gain $c_str 0.0] bare op
    set slope [expr {1.0 / [dict get $op gm/ID]}]
    lassign [size::discharge $design tt.27 MDIO1 21e-6 $source $gain $c_str 5e-12] with
    list [near $bare [expr {$c_str * $slope / ((1.0 + $gain) * 21e-6)}] 0.05] [expr {$with > $bare}] \
        [near [expr {$with - $bare}] 5e-12 0.2]
} -result {1 1 1}

test balance-discharge-outrun {a reverse net larger than the discharge leaves no forward current} -body {
    lassign [size::discharge $design tt.27 MDIO1 21e-6 $source $gain $c_str -1e-9] current op
    list [expr {$current < 0}] $op
} -result {1 {}}

# the designed balance in the operating point of the sized cell

set spec [spec::load [file join $root runs paper_cell pixel_amp.spec]]
set sized [size::from_sizes $spec [file join $root runs paper_cell pixel_amp.sizes]]

proc leakage {solution node} {
    expr {[dict get $solution switch$node] - [dict get $solution load_gate$node] \
        - [dict get $solution diode_gate$node]}
}

test balance-pull-up-vb1 {a pull-up into VB1 raises net1 by exactly the balance} -body {
    set bare [size::solve $sized tt.27 1.2]
    set solution [size::solve [dict replace $sized balance_vb1 1e-9] tt.27 1.2]
    list [near [expr {[dict get $solution net1] - [leakage $solution 1]}] 1e-9 1e-12] \
        [expr {[dict get $bare net1] == [leakage $bare 1]}] \
        [dict get $bare balance1 regime] [dict get $solution balance1 regime]
} -result {1 1 reverse forward}

test balance-pull-down-vb2 {a pull-down out of VB2 raises net2 by exactly the balance} -body {
    set bare [size::solve $sized tt.27 1.2]
    set solution [size::solve [dict replace $sized balance_vb2 1e-9] tt.27 1.2]
    list [near [expr {[dict get $solution net2] - [leakage $solution 2]}] 1e-9 1e-12] \
        [expr {[dict get $solution net2] > [dict get $bare net2] + 0.9e-9}] \
        [expr {[dict get $solution balance2 tau] < [dict get $bare balance2 tau]}]
} -result {1 1 1}

test balance-stage1-later {stage 1 was released bias_gap + bias_pulse before PHI_C2 falls} -body {
    set record [size::balance_corner $sized $spec [size::solve $sized tt.27 1.2] tt.27 21e-6]
    list [format %.3g [dict get $record vb1 elapsed]] [format %.3g [dict get $record vb2 elapsed]]
} -result {2.55e-05 2.1e-05}

test balance-reverse-out-drift {VB1 pulled down past what its loop needs moves OUT1 up, by the loop gain} -body {
    set pulled [dict replace $sized balance_vb1 -300e-12]
    set solution [size::solve $pulled tt.27 1.2]
    set record [dict get [size::balance_corner $pulled $spec $solution tt.27 21e-6] vb1]
    list [dict get $record regime] [near [dict get $record vb_drift] [expr {[dict get $record current] / $c_str}] 1e-12] \
        [near [dict get $record out_drift] [expr {-[dict get $solution vb1_gain] * [dict get $record vb_drift]}] 1e-12] \
        [expr {[dict get $record out_drift] > 0}]
} -result {reverse 1 1 1}

# the diode current each loop needs to follow its input's ramp
test pole-stage2 {stage 2's output pole is the column load over its output conductance, stage 1 has none} -body {
    set solution [size::solve $sized tt.27 1.2]
    set record [size::balance_corner $sized $spec $solution tt.27 21e-6]
    list [dict get $record vb1 pole] [near [dict get $record vb2 pole] [expr {2e-12 / [dict get $solution go2]}] 1e-12]
} -result {0.0 1}

test tracking-stage1-hand {C_str gm(MIN1) / gm(MLD1) times MIN1's gate current over the IN capacitance} -body {
    set solution [size::solve $sized tt.27 1.2]
    set ops [dict get $solution ops]
    set ramp [expr {[dict get $solution gate_in] / (36e-15 + [dict get $ops MIN1 cgg])}]
    set wanted [expr {350e-15 * [dict get $ops MIN1 gm] / [dict get $ops MLD1 gm] * $ramp}]
    set tracking [size::tracking $sized $spec $solution]
    list [near [dict get $tracking 1] $wanted 1e-9] [expr {[dict get $tracking 1] > 20e-12}] \
        [expr {[dict get $tracking in_ramp] > 0}]
} -result {1 1 1}

test tracking-stage2-hand {OUT1 follows VB1 down, CC passes its share to IN2, and VB2 must rise} -body {
    set solution [size::solve $sized tt.27 1.2]
    set ops [dict get $solution ops]
    set tracking [size::tracking $sized $spec $solution]
    set out1_ramp [expr {-[dict get $ops MIN1 gm] / [dict get $ops MLD1 gm] * [dict get $tracking in_ramp]}]
    set cc [size::mim [dict get $sized devices CC w] [dict get $sized devices CC l]]
    set total [expr {$cc + [dict get $ops MIN2 cgg] + 3e-15}]
    set in2_ramp [expr {($cc * $out1_ramp - [dict get $solution gate_in2]) / $total}]
    set wanted [expr {-350e-15 * [dict get $ops MIN2 gm] / [dict get $ops MLD2 gm] * $in2_ramp}]
    list [near [dict get $tracking 2] $wanted 1e-9] [near [dict get $tracking in2_ramp] $in2_ramp 1e-9] \
        [expr {[dict get $tracking 2] > 0}]
} -result {1 1 1}

test tracking-drives-forward {with the tracking current the tt diode of VB1 conducts, without it the leakage alone reverses it} -body {
    set solution [size::solve $sized tt.27 1.2]
    set record [dict get [size::balance_corner $sized $spec $solution tt.27 21e-6] vb1]
    list [expr {[dict get $record net] < 0}] [expr {[dict get $record current] > 0}] \
        [expr {[dict get $record regime] ne "reverse"}] \
        [near [dict get $record current] [expr {[dict get $record net] + [dict get $record tracking]}] 1e-12]
} -result {1 1 1 1}

test tracking-larger-gate-current {a larger gate current into IN asks for more tracking current, and a smaller one for less} -body {
    set solution [size::solve $sized tt.27 1.2]
    set more [dict replace $solution gate_in [expr {2 * [dict get $solution gate_in]}]]
    set less [dict replace $solution gate_in [expr {0.5 * [dict get $solution gate_in]}]]
    set base [dict get [size::tracking $sized $spec $solution] 1]
    list [near [dict get [size::tracking $sized $spec $more] 1] [expr {2 * $base}] 1e-12] \
        [near [dict get [size::tracking $sized $spec $less] 1] [expr {0.5 * $base}] 1e-12]
} -result {1 1}

test balance-in-terms {the gross and net currents into IN come from MIN1's gate} -body {
    set solution [size::solve $sized ff.-40 1.32]
    set record [dict get [size::balance_corner $sized $spec $solution ff.-40 21e-6] in]
    list [expr {[dict get $record gross] == abs([dict get $solution gate_in])}] \
        [expr {[dict get $record net] == [dict get $solution gate_in]}]
} -result {1 1}

# the budgets in the wording of the report

set budgets [dict create leak_in_gross 14e-15 leak_in_net 2e-15 leak_vb1_net 45e-15]

proc budget_text {gross net vb1} {
    size::budget_lines tt.27 [dict create in [dict create gross $gross net $net] \
        vb1 [dict create leakage $vb1]] $::budgets
}

test budget-in-gross-just-over {} -body {
    lindex [budget_text 14.2e-15 1e-15 1e-15] 0
} -match glob -result {leakage into IN tt.27: gross 0.0142 pA, 1.01 times its budget of 14 fA; net 0.001 pA, within*}

test budget-in-gross-just-under {} -body {
    lindex [budget_text 13.9e-15 1e-15 1e-15] 0
} -match glob -result {leakage into IN tt.27: gross 0.0139 pA, within its budget of 14 fA;*}

test budget-in-net-just-over {} -body {
    lindex [budget_text 3e-15 2.05e-15 1e-15] 0
} -match glob -result {*; net 0.00205 pA, 1.02 times its budget of 2 fA (MIN1's gate*}

test budget-in-net-just-under {} -body {
    lindex [budget_text 3e-15 1.95e-15 1e-15] 0
} -match glob -result {*; net 0.00195 pA, within its budget of 2 fA (MIN1's gate*}

test budget-in-net-negative {a net flowing out of IN counts by its magnitude} -body {
    lindex [budget_text 3e-15 -2.05e-15 1e-15] 0
} -match glob -result {*; net -0.00205 pA, 1.02 times its budget of 2 fA*}

test budget-vb1-just-over {} -body {
    lindex [budget_text 1e-15 1e-15 -45.5e-15] 1
} -result {leakage into VB1 tt.27: net -0.0455 pA without the designed balance, 1.01 times its budget of 45 fA}

test budget-vb1-just-under {} -body {
    lindex [budget_text 1e-15 1e-15 44.5e-15] 1
} -result {leakage into VB1 tt.27: net 0.0445 pA without the designed balance, within its budget of 45 fA}

test budget-large-ratio {} -body {
    size::against 4.75e-12 2e-15
} -result {2375 times its budget of 2 fA}

# the table of the command

test balance-table-rows {} -body {
    set balance [size::balance_locked $spec [file join $root design pixel_amp.sizes] $tables 21e-6]
    set lines [size::balance_table $balance]
    list [llength $lines] [lindex $lines 0] [lmap line [lrange $lines 1 end] {
        join [lrange [split $line \t] 0 1] .
    }]
} -result [list 7 "corner\tnode\tbalance_a\tnet_a\ttracking_a\tregime\tdiode_v\tconductance_s\ttau_end_s\ttau_after_s\tpole_s\tout_drift_v_per_s" \
    {tt.27.vb1 tt.27.vb2 ss.125.vb1 ss.125.vb2 ff.-40.vb1 ff.-40.vb2}]

test balance-table-inf {an open loop prints Inf and the output drift; a closed one prints no drift} -body {
    set balance [dict create tt.27 [dict create vb1 [dict create balance 0 net -1e-12 tracking 2e-13 \
        regime reverse diode_v 0.0 conductance 0.0 tau Inf tau_after 5e-5 pole 0.0 out_drift 90.0] vb2 [dict create \
        balance 1e-9 net 1.2e-9 tracking 3e-11 regime forward diode_v 0.3 conductance 3e-8 tau 4e-7 \
        tau_after 3.9e-7 pole 2e-7 out_drift 5.0]]]
    lrange [size::balance_table $balance] 1 end
} -result [list "tt.27\tvb1\t0\t-1e-12\t2e-13\treverse\t0\t0\tInf\t5e-05\t0\t90" \
    "tt.27\tvb2\t1e-09\t1.2e-09\t3e-11\tforward\t0.3\t3e-08\t4e-07\t3.9e-07\t2e-07\t0"]

# the spec keys

proc spec_with {lines} {
    set channel [open [file join $::root design pixel_amp.spec]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $lines {
        regsub -line $pattern $text $replacement text
    }
    set path [file join $::folder balance.spec]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test spec-balance-project {the project spec sets no designed balance} -body {
    list [dict get $spec balance_vb1] [dict get $spec balance_vb2]
} -result {0.0 0.0}

test spec-balance-suffix {} -body {
    set loaded [spec::load [spec_with {{^balance_vb1 .*$} {balance_vb1 1.5n} {^balance_vb2 .*$} {balance_vb2 20p}}]]
    list [format %.3g [dict get $loaded balance_vb1]] [format %.3g [dict get $loaded balance_vb2]]
} -result {1.5e-09 2e-11}

test spec-balance-negative {} -body {
    spec::load [spec_with {{^balance_vb2 .*$} {balance_vb2 -1n}}]
} -returnCodes error -match glob -result {spec: *balance.spec:*: balance_vb2 must be zero or above, not -1n}

test spec-balance-garbled {} -body {
    spec::load [spec_with {{^balance_vb1 .*$} {balance_vb1 1nA}}]
} -returnCodes error -match glob -result {spec: *balance.spec:*: 1nA is not a number}

test spec-balance-missing {} -body {
    spec::load [spec_with {{^balance_vb1 .*$} {}}]
} -returnCodes error -match glob -result {spec: *balance.spec has no balance_vb1}

# missing and garbled input

test balance-sizes-no-diode {a sizes file without MDIO1 stops the step} -body {
    size::balance_locked $spec [case balance_no_diode.sizes] $tables 21e-6
} -returnCodes error -result {sizes: no w for MDIO1}

test balance-sizes-no-current {} -body {
    size::balance_locked $spec [case balance_no_current.sizes] $tables 21e-6
} -returnCodes error -result {sizes: no current stage2}

# copies of the tt 27 C NMOS table; the edit breaks the checksum, so the line is dropped
# and the copy is read line by line
proc table_copy {name edit} {
    set channel [open [file join $::tables sg13_lv_nmos.tt.27.tsv]]
    set text [read $channel]
    close $channel
    regsub -line {^# crc32:.*\n} $text {} text
    set text [apply [list text $edit] $text]
    set copy [file join $::folder $name]
    file mkdir $copy
    set channel [open [file join $copy sg13_lv_nmos.tt.27.tsv] w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

test balance-table-no-ig {a table without the widest drawn gate current column stops the step} -body {
    set copy [table_copy no_ig {
        regsub -all -line {\t[^\t]*$} $text {}
    }]
    size::use_tables $copy
    size::balance $design tt.27 MDIO1 20e-12 $source $gain $c_str
} -cleanup {
    size::use_tables $tables
} -returnCodes error -match glob -result {table: *no_ig/sg13_lv_nmos.tt.27.tsv:*: the header has no column ig/W@5}

# the row at L = 1 um, VGS = 0, VDS = 10 mV and VSB = 0.4 V lies under the floor point
# that the step reads for MDIO1 with its source at 0.45 V
test balance-table-garbled-ig {a garbled gate current of the narrowest drawn device stops the step, naming its column} -body {
    set copy [table_copy garbled_ig {
        regsub -line {^(1\t0\t0\.01\t0\.4\t(?:[^\t]*\t){9})[^\t]*} $text {\11.2e-15-3}
    }]
    size::use_tables $copy
    size::balance $design tt.27 MDIO1 20e-12 $source $gain $c_str
} -cleanup {
    size::use_tables $tables
} -returnCodes error -match glob -result {table: *garbled_ig/sg13_lv_nmos.tt.27.tsv:*: ig/W@0.15 is not a number: 1.2e-15-3}

cleanupTests
