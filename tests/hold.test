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

# the project spec with some keys changed, written as a case file
proc spec_with {changes {drop {}}} {
    set lines {}
    foreach line [split [spice::read_text [file join $::root design pixel_amp.spec]] \n] {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {$key in $drop} {
            continue
        }
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        lappend lines $line
    }
    set path [file join $::root build unit hold [incr ::spec_count].spec]
    file mkdir [file dirname $path]
    spice::write_text $path [join $lines \n]
    return $path
}

# the timer against a hand calculation
test timer-delay-hand {27.1 fF from 1.2 V to half the supply at 6 nA takes 2.71 us} -body {
    format %.3f [expr {[size::timer_delay 27.1e-15 1.2 0.5 6e-9] * 1e6}]
} -result 2.710

test timer-delay-slower-at-lower-current {} -body {
    expr {[size::timer_delay 27.1e-15 1.2 0.5 3e-9] > [size::timer_delay 27.1e-15 1.2 0.5 6e-9]}
} -result 1

test timer-delay-no-current {} -body {
    size::timer_delay 27.1e-15 1.2 0.5 0
} -returnCodes error -result {size: a timer current must be above zero, not 0}

# the spec's hold keys
test spec-hold-part {} -body {
    spec::load [spec_with {} {timer_cap}]
} -returnCodes error -match glob -result {spec: * gives part of the delayed hold; it has no timer_cap}

test spec-hold-threshold {} -body {
    spec::load [spec_with {timer_threshold 1.2}]
} -returnCodes error -match glob -result {spec: *: timer_threshold is a fraction of the supply, below 1}

test spec-hold-none {a spec without the hold keys has no hold} -body {
    size::has_hold [spec::load [spec_with {} {hold_delay1 hold_delay2 hold1_earliest hold1_latest hold2_earliest
        hold2_latest timer_cap timer_threshold timer_sink_width}]]
} -result 0

test spec-step-zero {} -body {
    dict get [spec::load [spec_with {stage1_step 0}]] stage1_step
} -result 0.0

test spec-step-negative {} -body {
    spec::load [spec_with {stage1_step -1u}]
} -returnCodes error -match glob -result {spec: *: stage1_step must be zero or above, not -1u}

# the held operating point
test held-before-frame {the bias freezes at the hold, not at the frame end} -body {
    set spec [spec::load [file join $root design pixel_amp.spec]]
    list [size::held $spec 1 104.5e-6] [size::held $spec 2 1e-6] [size::held [dict create] 1 7e-6]
} -result {2.8e-6 1e-6 7e-6}

# frozen drift against a hand calculation: 0.5 pA into IN over 100 us on eq. 3's C_eq of
# 0.15 fF + 40.15 fF / 40, and 5 pA out of VB1 through a gain of 30 on 350 fF
set drift_spec [dict create frame 100e-6 c_in 36e-15 c_p 0.15e-15 c_str 350e-15]
set drift_solution [dict create ops {MIN1 {cgg 4e-15}} gain1 40.0 gate_in 0.5e-12 vb1_gain 30.0 gate_vb1 5e-12 \
    load_gate1 5e-12]

test frozen-drift-hand {} -body {
    lassign [size::frozen_drift $drift_spec $drift_solution] drift from_in from_vb1
    list [format %.2f [expr {$from_in * 1e3}]] [format %.2f [expr {$from_vb1 * 1e3}]] \
        [format %.2f [expr {$drift * 1e3}]]
} -result {-43.34 42.86 -0.48}

test frozen-drift-sense {more current into IN moves OUT1 down, more out of VB1 moves it up} -body {
    set more_in [dict replace $drift_solution gate_in 1e-12]
    set more_vb1 [dict replace $drift_solution gate_vb1 10e-12]
    set base [lindex [size::frozen_drift $drift_spec $drift_solution] 0]
    list [expr {[lindex [size::frozen_drift $drift_spec $more_in] 0] < $base}] \
        [expr {[lindex [size::frozen_drift $drift_spec $more_vb1] 0] > $base}]
} -result {1 1}

# the timer steps read the tables
set size::folder [file join $root build tables]
array unset size::cache

test inverter-width-threshold {the PMOS width found gives the NMOS's current at the threshold} -body {
    set spec [dict create vdd 1.2 timer_threshold 0.5]
    set w [size::inverter_width $spec 0.5 2.0 0.15]
    set n [dict get [size::at_vgs nmos tt.27 2.0 0.15 0.6 0.6 0] id]
    set p [dict get [size::at_vgs pmos tt.27 0.5 $w 0.6 0.6 0] id]
    list [expr {$w > 0.15}] [near $p $n 0.02]
} -result {1 1}

test inverter-width-lower-threshold {a lower threshold asks for a narrower PMOS} -body {
    expr {[size::inverter_width [dict create vdd 1.2 timer_threshold 0.4] 0.5 2.0 0.15] <
        [size::inverter_width [dict create vdd 1.2 timer_threshold 0.5] 0.5 2.0 0.15]}
} -result 1

# the timers sized from the project spec
test timers-window {a delay outside its window at a locked corner stops the sizer} -body {
    set spec [spec::load [file join $root design pixel_amp.spec]]
    dict set spec hold1_latest 2.9e-6
    size::timers [dict create devices {} reasons {}] $spec
} -returnCodes error -match glob -result {size: the stage 1 hold opens 3.08 us after its clock at ff.-40, outside its window of 2 us to 2.9 us}

test timers-window-early {} -body {
    set spec [spec::load [file join $root design pixel_amp.spec]]
    dict set spec hold2_earliest 2.6e-6
    size::timers [dict create devices {} reasons {}] $spec
} -returnCodes error -match glob -result {size: the stage 2 hold opens 2.52 us after its clock at ss.125, outside its window of 2.6 us to 3.5 us}

test timers-current {the reference gives stage 1's delay at the nominal supply} -body {
    set spec [spec::load [file join $root design pixel_amp.spec]]
    set design [size::timers [dict create devices {} reasons {}] $spec]
    list [format %.3f [expr {[size::timer_delay [dict get $design timer_cap] 1.2 0.5 [dict get $design i_timer]] * 1e6}]] \
        [dict get $design devices MTS1 w] [dict get $design devices CT1 w]
} -result {2.800 0.2 4.2}

# stage 2 choices on the project's sized cell
set project_spec [spec::load [file join $root design pixel_amp.spec]]
set project [size::from_sizes $project_spec [file join $root design pixel_amp.sizes]]
set levels [dict create vsd_in1 0.3 out1 0.45 n2 0.3 out2 0.8]

test load-ceiling {under a ceiling the longest load whose gain stays under it is kept} -body {
    lassign [size::load_and_cascode $project $project_spec 2 3.7e-6 15.0 $levels high] design gain
    set l [dict get $design devices MLD2 l]
    set index [lsearch -real [size::lengths $project_spec MLD2] $l]
    set next [lindex [size::lengths $project_spec MLD2] [expr {$index + 1}]]
    set spec_next $project_spec
    dict set spec_next lengths MLD2 [list [expr {$next * 1e-6}]]
    lassign [size::load_and_cascode $project $spec_next 2 3.7e-6 15.0 $levels] - gain_next
    list [expr {$gain <= 15.0}] [expr {$gain_next > 15.0}]
} -result {1 1}

test load-floor {under a floor the shortest load that reaches it is kept} -body {
    lassign [size::load_and_cascode $project $project_spec 2 3.7e-6 15.0 $levels] design gain
    expr {$gain >= 15.0}
} -result 1

test worst-overshoot-greatest {the greatest over the corners, whatever their order} -body {
    lassign [size::worst_overshoot $project $project_spec 0.8] worst where
    set values [lmap corner $size::corners {size::overshoot $project $project_spec $corner 1.32 0.8}]
    set saved $size::corners
    set size::corners [lreverse $saved]
    lassign [size::worst_overshoot $project $project_spec 0.8] again
    set size::corners $saved
    list [expr {$worst == [tcl::mathfunc::max {*}$values]}] [expr {$again == $worst}] [expr {$where in $size::corners}]
} -result {1 1 1}

test worst-overshoot-wider {a wider diode charges VB2 faster} -body {
    set wider [size::set_device $project MDIO2 0.6 1.0]
    expr {[lindex [size::worst_overshoot $wider $project_spec 0.8] 0] > [lindex [size::worst_overshoot $project $project_spec 0.8] 0]}
} -result 1

test widen-diode2-limit {the widening keeps the overshoot under the spec's limit, with OUT2 at the sizer's level} -body {
    set level [expr {[dict get [size::solve $project tt.27 1.2] levels out2] + 0.12}]
    lassign [size::worst_overshoot $project $project_spec $level] worst where
    lassign [size::widen_diode2 [list $project 1.0 $worst $where] $project_spec $level] design l overshoot
    list [expr {$overshoot <= [dict get $project_spec vb2_overshoot]}] [dict get $design devices MDIO2 l]
} -result {1 1.0}

test widen-diode2-keeps-width {under a limit of 0.8, 0.3 um already overshoots, so MDIO2 stays at the smallest width} -body {
    set narrow [size::set_device $project MDIO2 0.15 1.0]
    set spec [dict replace $project_spec vb2_overshoot 0.8]
    dict unset spec width MDIO2
    set level [expr {[dict get [size::solve $narrow tt.27 1.2] levels out2] + 0.12}]
    lassign [size::worst_overshoot $narrow $spec $level] worst where
    set wider [size::set_device $project MDIO2 0.3 1.0]
    lassign [size::widen_diode2 [list $narrow 1.0 $worst $where] $spec $level] design
    list [expr {[lindex [size::worst_overshoot $wider $spec $level] 0] > 0.8}] [dict get $design devices MDIO2 w]
} -result {1 0.15}

test diode2-width-from-spec {a width the spec gives for MDIO2 is taken as it stands} -body {
    list [size::diode2_width $project_spec] [size::diode2_width [dict replace $project_spec width {}]]
} -result {0.3 0.15}

cleanupTests
