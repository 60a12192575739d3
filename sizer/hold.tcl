source [file join [file dirname [info script]] sweep.tcl]

namespace eval size {
    # the delayed hold of each stage and the timer that opens it
    variable hold_types {
        MHD1 nmos MHP1 pmos MRT1 pmos MTS1 nmos MTP1 pmos MTN1 nmos MTP2 pmos MTN2 nmos
        MHD2 nmos MCP2 pmos MCN2 nmos MRT2 pmos MTS2 nmos MTP3 pmos MTN3 nmos MTP4 pmos MTN4 nmos
    }
    variable hold_capacitors {CT1 CT2}
}

proc size::has_hold {spec} {
    return [dict exists $spec hold_delay1]
}

# time from a bias clock's release until the hold opens: the sink discharges the timing
# capacitor from the supply until the first inverter switches at the threshold
proc size::timer_delay {capacitance vdd threshold current} {
    if {$current <= 0} {
        error "size: a timer current must be above zero, not $current"
    }
    return [expr {$capacitance * $vdd * (1.0 - $threshold) / $current}]
}

# the delays of both stages at the locked corners' supplies, as corner -> {delay1 delay2}
proc size::timer_delays {design spec} {
    variable locked
    set delays [dict create]
    foreach {corner supply} $locked {
        set vdd [dict get $spec $supply]
        set pair {}
        foreach stage {1 2} {
            lappend pair [size::timer_delay [dict get $design timer_cap] $vdd [dict get $spec timer_threshold] \
                [dict get $design timer_current$stage]]
        }
        dict set delays $corner $pair
    }
    return $delays
}

# the holds, the timers and their bias: stage 1's sink takes the spec's width and the
# reference current that gives its delay at the nominal supply, stage 2's sink is narrowed
# by the ratio of the delays, and each delay must stay inside its window at every locked
# supply; the other devices are switches and inverters at the smallest width
proc size::timers {design spec} {
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set side [expr {round([dict get $spec timer_cap] * 1e8) / 100.0}]
    set cap [size::mim $side $side]
    set threshold [dict get $spec timer_threshold]
    set delay1 [dict get $spec hold_delay1]
    set delay2 [dict get $spec hold_delay2]
    set current [expr {$cap * [dict get $spec vdd] * (1.0 - $threshold) / $delay1}]
    set w1 [size::grid_width [expr {[dict get $spec timer_sink_width] * 1e6}] $w_min]
    set w2 [size::grid_width [expr {$w1 * $delay1 / $delay2}] $w_min]
    dict set design timer_cap $cap
    dict set design timer_current1 $current
    dict set design timer_current2 [expr {$current * $w2 / $w1}]
    dict set design i_timer $current

    set design [size::set_device $design MTS1 $w1 [lindex [size::lengths $spec MTS1] 0]]
    set design [size::set_device $design MTS2 $w2 [lindex [size::lengths $spec MTS2] 0]]
    foreach name {CT1 CT2} {
        set design [size::set_device $design $name $side $side]
    }
    foreach name {MHD1 MHP1 MHD2 MRT1 MRT2 MCP2 MCN2 MTN1 MTP2 MTN2 MTN3 MTP4 MTN4} {
        set design [size::set_device $design $name $w_min [lindex [size::lengths $spec $name] 0]]
    }

    # the first inverter of each timer switches at the spec's threshold
    foreach {pmos nmos} {MTP1 MTN1 MTP3 MTN3} {
        set l [lindex [size::lengths $spec $pmos] 0]
        set w [size::inverter_width $spec $l [lindex [size::lengths $spec $nmos] 0] $w_min]
        set design [size::set_device $design $pmos $w $l]
    }

    set windows [list [dict get $spec hold1_earliest] [dict get $spec hold1_latest] \
        [dict get $spec hold2_earliest] [dict get $spec hold2_latest]]
    dict for {corner pair} [size::timer_delays $design $spec] {
        foreach stage {1 2} delay $pair {earliest latest} $windows {
            if {$delay < $earliest * (1 - 1e-9) || $delay > $latest * (1 + 1e-9)} {
                error [format "size: the stage %d hold opens %.3g us after its clock at %s, outside its\
                    window of %.3g us to %.3g us" $stage [expr {$delay * 1e6}] $corner \
                    [expr {$earliest * 1e6}] [expr {$latest * 1e6}]]
            }
        }
    }

    set design [size::reason $design MTS1 [format "W %s um from the spec, L %s um; %.3g nA from the timer bias\
        discharges CT1 to %.0f %% of the supply %.3g us after PHI_C1_N is released at %.2f V" $w1 \
        [dict get $design devices MTS1 l] [expr {$current * 1e9}] [expr {$threshold * 100}] \
        [expr {$delay1 * 1e6}] [dict get $spec vdd]]]
    set design [size::reason $design MTS2 [format "W %s um, %.3g of MTS1's width at the same bias, for the\
        stage 2 hold %.3g us after PHI_C2 falls" $w2 [expr {$w2 / $w1}] \
        [expr {[size::timer_delay $cap [dict get $spec vdd] $threshold [dict get $design timer_current2]] * 1e6}]]]
    set design [size::reason $design CT1 [format "%.1f fF of cap_cmim, the spec's timer plate" [expr {$cap * 1e15}]]]
    foreach {name text} {
        MHD1 "the NMOS of the stage 1 hold between VB1 and VX1, open once the stage 1 timer runs out"
        MHP1 "the PMOS of the stage 1 hold, beside MHD1 and driven by H1, in its own n-well on VX1, so that VB1\
            passes at levels too near the supply for MHD1 and no junction to the supply leaks into VB1"
        MHD2 "the stage 2 hold between VB2 and VX2, open once the stage 2 timer runs out"
        MRT1 "resets T1 to the supply while PHI_C1_N is low"
        MRT2 "resets T2 to the supply while PHI_C2 is high"
        MCP2 "inverts PHI_C2 for MRT2"
        MTP2 "second inverter of the stage 1 timer, drives MHD1, and its input H1 drives MHP1"
        MTP4 "second inverter of the stage 2 timer, drives MHD2"
    } {
        set design [size::reason $design $name [format "L %s um from the spec, the smallest width; %s" \
            [dict get $design devices $name l] $text]]
    }
    foreach {name node} {MTP1 T1 MTP3 T2} {
        set design [size::reason $design $name [format "L %s um from the spec, long against the crowbar current\
            on the slow ramp of %s; W %s um puts the switching point at %.0f %% of the supply at tt against\
            its NMOS at the smallest width" [dict get $design devices $name l] $node \
            [dict get $design devices $name w] [expr {$threshold * 100}]]]
    }
    return $design
}

# PMOS width at which an inverter with its NMOS at w_n switches at the spec's threshold at
# tt and the nominal supply, both devices at half the supply across them
proc size::inverter_width {spec l_p l_n w_n} {
    set vdd [dict get $spec vdd]
    set vin [expr {[dict get $spec timer_threshold] * $vdd}]
    set n [size::at_vgs nmos tt.27 $l_n $w_n $vin [expr {$vdd / 2}] 0]
    set p [size::at_vgs pmos tt.27 $l_p 1.0 [expr {$vdd - $vin}] [expr {$vdd / 2}] 0]
    return [size::grid_width [expr {[dict get $n id] / [dict get $p id]}] $w_n]
}

# report lines of the timers at the locked corners
proc size::timer_lines {design spec} {
    set lines {}
    dict for {corner pair} [size::timer_delays $design $spec] {
        lassign $pair delay1 delay2
        lappend lines [format "hold %s: stage 1 opens %.2f us after PHI_C1_N is released (window %.3g us to\
            %.3g us), stage 2 %.2f us after PHI_C2 falls (window %.3g us to %.3g us)" $corner [expr {$delay1 * 1e6}] \
            [expr {[dict get $spec hold1_earliest] * 1e6}] [expr {[dict get $spec hold1_latest] * 1e6}] \
            [expr {$delay2 * 1e6}] [expr {[dict get $spec hold2_earliest] * 1e6}] \
            [expr {[dict get $spec hold2_latest] * 1e6}]]
    }
    return $lines
}

# once the holds open, IN and VB1 float: MIN1's gate current ramps IN, which OUT1 follows
# at 1 / C_eq of eq. 3, and the gate current out of VB1 ramps VB1, which OUT1 follows at
# the load's gain; the two act against each other, and this is OUT1's move over the frame
proc size::frozen_drift {spec solution} {
    set frame [dict get $spec frame]
    set c_i [expr {[dict get $spec c_in] + [dict get $solution ops MIN1 cgg]}]
    set ceq [size::ceq [dict get $spec c_p] $c_i [dict get $solution gain1]]
    set from_in [expr {-[dict get $solution gate_in] * $frame / $ceq}]
    set from_vb1 [expr {[dict get $solution vb1_gain] * [dict get $solution gate_vb1] * $frame / [dict get $spec c_str]}]
    return [list [expr {$from_in + $from_vb1}] $from_in $from_vb1]
}

# the load length, among those allowed, whose frozen OUT1 drift is least at the worst
# locked corner while stage 1 keeps the spec's gain at tt; each candidate is sized whole
proc size::drift_load {design spec} {
    variable locked
    set floor [expr {10 ** ([dict get $spec stage1_gain_db] / 20.0)}]
    set best ""
    set tried {}
    foreach l [size::lengths $spec MLD1] {
        set trial_spec $spec
        dict set trial_spec lengths MLD1 [list [expr {$l * 1e-6}]]
        set trial [size::stages [dict merge $design [dict create devices [dict get $design devices]]] $trial_spec]
        if {[dict get $trial gain1] < $floor} {
            lappend tried [format "%s um %.1f dB" $l [size::db [dict get $trial gain1]]]
            continue
        }
        set worst 0.0
        set where ""
        foreach {corner supply} $locked {
            lassign [size::frozen_drift $spec [size::solve $trial $corner [dict get $spec $supply]]] drift
            if {abs($drift) >= abs($worst)} {
                set worst $drift
                set where $corner
            }
        }
        if {$best eq "" || abs($worst) < abs([lindex $best 1])} {
            set best [list $trial $worst $where $l]
        }
    }
    if {$best eq ""} {
        error "size: no length of MLD1 keeps stage 1 at its floor of [dict get $spec stage1_gain_db] dB\
            ([join $tried {, }])"
    }
    lassign $best trial worst where l
    return [size::reason $trial MLD1 [format "gm/ID %g from the spec; L %s um leaves OUT1 the least frozen\
        drift over the frame, %.1f mV at %s, as the gate currents into IN and out of VB1 (each as\
        drawn) act against each other, with stage 1 at %.1f dB (floor %g dB, gain row)" [size::gm_id $spec MLD1] $l [expr {$worst * 1e3}] \
        $where [size::db [dict get $trial gain1]] [dict get $spec stage1_gain_db]]]
}

# report lines of the frozen drift at the locked corners
proc size::drift_lines {design spec} {
    set lines {}
    dict for {corner solution} [dict get $design locked] {
        lassign [size::frozen_drift $spec $solution] drift from_in from_vb1
        lappend lines [format "frozen drift %s: MIN1's gate %.3g pA into IN moves OUT1 %.1f mV and %.3g pA out\
            of VB1 moves it %.1f mV over the frame, %.1f mV in all (gate currents as drawn; the leakage of\
            the holds and of MRST is not counted)" \
            $corner [expr {[dict get $solution gate_in] * 1e12}] [expr {$from_in * 1e3}] \
            [expr {[dict get $solution gate_vb1] * 1e12}] [expr {$from_vb1 * 1e3}] [expr {$drift * 1e3}]]
    }
    return $lines
}

# With the hold, OUT2 rests where MDIO2 stood when its hold opened, VB2 plus the diode's
# voltage at its leftover current, so a wider diode puts OUT2 lower and gives MLD2 room.
# MDIO2 is widened in steps of the smallest width until MLD2 keeps the saturation row at
# every corner at the low supply, as long as VB2's overshoot stays under its limit.
proc size::widen_diode2 {chosen spec level} {
    lassign $chosen design l worst where
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set limit [dict get $spec vb2_overshoot]
    set best [list [size::load2_margin $design $spec] $chosen]
    for {set steps 2} {$steps <= 6} {incr steps} {
        set trial [size::set_device $design MDIO2 [expr {$w_min * $steps}] $l]
        lassign [size::worst_overshoot $trial $spec $level] overshoot at
        if {$overshoot > $limit} {
            break
        }
        set margin [size::load2_margin $trial $spec]
        if {$margin > [lindex $best 0]} {
            set best [list $margin [list $trial $l $overshoot $at]]
        }
        if {$margin >= [dict get $spec sat_margin]} {
            break
        }
    }
    return [lindex $best 1]
}

# MLD2's least margin over the corners at the low supply, early in the frame
proc size::load2_margin {design spec} {
    set least Inf
    foreach corner $size::corners {
        set solution [size::solve [size::early $design $spec] $corner [dict get $spec vdd_low]]
        set least [expr {min($least, [dict get $solution margins MLD2])}]
    }
    return $least
}
