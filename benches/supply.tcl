source [file join [file dirname [info script]] frame.tcl]

namespace eval supply {
    # a 50 mV rise of VDD 20 us after the last bias clock, read 5 us later
    variable step 0.05
    variable step_after 20e-6
    variable read_after 5e-6
}

# OUT2 movement after the step, less its movement over the same span before it
proc supply::response {times values at span} {
    set before [measure::value_at $times $values $at]
    set start [measure::value_at $times $values [expr {$at - $span}]]
    set after [measure::value_at $times $values [expr {$at + $span}]]
    set drift [expr {$before - $start}]
    set peak 0.0
    foreach t $times value $values {
        if {$t <= $at || $t > $at + $span} {
            continue
        }
        set change [expr {$value - $before - $drift * ($t - $at) / $span}]
        if {abs($change) > abs($peak)} {
            set peak $change
        }
    }
    return [list [expr {$after - $before - $drift}] $peak $drift]
}

proc supply::run {} {
    variable step
    variable step_after
    variable read_after
    lassign [frame::start] folder cell
    set edges [frame::edges]
    set at [expr {[dict get $edges c2_fall] + $step_after}]

    set rms [frame::ktc_noise $folder $cell]
    set lines [frame::deck_head "* pixel_amp supply bench" $cell]
    lappend lines {*}[frame::ktc_draw $rms]
    set step_line "alter @vstep\[pwl\] \[ 0 0 $at 0 [expr {$at + 10e-9}] $step 1 $step \]"
    set data [frame::transient [file join $folder supply.spice] $lines [concat {v(out2) v(out1)} [frame::ktc_vectors]] [list $step_line]]
    set times [measure::column $data time]
    lassign [supply::response $times [measure::column $data v(out2)] $at $read_after] change peak drift
    lassign [supply::response $times [measure::column $data v(out1)] $at $read_after] change1

    frame::figure out2_step_mv [expr {$change * 1e3}]
    frame::figure out2_peak_mv [expr {$peak * 1e3}]
    frame::figure out1_step_mv [expr {$change1 * 1e3}]
    frame::figure out2_drift_mv [expr {$drift * 1e3}]
    frame::ktc_figures $rms $data
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {supply::run} message]} {
        puts stderr $message
        exit 1
    }
}
