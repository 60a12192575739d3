source [file join [file dirname [info script]] frame.tcl]

namespace eval ac {
    variable compared {out1 out2}
    variable read_at 3e3

    # a small step on IN, read in the time domain as a second measure of the gain
    variable step 1e-5
    variable step_at 60e-6
    variable step_read 50e-6
}

# gains in dB at the reading frequency, and the 3 dB corners of the two-stage gain about it
proc ac::readings {table} {
    variable read_at
    set data [measure::read_table $table]
    set frequencies [measure::column $data frequency]
    set gain [measure::column $data gain]
    set result [dict create \
        upper [measure::corner $frequencies $gain $read_at up] \
        lower [measure::corner $frequencies $gain $read_at down]]
    foreach name {gain gain1 gain2} {
        dict set result $name \
            [expr {20 * log10([measure::value_at $frequencies [measure::column $data $name] $read_at])}]
    }
    return $result
}

# the largest distance of the nodes' levels in the .op of one sweep (loop for the diode
# loops in place, held for VB1 and VB2 held) from the frame end; 10 mV or more stops the
# bench
proc ac::agreement {log sweep nodes} {
    set agreement {}
    foreach node $nodes {
        if {![regexp -line "^frame $node (\\S+)\\s*$" $log -> at_frame]
            || ![regexp -line "^$sweep $node (\\S+)\\s*$" $log -> at_op]
            || ![string is double -strict $at_frame] || ![string is double -strict $at_op]} {
            error "ac: the log has no frame and $sweep levels of $node"
        }
        set difference [expr {abs($at_op - $at_frame)}]
        if {$agreement eq "" || $difference > $agreement} {
            set agreement $difference
        }
    }
    if {$agreement >= 10e-3} {
        error "ac: the $sweep sweep's .op lies [format %.1f [expr {$agreement * 1e3}]] mV from the frame end, 10 mV at most, so no gain is given"
    }
    return $agreement
}

# OUT2's drift before the step and its change after it, from a step run whose first
# point lies within 10 mV of the frame end
proc ac::step_reading {log} {
    if {![regexp -line {^step origin (\S+) drift (\S+) change (\S+)\s*$} $log -> origin drift change]
        || ![regexp -line {^frame out2 (\S+)\s*$} $log -> at_frame]
        || ![string is double -strict $origin] || ![string is double -strict $drift]
        || ![string is double -strict $change] || ![string is double -strict $at_frame]} {
        error "ac: the log has no step response of OUT2"
    }
    set distance [expr {abs($origin - $at_frame)}]
    if {$distance >= 10e-3} {
        error "ac: the step run starts OUT2 [format %.1f [expr {$distance * 1e3}]] mV from the frame end, 10 mV at most, so no step gain is given"
    }
    return [list $drift $change]
}

proc ac::run {} {
    variable compared
    variable step
    variable step_at
    variable step_read
    lassign [frame::start] folder cell
    set end [dict get [frame::edges] end]

    set deck [file join $folder ac.spice]
    set table [file join $folder ac.txt]
    set held_table [file join $folder ac_held.txt]
    set ktc_table [file join $folder ac_ktc.txt]
    set suffixes [frame::shared_cells]
    set rms [frame::ktc_noise $folder $cell]
    set lines [frame::deck_head "* pixel_amp ac bench" $cell $suffixes [frame::shared_copies]]
    lappend lines {*}[frame::ktc_draw $rms $suffixes]

    lappend lines {*}[frame::holds $suffixes]
    lappend lines ".control"
    # the frame runs at reltol 1e-5, tighter than the deck's 1e-4 (record of the ac bench's
    # frame tolerance)
    lappend lines "option reltol=1e-5"
    lappend lines "tran 20n $end"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "wrdata $ktc_table [join [frame::ktc_vectors]]"
    lappend lines {*}[frame::freeze {in direct vb1 dc vb2 dc in2 dc} $compared {} $suffixes]
    # the operating points after the frame and the step run take SPICE's reltol 1e-3 and
    # 1000 iterations, as at the deck's 1e-4 some failed with 32 cells (runs/vtim_shared.md);
    # the checks against the frame end stay at 10 mV
    lappend lines "option itl1=1000 reltol=1e-3"
    lappend lines "op"
    foreach node $compared {
        lappend lines "let loop_$node = v($node)"
        lappend lines "echo \"loop $node \$&loop_$node\""
    }
    lappend lines "ac dec 20 1e-3 1e8"
    lappend lines "let gain = mag(v(out2) / v(in))"
    lappend lines "let gain1 = mag(v(out1) / v(in))"
    lappend lines "let gain2 = mag(v(out2) / v(in2))"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "wrdata $table gain gain1 gain2"

    # the same sweep with VB1 and VB2 held at every frequency, so the diode loops are open
    lappend lines {*}[frame::close_hold vb1 direct] {*}[frame::close_hold vb2 direct]
    lappend lines "op"
    foreach node $compared {
        lappend lines "let held_$node = v($node)"
        lappend lines "echo \"held $node \$&held_$node\""
    }
    lappend lines "ac dec 20 1e-3 1e8"
    lappend lines "let gain = mag(v(out2) / v(in))"
    lappend lines "let gain1 = mag(v(out1) / v(in))"
    lappend lines "let gain2 = mag(v(out2) / v(in2))"
    lappend lines "wrdata $held_table gain gain1 gain2"
    lappend lines "setplot tran1"
    lappend lines "let step_low = frame_in"
    lappend lines "let step_high = frame_in + $step"
    # OUT2 may still ramp on picoamperes at IN2, so the change over the same span before
    # the step is taken off the change after it; the draws' windows stay shut, as the bias
    # nodes start from the frame end
    lappend lines "setplot tran1"
    lappend lines {*}[frame::ktc_off]
    lappend lines "alter @vhold_in\[pulse\] \[ \$&step_low \$&step_high $step_at 10n 10n 1 2 \]"
    # the step run takes up to 1000 iterations at each time point and pivrel 1e-2 (record of
    # the ac bench's frame tolerance)
    lappend lines "option itl4=1000 pivrel=1e-2"
    lappend lines "tran 20n [expr {$step_at + $step_read}]"
    lappend lines "meas tran out2_start find v(out2) at=[expr {$step_at - $step_read}]"
    lappend lines "meas tran out2_before find v(out2) at=$step_at"
    lappend lines "meas tran out2_after find v(out2) at=[expr {$step_at + $step_read}]"
    lappend lines "let drift = out2_before - out2_start"
    lappend lines "let change = out2_after - out2_before"
    lappend lines "let step_origin = v(out2)\[0\]"
    lappend lines "echo \"step origin \$&step_origin drift \$&drift change \$&change\""
    lappend lines ".endc"
    lappend lines ".end"
    frame::write $deck $lines
    set log [frame::ngspice $deck]

    # each gain counts only at the transient's bias
    set agreement [ac::agreement $log loop $compared]
    ac::agreement $log held $compared
    lassign [ac::step_reading $log] drift change

    set loop [ac::readings $table]
    set held [ac::readings $held_table]

    # the step is a second reading of the same gain, signed, so a step against IN reads negative
    set step_gain [expr {($change - $drift) / $step}]

    frame::figure gain_db [dict get $loop gain]
    frame::figure gain_held_db [dict get $held gain]
    frame::figure step_gain $step_gain
    frame::figure step_drift_mv [expr {$drift * 1e3}]
    frame::figure stage1_gain_db [dict get $loop gain1]
    frame::figure stage2_gain_db [dict get $loop gain2]
    frame::figure stage1_held_db [dict get $held gain1]
    frame::figure stage2_held_db [dict get $held gain2]
    frame::figure f3db_khz [expr {[dict get $held upper] / 1e3}]
    frame::figure f_low_hz [dict get $loop lower]
    frame::figure f_low_held_hz [dict get $held lower]
    frame::figure op_agreement_mv [expr {$agreement * 1e3}]
    frame::ktc_figures $rms [measure::read_table $ktc_table]
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {ac::run} message]} {
        puts stderr $message
        exit 1
    }
}
