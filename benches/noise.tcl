source [file join [file dirname [info script]] frame.tcl]

namespace eval noise {
    variable electron 1.602176634e-19

    # the two samples of the noise row
    variable spacing 100e-6
}

# variance of the difference of two samples taken spacing apart, from a one-sided density
# that is linear in frequency between its points; the weight 4 sin^2(pi f T) is integrated
# exactly over each interval, because above 1/T it turns many times between points
proc noise::two_sample {frequencies density spacing} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $density]} {
        error "noise: [llength $frequencies] frequencies but [llength $density] densities"
    }
    set omega [expr {2 * acos(-1) * $spacing}]
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $density 0 end-1] s2 [lrange $density 1 end] {
        if {![string is double -strict $s1] || ![string is double -strict $s2] || $s1 < 0 || $s2 < 0
                || $s1 != $s1 || $s2 != $s2} {
            error "noise: density $s1 or $s2 at $f1 Hz is not a number at or above zero"
        }
        if {$f2 <= $f1} {
            error "noise: frequencies must rise, not $f1 then $f2"
        }
        set slope [expr {($s2 - $s1) / ($f2 - $f1)}]
        set offset [expr {$s1 - $slope * $f1}]
        set total [expr {$total + [noise::Weighted $offset $slope $f1 $f2 $omega]}]
    }
    return $total
}

# the integral of (offset + slope f)(2 - 2 cos(omega f)) from f1 to f2; well below the
# first turn the closed form cancels to nothing in double precision, so a series stands in
proc noise::Weighted {offset slope f1 f2 omega} {
    if {$omega * $f2 < 0.05} {
        set w2 [expr {$omega * $omega}]
        set w4 [expr {$w2 * $w2 / 12}]
        return [expr {$w2 * ($offset * ($f2 ** 3 - $f1 ** 3) / 3 + $slope * ($f2 ** 4 - $f1 ** 4) / 4)
            - $w4 * ($offset * ($f2 ** 5 - $f1 ** 5) / 5 + $slope * ($f2 ** 6 - $f1 ** 6) / 6)}]
    }
    set plain [expr {$offset * ($f2 - $f1) + $slope * ($f2 * $f2 - $f1 * $f1) / 2}]
    set turning [expr {
        (($offset + $slope * $f2) * sin($omega * $f2) - ($offset + $slope * $f1) * sin($omega * $f1)) / $omega
        + $slope * (cos($omega * $f2) - cos($omega * $f1)) / ($omega * $omega)}]
    return [expr {2 * $plain - 2 * $turning}]
}

# the two-sample rms at OUT2 of one noise table, the charge gain as the greatest of
# |OUT2 / I(IN)| times 2 pi f, and the rms in electrons that these two give
proc noise::referred {path spacing} {
    variable electron
    set data [measure::read_table $path]
    set frequencies [measure::column $data frequency]
    set output [measure::column $data onoise_spectrum]
    set input [measure::column $data inoise_spectrum]
    set gain 0.0
    foreach f $frequencies out $output in $input {
        if {![regexp $measure::number $in] || $in <= 0} {
            error "noise: $path: the input density at [format %g $f] Hz is [format %g $in], not above zero"
        }
        set gain [expr {max($gain, $out / $in * 2 * acos(-1) * $f * $electron)}]
    }
    set rms [expr {sqrt([noise::two_sample $frequencies [lmap v $output {expr {$v * $v}}] $spacing])}]
    return [dict create output $rms gain $gain electrons [expr {$rms / $gain}]]
}

# each kit transistor terminal on a node, as the vector of its current and the sign that
# turns it into current into the node; PSP gives an NMOS terminal's current into the device
# and a PMOS terminal's current out of it
proc noise::terminals {cell node} {
    set terminals {}
    foreach device [dict get $cell devices] {
        set type [string range [dict get $device model] end-3 end]
        foreach net [dict get $device nets] quantity {ide ige ise ibe} {
            if {$net eq $node} {
                lappend terminals [frame::psp_vector [dict get $device name] $type $quantity] \
                    [expr {$type eq "pmos" ? 1 : -1}]
            }
        }
    }
    if {![llength $terminals]} {
        error "noise: no transistor terminal on $node"
    }
    return $terminals
}

# net and gross current into a node from the terminals' logged currents
proc noise::currents {terminals log} {
    set net 0.0
    set gross 0.0
    set index 0
    foreach {vector sign} $terminals {
        if {![regexp -line "^terminal $index (\\S+)\\s*$" $log -> current] || ![regexp $measure::number $current]} {
            error "noise: the log has no current for $vector"
        }
        set net [expr {$net + $sign * $current}]
        set gross [expr {$gross + abs($current)}]
        incr index
    }
    return [list $net $gross]
}

proc noise::run {} {
    variable electron
    variable spacing
    lassign [frame::start] folder cell
    set end [dict get [frame::edges] end]
    set rms [frame::ktc_noise $folder $cell]

    set deck [file join $folder noise.spice]
    set table [file join $folder noise.txt]
    set held_table [file join $folder noise_held.txt]
    set terminals [noise::terminals $cell IN]
    set amplifiers [frame::find_amplifiers $cell]
    set operating {MIN1 gm MLD1 gm MLD2 gds MCAS2 gds MCAS2 gm MIN2 gds}
    set lines [frame::deck_head "* pixel_amp noise bench" $cell]
    lappend lines {*}[frame::holds]
    lappend lines {*}[frame::ktc_draw $rms]
    lappend lines "IQ 0 in dc 0 ac 1"

    # IN is held for the operating point only, so the gate current into it is free and counts
    lappend lines ".control"
    lappend lines "tran 20n $end"
    lappend lines {*}[frame::freeze {in dc vb1 dc vb2 dc in2 dc}]
    lappend lines "op"
    set index 0
    foreach {vector sign} $terminals {
        lappend lines "let terminal_$index = $vector"
        lappend lines "echo \"terminal $index \$&terminal_$index\""
        incr index
    }
    foreach {device quantity} $operating {
        set instance [lindex [dict get $amplifiers $device] 0]
        set vector [frame::psp_vector $instance [frame::amplifier_type $device] $quantity]
        lappend lines "let op_$device = $vector"
        lappend lines "echo \"op $device $quantity \$&op_$device\""
    }
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "noise v(out2) iq $frame::noise_sweep"
    lappend lines "setplot noise1"
    lappend lines "wrdata $table onoise_spectrum inoise_spectrum"

    # again with VB1 and VB2 held at every frequency, the configuration of eq. 5
    lappend lines {*}[frame::close_hold vb1 direct] {*}[frame::close_hold vb2 direct]
    lappend lines "noise v(out2) iq $frame::noise_sweep"
    lappend lines "setplot noise3"
    lappend lines "wrdata $held_table onoise_spectrum inoise_spectrum"
    lappend lines ".endc"
    lappend lines ".end"
    frame::write $deck $lines
    set log [frame::ngspice $deck]

    lassign [noise::currents $terminals $log] net gross

    set loop [noise::referred $table $spacing]
    set held [noise::referred $held_table $spacing]

    frame::figure input_noise_e [dict get $loop electrons]
    frame::figure input_noise_held_e [dict get $held electrons]
    frame::figure out2_noise_mv [expr {[dict get $loop output] * 1e3}]
    frame::figure out2_noise_held_mv [expr {[dict get $held output] * 1e3}]
    frame::figure noise_gain_mv_per_e [expr {[dict get $loop gain] * 1e3}]
    frame::figure noise_gain_held_mv_per_e [expr {[dict get $held gain] * 1e3}]
    frame::figure in_gross_fa [expr {$gross * 1e15}]
    frame::figure in_net_fa [expr {$net * 1e15}]
    frame::figure in_shot_e [expr {sqrt($gross * $spacing / $electron)}]
    frame::ktc_rms_figures $rms

    # the operating point that a reading of eq. 5 needs, with the stage 2 output
    # conductance of the cascode seen from OUT2
    foreach {device quantity} $operating {
        if {![regexp -line "^op $device $quantity (\\S+)\\s*$" $log -> value($device.$quantity)]} {
            error "noise: the log has no $quantity of $device"
        }
    }
    frame::figure gm_min1_us [expr {$value(MIN1.gm) * 1e6}]
    frame::figure gm_mld1_us [expr {$value(MLD1.gm) * 1e6}]
    frame::figure go2_us [expr {($value(MLD2.gds) + $value(MCAS2.gds) * $value(MIN2.gds) / $value(MCAS2.gm)) * 1e6}]
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {noise::run} message]} {
        puts stderr $message
        exit 1
    }
}
