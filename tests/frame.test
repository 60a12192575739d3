package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frame.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# netlist reading
test read-ports {} -body {
    lrange [dict get [frame::read_cell [case amp_flat.spice] pixel_amp] ports] 0 2
} -result {IN OUT1 OUT2}

test read-continuation {} -body {
    set cell [frame::read_cell [case amp_flat.spice] pixel_amp]
    llength [dict get $cell devices]
} -result 12

test read-no-cell {} -body {
    frame::read_cell [case amp_flat.spice] column_mux
} -returnCodes error -match glob -result {*has no subcircuit column_mux}

test read-missing-file {} -body {
    frame::read_cell [case no_such.spice] pixel_amp
} -returnCodes error -match glob -result {frame: cannot read netlist *}

test read-short-line {} -body {
    frame::read_cell [case amp_short_line.spice] pixel_amp
} -returnCodes error -match glob -result {*amp_short_line.spice:3: a transistor line needs four nets*}

test read-no-ends {} -body {
    frame::read_cell [case amp_open_subckt.spice] pixel_amp
} -returnCodes error -match glob -result {*has no .ends}

# amplifier transistors by their nets
test find-split-nets {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MCAS1
} -result x2

test find-swapped-drain {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MLD1
} -result x3

test find-two-pieces {} -body {
    dict get [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]] MLD2
} -result {x7 x9}

test find-diode-not-load {} -body {
    set found [frame::find_amplifiers [frame::read_cell [case amp_flat.spice] pixel_amp]]
    expr {"x4" in [concat {*}[dict values $found]] || "x8" in [concat {*}[dict values $found]]}
} -result 0

test find-missing-load {} -body {
    frame::find_amplifiers [frame::read_cell [case amp_no_load.spice] pixel_amp]
} -returnCodes error -result {frame: no nmos transistor with drain OUT1, gate VB1 and source VSS for MLD1}

# diodes and bias switches by their nets
test find-freezers {} -body {
    frame::find_freezers [frame::read_cell [case amp_flat.spice] pixel_amp]
} -result {vb1 {MDIO1 x4 MSW1 x10} vb2 {MDIO2 x8 MSW2 x11}}

test find-freezers-hold {with the hold the switch and the diode sit on VX behind it} -body {
    frame::find_freezers [frame::read_cell [case amp_hold.spice] pixel_amp]
} -result {vb1 {MHD1 xmhd1 MHP1 xmhp1 MDIO1 xmdio1 MSW1 xmsw1} vb2 {MHD2 xmhd2 MDIO2 xmdio2 MSW2 xmsw2}}

test freezer-type-hold {} -body {
    list [frame::freezer_type vb1 MHD1] [frame::freezer_type vb2 MDIO2]
} -result {nmos pmos}

test freezer-type-unknown {} -body {
    frame::freezer_type vb1 MLD1
} -returnCodes error -result {frame: MLD1 does not freeze vb1}

test note-hold {a cell with the timer bias port has the hold} -body {
    list [frame::note_hold [frame::read_cell [case amp_flat.spice] pixel_amp]] \
        [frame::note_hold [frame::read_cell [case amp_hold.spice] pixel_amp]]
} -cleanup {
    set frame::hold 0
} -result {0 1}

test find-freezers-missing-switch {} -body {
    frame::find_freezers [frame::read_cell [case amp_no_switch.spice] pixel_amp]
} -returnCodes error -result {frame: no pmos transistor with drain VB1, gate PHI_C1_N and source VDD for MSW1}

# clock sequence
test gap-at-limit {} -body {
    frame::check_gap
} -result {}

test gap-just-past-limit {} -setup {
    set saved $frame::timing
    dict set frame::timing gap [expr {$frame::max_gap * 1.001}]
} -body {
    frame::check_gap
} -cleanup {
    set frame::timing $saved
} -returnCodes error -match glob -result {*exceeds the longest allowed*}

test edges-sequence {} -body {
    set edges [frame::edges]
    format "%.2f %.2f %.2f" [expr {[dict get $edges c1_release] * 1e6}] \
        [expr {[dict get $edges c2_fall] * 1e6}] [expr {[dict get $edges end] * 1e6}]
} -result {2.00 6.50 106.50}

test env-missing {} -setup {
    unset -nocomplain ::env(SIGNOFF_NO_SUCH)
} -body {
    frame::env SIGNOFF_NO_SUCH
} -returnCodes error -match glob -result {*SIGNOFF_NO_SUCH is not set*}

# holds and freeze
test freeze-unknown-mode {} -body {
    frame::freeze {in direct vb1 open vb2 dc in2 dc}
} -returnCodes error -result {frame: the hold of vb1 must be direct or dc}

test freeze-missing-mode {} -body {
    frame::freeze {in direct vb1 dc vb2 dc}
} -returnCodes error -result {frame: the hold of in2 must be direct or dc}

test freeze-modes {} -body {
    lsearch -all -inline -glob [frame::freeze {in direct vb1 dc vb2 dc in2 dc}] {alter r*}
} -result {{alter rhold_in resistance = 1} {alter rdc_in resistance = 1e30} {alter rhold_vb1 resistance = 1e30} {alter rdc_vb1 resistance = 1e6} {alter rhold_vb2 resistance = 1e30} {alter rdc_vb2 resistance = 1e6} {alter rhold_in2 resistance = 1e30} {alter rdc_in2 resistance = 1e6}}

test close-hold-direct-opens-dc {} -body {
    frame::close_hold vb2 direct
} -result {{alter rhold_vb2 resistance = 1} {alter rdc_vb2 resistance = 1e30}}

test freeze-at-time {} -body {
    lindex [frame::freeze {in direct vb1 dc vb2 dc in2 dc} {} 5.8e-6] 1
} -result {meas tran frame_vb1 find v(vb1) at=5.8e-6}

test freeze-at-end {} -body {
    lrange [frame::freeze {in direct vb1 dc vb2 dc in2 dc}] 0 1
} -result {{let last = length(time) - 1} {let frame_in = v(in)[last]}}

# kT/C draw
test ktc-times {} -body {
    dict map {node t} [frame::ktc_times] {format %.2f [expr {$t * 1e6}]}
} -result {vb1 5.80 vb2 8.50}

test ktc-times-hold {with the hold, .noise while it conducts and the draw once it is open} -body {
    set frame::hold 1
    set draw [dict map {node t} [frame::ktc_times] {format %.2f [expr {$t * 1e6}]}]
    set noise [dict map {node t} [frame::ktc_noise_times] {format %.2f [expr {$t * 1e6}]}]
    set frame::hold 0
    list $draw $noise [dict map {node t} [frame::ktc_noise_times] {format %.2f [expr {$t * 1e6}]}]
} -result {{vb1 5.80 vb2 11.00} {vb1 3.80 vb2 8.30} {vb1 5.80 vb2 8.50}}

set rms {vb1 {total 3e-4 frozen 1e-4 parts {}} vb2 {total 5e-4 frozen 2e-6 parts {}}}

test ktc-draw-charge {} -body {
    lsearch -inline -glob [frame::ktc_draw $rms {"" _50}] {BKTC_vb1_50 *}
} -match glob -result {BKTC_vb1_50 0 vb1_50*i = 1.750*e-5 * v(ktc_vb1) * v(ktc_window_vb1)}

test ktc-draw-frozen-part {the draw is the frozen part, not the total} -body {
    lsearch -all -inline -glob [frame::ktc_draw $rms] {VKTC_* trrandom*}
} -result {{VKTC_vb1 ktc_vb1 0 trrandom(2 1 0 1e-4 0)} {VKTC_vb2 ktc_vb2 0 trrandom(2 1 0 2e-6 0)}}

test ktc-off-each-window {a run from the frame end shuts the window of each draw the deck holds} -body {
    set windows [lmap line [lsearch -all -inline -glob [frame::ktc_draw $rms] {VKTCW_*}] {
        string tolower [lindex $line 0]
    }]
    list $windows [frame::ktc_off]
} -result {{vktcw_vb1 vktcw_vb2} {{alter @vktcw_vb1[pwl] [ 0 0 1 0 ]} {alter @vktcw_vb2[pwl] [ 0 0 1 0 ]}}}

test ktc-rms-figures {} -body {
    frame::ktc_rms_figures $rms
} -output "vb1_noise_uv = 300\nktc_vb1_rms_uv = 100\nvb2_noise_uv = 500\nktc_vb2_rms_uv = 2\n"

# the hold elements set since the last .noise, at each .noise of a deck
proc hold_states {lines} {
    set state [dict create]
    set result [dict create]
    foreach line $lines {
        if {[regexp {^alter (rhold|rdc)_(\w+) resistance = (\S+)$} $line -> element node value]} {
            dict set state $node $element $value
        } elseif {[regexp {^noise v\((\w+)\)} $line -> node]} {
            dict set result $node $state
            set state [dict create]
        }
    }
    return $result
}

# per run, the nodes whose two holds are not both set, and the nodes held directly
proc hold_report {lines} {
    set report {}
    dict for {run state} [hold_states $lines] {
        set unset {}
        set direct {}
        foreach node $frame::held {
            if {![dict exists $state $node rhold] || ![dict exists $state $node rdc]} {
                lappend unset $node
            } elseif {[dict get $state $node rhold] < 1e3} {
                lappend direct $node
            }
        }
        lappend report $run [list unset $unset direct $direct]
    }
    return $report
}

proc ktc_deck_lines {{netlist amp_flat.spice}} {
    set place [file join $::root build unit frame ktc_deck]
    file delete -force $place
    file mkdir $place
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $place header.spice]
    set ::env(SIGNOFF_NETLIST) [case $netlist]
    try {
        set deck [frame::ktc_deck $place [frame::read_cell [case $netlist] pixel_amp]]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    return [split [spice::read_text $deck] \n]
}

test ktc-deck-no-carry-over {the VB2 run holds directly only IN, which the VB1 run also holds} -body {
    hold_report [ktc_deck_lines]
} -result {vb1 {unset {} direct {in vb2 in2}} vb2 {unset {} direct in}}

test ktc-deck-carry-over-found {without the lines that open a hold, the VB1 holds carry over} -body {
    set lines [lsearch -all -inline -not -glob [ktc_deck_lines] {alter * resistance = 1e30}]
    set states [hold_states $lines]
    set direct {}
    foreach node $frame::held {
        foreach run {vb1 vb2} {
            if {[dict exists $states $run $node rhold]} {
                set last($node) [dict get $states $run $node rhold]
            }
        }
        if {[info exists last($node)] && $last($node) < 1e3} {
            lappend direct $node
        }
    }
    list [dict get [hold_report $lines] vb2] $direct
} -result {{unset {in vb1 vb2 in2} direct {}} {in vb2 in2}}

# the band of each .noise starts at its node's lowest frequency, set after the transient
test ktc-deck-summary {each .noise asks for the per-device summary and prints it between markers} -body {
    set lines [ktc_deck_lines]
    list [lsearch -all -inline -glob $lines {noise v(*}] [llength [lsearch -all $lines {print all}]]
} -result {{{noise v(vb1) iktc_vb1 dec 20 $&ktc_from_vb1 1e9 1} {noise v(vb2) iktc_vb2 dec 20 $&ktc_from_vb2 1e9 1}} 2}

test ktc-deck-free-before-noise {the free times are set before the first .noise} -body {
    set lines [ktc_deck_lines]
    expr {[lsearch -glob $lines {let ktc_from_vb2 = *}] < [lsearch -glob $lines {noise v(*}]}
} -result 1

test ktc-deck-hold-reaches-draws {with the hold the transient runs 8 us past the later clock release, past both draws and a late opening} -body {
    set lines [ktc_deck_lines amp_hold.spice]
    list [lsearch -inline -glob $lines {tran *}] [llength [lsearch -all -glob $lines {meas tran ktc_open_*}]]
} -cleanup {
    set frame::hold 0
} -result {{tran 20n 1.45e-5} 2}

# free time and lowest frequency of each node
test ktc-edges {} -body {
    dict map {node t} [frame::ktc_edges] {format %.2f [expr {$t * 1e6}]}
} -result {vb1 2.00 vb2 6.50}

test hold-gates {} -body {
    frame::hold_gates [frame::read_cell [case amp_hold.spice] pixel_amp]
} -result {vb1 {h1n fall} vb2 {h2 fall}}

test hold-gates-pieces {extraction names the gate by its piece, which the meas must use} -setup {
    set place [file join $::root build unit frame pieces]
    file delete -force $place
    file mkdir $place
    set text [spice::read_text [case amp_hold.spice]]
    regsub {(?n)^XMHD1 VB1 H1N VX1} $text {XMHD1 VB1__label2xt0 h1n__label8xt2 vx1__a_1629_2072t2} text
    spice::write_text [file join $place amp.spice] $text
} -body {
    dict get [frame::hold_gates [frame::read_cell [file join $place amp.spice] pixel_amp]] vb1
} -result {h1n__label8xt2 fall}

test hold-gates-no-hold {} -body {
    frame::hold_gates [frame::read_cell [case amp_flat.spice] pixel_amp]
} -returnCodes error -result {frame: no nmos transistor with drain VB1, gate H1N and source VX1 for MHD1}

test ktc-free-lines-draw {without the hold, from the clock edge to the draw} -body {
    lsearch -all -inline -glob [frame::ktc_free_lines [frame::read_cell [case amp_flat.spice] pixel_amp]] {let ktc_free_*}
} -result {{let ktc_free_vb1 = 3.8e-06} {let ktc_free_vb2 = 2e-06}}

test ktc-free-lines-hold {with the hold, from the clock edge to the gate's fall through half the supply} -setup {
    set frame::hold 1
} -body {
    set lines [frame::ktc_free_lines [frame::read_cell [case amp_hold.spice] pixel_amp]]
    list [lindex $lines 0] [lsearch -inline -glob $lines {meas tran ktc_open_vb2 *}] \
        [lsearch -inline -glob $lines {let ktc_free_vb2 *}] [lsearch -inline -glob $lines {let ktc_from_vb2 *}]
} -cleanup {
    set frame::hold 0
} -result {{let ktc_half = v(vdd_cell)[0] / 2} {meas tran ktc_open_vb2 when v(xdut.h2)=$&ktc_half fall=1 td=6.5e-06} {let ktc_free_vb2 = ktc_open_vb2 - 6.5e-06} {let ktc_from_vb2 = 1 / (2 * pi * ktc_free_vb2)}}

test ktc-free-lines-late-hold {a hold that opens after the draw leaves the node free up to the draw} -setup {
    set frame::hold 1
} -body {
    set lines [frame::ktc_free_lines [frame::read_cell [case amp_hold.spice] pixel_amp]]
    set at [lsearch -exact $lines {let ktc_free_vb1 = ktc_open_vb1 - 2e-06}]
    lrange $lines $at+1 $at+4
} -cleanup {
    set frame::hold 0
} -result {{echo "ktc vb1 opens $&ktc_free_vb1"} {if ktc_free_vb1 > 3.8e-06} {let ktc_free_vb1 = 3.8e-06} end}

test ktc-free-read {} -body {
    frame::ktc_free "ktc vb1 free 3.8E-06\nktc vb2 free 3.00693E-06\n" vb2 "see the case"
} -result 3.00693E-06

test ktc-free-missing {} -body {
    frame::ktc_free "ktc vb1 free 3.8E-06\n" vb2 "see the case"
} -returnCodes error -result {frame: the kT/C noise run printed no free time for vb2; see the case}

test ktc-lowest-draw {without the hold, 1 / (2 pi t) up to the draw} -body {
    list [format %.1f [frame::ktc_lowest vb1 3.8E-06]] [format %.1f [frame::ktc_lowest vb2 2E-06]]
} -result {41882.9 79577.5}

test ktc-lowest-past-draw {} -body {
    frame::ktc_lowest vb1 3.801e-06
} -returnCodes error -result {frame: the free time of vb1, '3.801e-06' s, is not over 0 s and at most 3.8e-06 s}

test ktc-lowest-hold {with the hold, between its .noise and the draw} -setup {
    set frame::hold 1
} -body {
    list [format %.1f [frame::ktc_lowest vb2 3.00693E-06]] [format %.1f [frame::ktc_lowest vb2 4.5e-6]] \
        [format %.1f [frame::ktc_lowest vb1 1.801e-6]]
} -cleanup {
    set frame::hold 0
} -result {52929.4 35367.8 88370.3}

test ktc-lowest-hold-past-draw {} -setup {
    set frame::hold 1
} -body {
    frame::ktc_lowest vb2 4.501e-6
} -cleanup {
    set frame::hold 0
} -returnCodes error -result {frame: the free time of vb2, '4.501e-6' s, is not over 1.8e-06 s and at most 4.5e-06 s}

test ktc-lowest-hold-open-at-noise {a hold open before its .noise is refused} -setup {
    set frame::hold 1
} -body {
    frame::ktc_lowest vb1 1.8e-6
} -cleanup {
    set frame::hold 0
} -returnCodes error -result {frame: the free time of vb1, '1.8e-6' s, is not over 1.8e-06 s and at most 3.8e-06 s}

test ktc-lowest-zero {} -body {
    frame::ktc_lowest vb1 0
} -returnCodes error -result {frame: the free time of vb1, '0' s, is not over 0 s and at most 3.8e-06 s}

test ktc-lowest-negative {} -body {
    frame::ktc_lowest vb2 -2e-06
} -returnCodes error -result {frame: the free time of vb2, '-2e-06' s, is not over 0 s and at most 2e-06 s}

test ktc-lowest-not-a-number {} -body {
    lmap free {nan 2.9us {}} {
        catch {frame::ktc_lowest vb1 $free} message
        set message
    }
} -result {{frame: the free time of vb1, 'nan' s, is not over 0 s and at most 3.8e-06 s} {frame: the free time of vb1, '2.9us' s, is not over 0 s and at most 3.8e-06 s} {frame: the free time of vb1, '' s, is not over 0 s and at most 3.8e-06 s}}

# ngspice's two streams
proc with_fake_ngspice {name script} {
    set saved $::env(PATH)
    set ::env(PATH) [case $name]:$saved
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

test ngspice-error-on-stderr {an error line that only stderr carries voids the run} -setup {
    set place [file join $::root build unit frame streams]
    file delete -force $place
    file mkdir $place
    close [open [file join $place deck.spice] w]
} -body {
    with_fake_ngspice fake_ngspice_stderr {
        frame::ngspice [file join $place deck.spice]
    }
} -returnCodes error -match glob -result {spice: ngspice reported: Error: no such vector onoise_total (see *deck.err)}

test ngspice-error-on-stdout {} -setup {
    set place [file join $::root build unit frame streams]
    file delete -force $place
    file mkdir $place
    close [open [file join $place deck.spice] w]
} -body {
    with_fake_ngspice fake_ngspice_error {
        frame::ngspice [file join $place deck.spice]
    }
} -returnCodes error -match glob -result {spice: ngspice reported: Error: unknown subckt: * (see *deck.out)}

# frozen parts from a printed summary
set freezers [frame::find_freezers [frame::read_cell [case amp_flat.spice] pixel_amp]]
set summary [spice::read_text [case ktc_summary.txt]]

proc parts {text {found {}}} {
    if {$found eq ""} {
        set found $::freezers
    }
    set result [frame::ktc_parts $text $found "see the case"]
    dict map {node sizes} $result {
        dict map {name value} $sizes {
            if {$name eq "parts"} {
                dict map {device part} $value {format %.4g $part}
            } else {
                format %.4g $value
            }
        }
    }
}

test ktc-parts {} -body {
    parts $summary
} -result {vb1 {total 0.0002676 frozen 5e-05 parts {MDIO1 3e-05 MSW1 4e-05}} vb2 {total 0.0004786 frozen 2.236e-05 parts {MDIO2 2e-05 MSW2 1e-05}}}

test ktc-parts-two-instances {the pieces of one device add in quadrature} -body {
    regsub {(?n)^(onoise_total_n.xdut.x10.nsg13_lv_pmos = .*)$} $summary \
        "\\1\nonoise_total_n.xdut.x12.nsg13_lv_pmos = 3.000000e-05" text
    dict get [parts $text {vb1 {MDIO1 x4 MSW1 {x10 x12}}}] vb1
} -result {total 0.0002676 frozen 5.831e-05 parts {MDIO1 3e-05 MSW1 5e-05}}

test ktc-parts-missing-device {} -body {
    regsub {(?n)^onoise_total_n.xdut.x11.nsg13_lv_nmos = .*\n} $summary {} text
    parts $text
} -returnCodes error -result {frame: the vb2 noise summary has no part of MSW2 (x11); see the case}

test ktc-parts-garbled {} -body {
    regsub {= 4.000000e-05} $summary {= 4.0e-05V} text
    parts $text
} -returnCodes error -result {frame: a garbled line in the vb1 noise summary: onoise_total_n.xdut.x10.nsg13_lv_pmos = 4.0e-05V; see the case}

test ktc-parts-no-end {} -body {
    regsub {(?n)^ktc vb2 end$} $summary {} text
    parts $text
} -returnCodes error -result {frame: the kT/C noise run printed no summary for vb2; see the case}

test ktc-parts-no-total {} -body {
    regsub {(?n)^onoise_total = 4.785552e-04\n} $summary {} text
    parts $text
} -returnCodes error -result {frame: the vb2 noise summary has no total; see the case}

test ktc-parts-two-values {a device total printed twice with two values is refused} -body {
    regsub {(?n)^(onoise_total_n.xdut.x8.nsg13_lv_pmos = .*)$} $summary \
        "\\1\nonoise_total_n.xdut.x8.nsg13_lv_pmos = 9.000000e-05" text
    parts $text
} -returnCodes error -result {frame: the vb2 noise summary gives two values for MDIO2 (x8); see the case}

# a ramp of 1 V/s with a 100 uV step in the draw window
proc ramp_with_draw {step} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {5e-6 + $index * 1e-9}]
        lappend times $t
        lappend values [expr {0.5 + 1.0 * $t + ($t > 5.81e-6 ? $step : 0.0)}]
    }
    return [list $times $values]
}

test ktc-step-up {} -body {
    lassign [ramp_with_draw 1e-4] times values
    format %.3f [expr {[frame::ktc_step $times $values 5.8e-6] * 1e6}]
} -result 100.000

test ktc-step-down {} -body {
    lassign [ramp_with_draw -1e-4] times values
    format %.3f [expr {[frame::ktc_step $times $values 5.8e-6] * 1e6}]
} -result -100.000

test ktc-step-outside {} -body {
    lassign [ramp_with_draw 1e-4] times values
    frame::ktc_step $times $values 5.0e-6
} -returnCodes error -match glob -result {measure: time * is outside the data *}

# designed balance of the selfbias study
proc with_balance {value script} {
    set saved [array get ::env SIGNOFF_BALANCE]
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_BALANCE)
    } else {
        set ::env(SIGNOFF_BALANCE) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(SIGNOFF_BALANCE)
        array set ::env $saved
    }
}

test balance-unset {benches outside the study have no balance devices} -body {
    with_balance "" {list [frame::balance_current] [frame::balance_lines {""}]}
} -result {0.0 {}}

test balance-zero {} -body {
    with_balance 0.0 {frame::balance_lines {""}}
} -result {}

test balance-suffix {} -body {
    with_balance 1n {frame::balance_current}
} -result 1e-9

test balance-senses {VB1 is pulled up from the cell supply and VB2 down to VSS, each through its meter} -body {
    with_balance 100p {
        lmap line [frame::balance_lines {"" _in}] {
            if {![regexp {^(XBAL[12]\S*|VBAL\S+|IBAL\S+) (\S+) (\S+) (\S+)} $line -> name a b c]} continue
            list $name $a $b $c
        }
    }
} -result {{IBALP bal_p 0 1e-10} {IBALN vdd_bias bal_n 1e-10} {XBAL1 bal1 bal_p vdd_cell} {VBAL1 bal1 vb1 0} {XBAL2 bal2 bal_n 0} {VBAL2 vb2 bal2 0} {XBAL1_in bal1_in bal_p vdd_cell} {VBAL1_in bal1_in vb1_in 0} {XBAL2_in bal2_in bal_n 0} {VBAL2_in vb2_in bal2_in 0}}

test balance-negative {} -body {
    with_balance -1n {frame::balance_current}
} -returnCodes error -result {frame: the balance parameter '-1n' is not a current of zero or more}

test balance-garbled {} -body {
    with_balance 1nA! {frame::balance_current}
} -returnCodes error -result {frame: the balance parameter '1nA!' is not a current of zero or more}

test holds-further-cells {only the measured cell's IN carries the ac stimulus} -body {
    lsearch -all -inline -glob [frame::holds {"" _cell2}] {VHOLD_in*}
} -result {{VHOLD_in hold_v_in 0 0 ac 1 pulse(0 0 0 1n 1n 1 2)} {VHOLD_in2 hold_v_in2 0 0} {VHOLD_in_cell2 hold_v_in_cell2 0 0} {VHOLD_in2_cell2 hold_v_in2_cell2 0 0}}

test freeze-further-cells {each cell's nodes close on their own levels, in the same modes} -body {
    lsearch -all -inline -glob [frame::freeze {in direct vb1 dc vb2 dc in2 dc} {} {} {"" _cell2}] {alter *_cell2*}
} -result {{alter vhold_in_cell2 dc = frame_in_cell2} {alter rhold_in_cell2 resistance = 1} {alter rdc_in_cell2 resistance = 1e30} {alter vhold_vb1_cell2 dc = frame_vb1_cell2} {alter rhold_vb1_cell2 resistance = 1e30} {alter rdc_vb1_cell2 resistance = 1e6} {alter vhold_vb2_cell2 dc = frame_vb2_cell2} {alter rhold_vb2_cell2 resistance = 1e30} {alter rdc_vb2_cell2 resistance = 1e6} {alter vhold_in2_cell2 dc = frame_in2_cell2} {alter rhold_in2_cell2 resistance = 1e30} {alter rdc_in2_cell2 resistance = 1e6}}

proc with_cells {value script} {
    if {$value eq ""} {
        unset -nocomplain ::env(SIGNOFF_CELLS)
    } else {
        set ::env(SIGNOFF_CELLS) $value
    }
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(SIGNOFF_CELLS)
    }
}

test cells-unset {one cell on VTIM when the bench has no cells parameter} -body {
    with_cells "" {frame::shared_cells}
} -result {{}}

test cells-one {} -body {
    with_cells 1 {frame::shared_cells}
} -result {{}}

test cells-one-no-copies {} -body {
    with_cells 1 {frame::shared_copies}
} -result 0

test cells-two {the measured cell keeps the bench's own nets} -body {
    with_cells 2 {list [frame::shared_cells] [frame::shared_copies]}
} -result {{{} _cell2} 0}

test cells-three {two cells simulated, the third a copy} -body {
    with_cells 3 {list [frame::shared_cells] [frame::shared_copies]}
} -result {{{} _cell2} 1}

test cells-as-signoff-passes-them {} -body {
    with_cells 32.0 {list [frame::shared_cells] [frame::shared_copies]}
} -result {{{} _cell2} 30}

proc with_deck_env {script} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    try {
        uplevel 1 $script
    } finally {
        unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    }
}

test copies-meter-the-neighbour {the neighbour's shared ports go through meters, its own nets and VSS do not} -body {
    set cell [frame::read_cell [case amp_hold.spice] pixel_amp]
    set lines [with_deck_env {frame::deck_head "* t" $cell {"" _cell2} 30}]
    list [lsearch -inline -glob $lines {XDUT *}] [lsearch -inline -glob $lines {XDUT_cell2 *}]
} -result {{XDUT in out1 out2 phi_rst_n phi_c1_n phi_c2 vrst vrst2 vcasp vcasn vtim vb1 vb2 in2 vdd_cell 0 pixel_amp} {XDUT_cell2 in_cell2 out1_cell2 out2_cell2 phi_rst_n_copied phi_c1_n_copied phi_c2_copied vrst_copied vrst2_copied vcasp_copied vcasn_copied vtim_copied vb1_cell2 vb2_cell2 in2_cell2 vdd_cell_copied 0 pixel_amp}}

test copies-draw-from-the-line {each copy source draws the metered current from the shared line, in the meter's sense} -body {
    set cell [frame::read_cell [case amp_hold.spice] pixel_amp]
    set lines [with_deck_env {frame::deck_head "* t" $cell {"" _cell2} 30}]
    lsearch -all -inline -regexp $lines {^[VF]COPY_vtim }
} -result {{VCOPY_vtim vtim vtim_copied 0} {FCOPY_vtim vtim 0 VCOPY_vtim 30}}

test copies-none {without copies the neighbour sits on the shared lines themselves} -body {
    set cell [frame::read_cell [case amp_hold.spice] pixel_amp]
    set lines [with_deck_env {frame::deck_head "* t" $cell {"" _cell2}}]
    list [llength [lsearch -all -glob $lines {*COPY*}]] [lindex [lsearch -inline -glob $lines {XDUT_cell2 *}] 11]
} -result {0 vtim}

test copies-without-neighbour {} -body {
    set cell [frame::read_cell [case amp_hold.spice] pixel_amp]
    with_deck_env {frame::deck_head "* t" $cell {""} 5}
} -returnCodes error -result {frame: copies of a further cell need a further cell}

test cells-fraction {} -body {
    with_cells 2.5 {frame::shared_cells}
} -returnCodes error -result {frame: the cells parameter '2.5' is not a count of one or more}

test cells-zero {} -body {
    with_cells 0 {frame::shared_cells}
} -returnCodes error -result {frame: the cells parameter '0' is not a count of one or more}

test cells-garbled {} -body {
    with_cells 3x {frame::shared_cells}
} -returnCodes error -result {frame: the cells parameter '3x' is not a count of one or more}

cleanupTests
