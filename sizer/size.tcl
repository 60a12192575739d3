source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] hold.tcl]

namespace eval size {
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23

    # cap_cmim of the kit's cap_typ section: area and edge capacitance
    variable mim_area 1.5e-15
    variable mim_edge 40e-18

    variable types {
        MRST pmos MIN1 pmos MCAS1 pmos MLD1 nmos MDIO1 nmos MSW1 pmos
        MCLP2 nmos MIN2 nmos MCAS2 nmos MLD2 pmos MDIO2 pmos MSW2 nmos
        MBCASP pmos MBCASN nmos
    }
    variable amplifiers {MIN1 MCAS1 MLD1 MIN2 MCAS2 MLD2}
    variable capacitors {CSTR1 CC CSTR2}
    variable stage [dict create MIN1 1 MCAS1 1 MLD1 1 MIN2 2 MCAS2 2 MLD2 2]

    # process and temperature of every table, and the three locked corners with their supplies
    variable corners {tt.27 tt.-40 tt.125 ss.27 ss.-40 ss.125 ff.27 ff.-40 ff.125}
    variable locked {tt.27 vdd ss.125 vdd_low ff.-40 vdd_high}

    # signoff's name for each locked corner
    variable signoff_names {tt.27 tt ss.125 ss_hot ff.-40 ff_cold}

    # the tables hold VDS from 10 mV and VSB up to 0.6 V
    variable vds_floor 0.01
    variable vds_top 1.32
    variable vsb_top 0.6

    # the balance step reads each loop's tau this long after PHI_C2 falls
    variable after 21e-6

    # a diode within this many kT/q of zero bias rests near zero
    variable near_zero 3.0

    variable folder ""
    variable cache
    array set cache {}
    variable points
    array set points {}
}

# equations of "Design and operation of self-biased high-gain amplifier arrays for
# photon-counting sensors", section 3 and 5

# eq. 3, with each in-phase coupling {C A} from IN to a node at gain +A taken off the input side
proc size::ceq {c_p c_in gain {couplings {}}} {
    if {$gain <= 0} {
        error "size: eq. 3 needs a gain above zero, not $gain"
    }
    set input [expr {$c_p + $c_in}]
    foreach {capacitance coupling_gain} $couplings {
        set input [expr {$input - $capacitance * ($coupling_gain - 1.0)}]
    }
    set result [expr {$c_p + $input / $gain}]
    if {$result <= 0} {
        error "size: the in-phase couplings outweigh the input capacitance, so the stage latches (C_eq [format %.3g $result] F)"
    }
    return $result
}

# charge-to-voltage gain in V per electron
proc size::charge_gain {ceq} {
    variable charge
    return [expr {$charge / $ceq}]
}

# rms reset noise of eq. 1 on a storage capacitor, the kT/C term alone
proc size::ktc {capacitance temperature} {
    variable boltzmann
    return [expr {sqrt($boltzmann * $temperature / $capacitance)}]
}

# white-noise term of eq. 5 in electrons rms
proc size::eq5 {temperature c_load gml gmi go2 c_i c_p} {
    variable boltzmann
    variable charge
    set variance [expr {$boltzmann * $temperature / $c_load * (1.0 + $gml / $gmi) * ($go2 / $gmi) \
        * pow($c_i + $c_p, 2)}]
    return [expr {sqrt($variance) / $charge}]
}

# capacitance of a cap_cmim plate of w x l um
proc size::mim {w l} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $w * $l + $mim_edge * 2.0 * ($w + $l)}]
}

# width on the 5 nm grid and at least the smallest width
proc size::grid_width {w w_min} {
    set w [expr {round($w * 200.0) / 200.0}]
    return [expr {max($w, $w_min)}]
}

# tables

proc size::table {type corner} {
    variable folder
    variable cache
    if {![info exists cache($type,$corner)]} {
        set path [file join $folder sg13_lv_$type.$corner.tsv]
        set cache($type,$corner) [table::load $path sg13_lv_$type]
    }
    return $cache($type,$corner)
}

proc size::clamp_vds {vds} {
    variable vds_floor
    variable vds_top
    return [expr {min(max($vds, $vds_floor), $vds_top)}]
}

proc size::clamp_vsb {vsb} {
    variable vsb_top
    return [expr {min(max($vsb, 0.0), $vsb_top)}]
}

# every figure at a VGS, for one device of width w carrying what the tables give there
proc size::at_vgs {type corner l w vgs vds vsb} {
    set data [size::table $type $corner]
    set point [dict create L $l VGS $vgs VDS [size::clamp_vds $vds] VSB [size::clamp_vsb $vsb]]
    set result [dict merge [dict create vgs $vgs vds $vds vsb $vsb] [table::lookup_all $data $point]]
    set id [expr {[dict get $result ID/W] * $w}]
    set gm [expr {[dict get $result gm/ID] * $id}]
    dict set result id $id
    dict set result gm $gm
    dict set result gds [expr {$gm / [dict get $result gm/gds]}]
    dict set result cgg [expr {[dict get $result Cgg/W] * $w}]

    # leakage of the device as drawn, at this VGS
    set drawn [table::drawn $data $point $w]
    dict set result ig [dict get $drawn ig]
    dict set result id_drawn [dict get $drawn id]
    return $result
}

# VGS at which a device of width w carries the current; with diode set, VDS follows VGS
proc size::vgs_for_current {type corner l w current vds vsb {diode 0}} {
    set data [size::table $type $corner]
    set wanted [expr {$current / $w}]
    set refusal "size: a $w um $type of L $l um cannot carry [format %.3g $current] A at $corner"
    if {$diode} {
        set vgs [table::diode_vgs_for_density $data [dict create L $l VSB [size::clamp_vsb $vsb]] $wanted]
    } else {
        set vgs [table::vgs_for_density $data [dict create L $l VDS [size::clamp_vds $vds] \
            VSB [size::clamp_vsb $vsb]] $wanted]
    }
    if {$vgs eq ""} {
        error $refusal
    }
    return $vgs
}

# the sizing steps ask for the same operating point many times over, so each is kept
proc size::at_current {type corner l w current vds vsb {diode 0}} {
    variable points
    set key [list $type $corner $l $w $current $vds $vsb $diode]
    if {![info exists points($key)]} {
        set vgs [size::vgs_for_current $type $corner $l $w $current $vds $vsb $diode]
        set op [size::at_vgs $type $corner $l $w $vgs [expr {$diode ? $vgs : $vds}] $vsb]

        # the gate current of the drawn device at this current, on its own VGS
        set drawn [table::drawn_at_current [size::table $type $corner] \
            [dict create L $l VDS [size::clamp_vds $vds] VSB [size::clamp_vsb $vsb]] $w $current $diode]
        dict set op ig [dict get $drawn ig]
        set points($key) $op
    }
    return $points($key)
}

# width for a gm/ID at a current, on the grid; returns w and m
proc size::width_for {type corner l gm_id current vds vsb w_min w_max} {
    set data [size::table $type $corner]
    set point [dict create L $l VDS [size::clamp_vds $vds] VSB [size::clamp_vsb $vsb] gm/ID $gm_id]
    set vgs [table::vgs_for $data $point]
    set density [table::lookup $data ID/W [dict create L $l VGS $vgs VDS [size::clamp_vds $vds] \
        VSB [size::clamp_vsb $vsb]]]
    set w [expr {$current / $density}]
    set m 1
    if {$w > $w_max} {
        set m [expr {int(ceil($w / $w_max))}]
        set w [expr {$w / $m}]
    }
    return [list [size::grid_width $w $w_min] $m]
}

proc size::device {design name} {
    variable types
    variable hold_types
    set all [dict merge $types $hold_types]
    if {![dict exists $design devices $name]} {
        error "size: $name is not sized yet"
    }
    set record [dict get $design devices $name]
    return [list [dict get $all $name] [dict get $record l] \
        [expr {[dict get $record w] * [dict get $record m]}]]
}

proc size::op_current {design corner name current vds vsb {diode 0}} {
    lassign [size::device $design $name] type l w
    return [size::at_current $type $corner $l $w $current $vds $vsb $diode]
}

proc size::op_vgs {design corner name vgs vds vsb} {
    lassign [size::device $design $name] type l w
    return [size::at_vgs $type $corner $l $w $vgs $vds $vsb]
}

# an operating point with the gate current of the device as drawn at its current
proc size::drawn_gate {design corner name op} {
    lassign [size::device $design $name] type l w
    set point [dict create L $l VDS [size::clamp_vds [dict get $op vds]] VSB [size::clamp_vsb [dict get $op vsb]]]
    dict set op ig [dict get [table::drawn_at_current [size::table $type $corner] $point $w [dict get $op id]] ig]
    return $op
}

# a shut-off diode at rest: at the current of its discharge where one is known, and at
# its VGS before that
proc size::diode_gate {design corner name rest source_level} {
    if {[dict exists $rest current] && [dict get $rest current] > 0} {
        return [size::op_current $design $corner $name [dict get $rest current] 0 $source_level 1]
    }
    return [size::op_vgs $design $corner $name [dict get $rest vgs] [dict get $rest vgs] $source_level]
}

# kelvin of a table corner such as ss.-40
proc size::kelvin {corner} {
    set temperature [lindex [::split $corner .] end]
    if {![string is double -strict $temperature]} {
        error "size: corner $corner has no temperature"
    }
    return [expr {$temperature + 273.15}]
}

proc size::thermal {corner} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * [size::kelvin $corner] / $charge}]
}

# regime of a bias diode carrying a current forward, and the time constant of the loop
# it closes around its stage; a current at or below zero drives it backwards, so the
# node has no equilibrium and drifts at current / C_str in the sense the current counts
proc size::balance {design corner name current source_level loop_gain c_str} {
    variable vds_floor
    variable near_zero
    lassign [size::device $design $name] type l w
    if {$current <= 0} {
        return [dict create regime reverse current $current diode_v 0.0 conductance 0.0 tau Inf \
            drift [expr {$current / $c_str}]]
    }
    set edge [expr {$near_zero * [size::thermal $corner]}]
    set boundary [dict get [size::at_vgs $type $corner $l $w $edge $edge $source_level] id]
    set op [size::at_current $type $corner $l $w $current 0 $source_level 1]

    # near zero bias the channel's own conductance ties the node, not I / (n kT/q), and the
    # slope of the diode's curve at its voltage gives it; below the tables' VDS floor the
    # diode is reported at the floor
    set regime [expr {$current < $boundary ? "near_zero" : "forward"}]
    set diode_v [expr {max([dict get $op vgs], $vds_floor)}]
    if {[dict get $op vgs] < $vds_floor} {
        set op [size::at_vgs $type $corner $l $w $vds_floor $vds_floor $source_level]
    }
    set conductance [expr {[dict get $op gm] + [dict get $op gds]}]
    set tau [expr {$c_str / ((1.0 + $loop_gain) * $conductance)}]
    return [dict create regime $regime current $current diode_v $diode_v conductance $conductance \
        tau $tau boundary $boundary drift 0.0]
}

# the diode current a time after its bias clock: the discharge that the clock started,
# C_str n kT/q / ((1 + A) t) with n kT/q from the diode's own gm/ID, plus the leakage at
# the bias node; the operating point is empty where the sum is not forward
proc size::discharge {design corner name elapsed source_level loop_gain c_str leakage} {
    lassign [size::device $design $name] type l w
    set slope 0.035
    set op {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set current [expr {$c_str * $slope / ((1.0 + $loop_gain) * $elapsed) + $leakage}]
        if {$current <= 0} {
            return [list $current {}]
        }
        set op [size::at_current $type $corner $l $w $current 0 $source_level 1]
        if {[dict get $op gm/ID] > 0} {
            set slope [expr {1.0 / [dict get $op gm/ID]}]
        }
    }
    return [list $current $op]
}

# the operating point counts only leakage that drives the diode forward
proc size::diode_at {design corner name elapsed source_level loop_gain c_str leakage} {
    lassign [size::discharge $design $corner $name $elapsed $source_level $loop_gain $c_str \
        [expr {max($leakage, 0.0)}]] current op
    dict set op current $current
    return $op
}

# operating point of the sized cell with the bench's bias lines: the replicas of MIN1 and
# MIN2 set IN and IN2, the cascode diodes set VCASP and VCASN, and each stage's load
# gate rests where its diode balances the leakage at its bias node
proc size::solve {design corner vdd} {
    set i1 [dict get $design i1]
    set i2 [dict get $design i2]
    set vsd_in1 0.25
    set out1 0.45
    set n2 0.3
    set out2 0.75
    set c_str [dict get $design c_str]
    set rest1 [dict create vgs 0.05]
    set rest2 [dict create vgs 0.2]

    # stage currents follow the replicas at the bias, not the reference
    set replica1 [size::op_current $design $corner MIN1 $i1 0 0 1]
    set replica2 [size::op_current $design $corner MIN2 $i2 0 0 1]
    set casp [size::op_current $design $corner MBCASP $i1 0 0 1]
    set casn [size::op_current $design $corner MBCASN $i2 0 0 1]

    for {set pass 0} {$pass < 12} {incr pass} {
        set in1 [size::drawn_gate $design $corner MIN1 \
            [size::op_vgs $design $corner MIN1 [dict get $replica1 vgs] $vsd_in1 0]]
        set current1 [dict get $in1 id]
        set cas1 [size::op_current $design $corner MCAS1 $current1 [expr {$vdd - $vsd_in1 - $out1}] $vsd_in1]
        set vsd_in1 [expr {[dict get $casp vgs] - [dict get $cas1 vgs]}]
        set load1 [size::op_current $design $corner MLD1 $current1 $out1 0]
        set vb1 [dict get $load1 vgs]

        lassign [size::stage_gain $in1 $cas1 $load1] gain1 - out1_conductance
        set gain_vb1 [expr {[dict get $load1 gm] / $out1_conductance}]
        set switch1 [size::op_vgs $design $corner MSW1 0 [expr {$vdd - $vb1}] 0]
        set gate1 [size::diode_gate $design $corner MDIO1 $rest1 $out1]
        set net1 [expr {[dict get $switch1 id_drawn] + [dict get $design balance_vb1] - [dict get $load1 ig] \
            - [dict get $gate1 ig]}]
        set rest1 [size::diode_at $design $corner MDIO1 [dict get $design elapsed1] $out1 $gain_vb1 \
            $c_str $net1]
        set out1 [expr {$vb1 - [dict get $rest1 vgs]}]

        set in2 [size::drawn_gate $design $corner MIN2 \
            [size::op_vgs $design $corner MIN2 [dict get $replica2 vgs] $n2 0]]
        set current2 [dict get $in2 id]
        set cas2 [size::op_current $design $corner MCAS2 $current2 [expr {$out2 - $n2}] $n2]
        set n2 [expr {[dict get $casn vgs] - [dict get $cas2 vgs]}]
        set load2 [size::op_current $design $corner MLD2 $current2 [expr {$vdd - $out2}] 0]
        set vb2 [expr {$vdd - [dict get $load2 vgs]}]

        lassign [size::stage_gain $in2 $cas2 $load2] gain2 - out2_conductance
        set gain_vb2 [expr {[dict get $load2 gm] / $out2_conductance}]
        set switch2 [size::op_vgs $design $corner MSW2 0 $vb2 0]
        set gate2 [size::diode_gate $design $corner MDIO2 $rest2 [expr {$vdd - $out2}]]
        set net2 [expr {[dict get $switch2 id_drawn] + [dict get $design balance_vb2] - [dict get $load2 ig] \
            - [dict get $gate2 ig]}]
        set rest2 [size::diode_at $design $corner MDIO2 [dict get $design elapsed2] \
            [expr {$vdd - $out2}] $gain_vb2 $c_str $net2]
        set out2 [expr {$vb2 + [dict get $rest2 vgs]}]
    }

    # leakage at the bias nodes: the off MSW1 and the designed balance charge VB1 and the
    # NMOS gates on it discharge it; MLD2's and MDIO2's gate currents charge VB2, and the
    # off MSW2 and the designed balance discharge it
    set balance1 [size::balance $design $corner MDIO1 $net1 $out1 $gain_vb1 $c_str]
    set balance2 [size::balance $design $corner MDIO2 $net2 [expr {$vdd - $out2}] $gain_vb2 $c_str]

    set ops [dict create MIN1 $in1 MCAS1 $cas1 MLD1 $load1 MIN2 $in2 MCAS2 $cas2 MLD2 $load2]
    set margins [dict create]
    dict for {name op} $ops {
        dict set margins $name [expr {[dict get $op vds] - [dict get $op vdsat]}]
    }

    return [dict create ops $ops margins $margins vdd $vdd \
        levels [dict create in [expr {$vdd - [dict get $replica1 vgs]}] n1 [expr {$vdd - $vsd_in1}] \
            out1 $out1 vb1 $vb1 in2 [dict get $replica2 vgs] n2 $n2 out2 $out2 vb2 $vb2 \
            vcasp [expr {$vdd - [dict get $casp vgs]}] vcasn [dict get $casn vgs]] \
        gain1 $gain1 gain2 $gain2 go2 $out2_conductance vb1_gain $gain_vb1 vb2_gain $gain_vb2 \
        rest1 $rest1 rest2 $rest2 balance1 $balance1 balance2 $balance2 net1 $net1 net2 $net2 \
        switch1 [dict get $switch1 id_drawn] switch2 [dict get $switch2 id_drawn] \
        gate_in [dict get $in1 ig] gate_in2 [dict get $in2 ig] \
        gate_vb1 [expr {[dict get $load1 ig] + [dict get $gate1 ig]}] \
        gate_vb2 [expr {[dict get $load2 ig] + [dict get $gate2 ig]}] \
        load_gate1 [dict get $load1 ig] diode_gate1 [dict get $gate1 ig] \
        load_gate2 [dict get $load2 ig] diode_gate2 [dict get $gate2 ig] \
        source1 $out1 source2 [expr {$vdd - $out2}]]
}

# report lines, printed by the command and kept in the sizes file's notes
proc size::say {text} {
    variable report
    lappend report $text
}

proc size::set_device {design name w l {m 1}} {
    dict set design devices $name [dict create w $w l $l m $m]
    return $design
}

proc size::lengths {spec name} {
    if {![dict exists $spec lengths $name]} {
        error "spec: no lengths for $name"
    }
    return [lmap value [dict get $spec lengths $name] {expr {round($value * 1e10) / 1e4}}]
}

proc size::gm_id {spec name} {
    if {![dict exists $spec gm_id $name]} {
        error "spec: no gm_id for $name"
    }
    return [dict get $spec gm_id $name]
}

proc size::db {gain} {
    return [expr {20.0 * log10($gain)}]
}

# an input device: the length, of those allowed, with the least gate current into the
# floating gate node at the wanted gm/ID, and its drain at vdsat plus the margin
proc size::input_device {design spec name current} {
    variable types
    set type [dict get $types $name]
    set gm_id [size::gm_id $spec $name]
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set w_max [expr {[dict get $spec w_max] * 1e6}]
    set best ""
    foreach l [size::lengths $spec $name] {
        set vds 0.25
        for {set pass 0} {$pass < 3} {incr pass} {
            lassign [size::width_for $type tt.27 $l $gm_id $current $vds 0 $w_min $w_max] w m
            set op [size::at_current $type tt.27 $l [expr {$w * $m}] $current $vds 0]
            set vds [expr {[dict get $op vdsat] + [dict get $spec margin]}]
        }
        set leak [expr {abs([dict get $op ig])}]
        if {$best eq "" || $leak < [lindex $best 0]} {
            set best [list $leak $w $l $m $op]
        }
    }
    lassign $best leak w l m op
    return [list [size::set_device $design $name $w $l $m] $leak $op]
}

# the low-frequency gain of a cascoded stage and the cascode's share of its output conductance
proc size::stage_gain {input cascode load} {
    set cascode_side [expr {[dict get $input gds] * [dict get $cascode gds] / [dict get $cascode gm]}]
    set conductance [expr {[dict get $load gds] + $cascode_side}]
    return [list [expr {[dict get $input gm] / $conductance}] [expr {$cascode_side / [dict get $load gds]}] \
        $conductance]
}

# load and cascode of one stage: the shortest load length whose stage gain reaches the
# wanted gain, each with the shortest cascode length that keeps the cascode's share of
# the output conductance under the spec's limit
# wanted is a floor, or with bound high a ceiling, where the longest load under it is kept
proc size::load_and_cascode {design spec stage current wanted levels {bound low}} {
    variable types
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set w_max [expr {[dict get $spec w_max] * 1e6}]
    set vdd [dict get $spec vdd]
    if {$stage == 1} {
        lassign {MIN1 MCAS1 MLD1} input_name cascode_name load_name
        set input_vds [dict get $levels vsd_in1]
        set cascode_vds [expr {$vdd - $input_vds - [dict get $levels out1]}]
        set load_vds [dict get $levels out1]
    } else {
        lassign {MIN2 MCAS2 MLD2} input_name cascode_name load_name
        set input_vds [dict get $levels n2]
        set cascode_vds [expr {[dict get $levels out2] - $input_vds}]
        set load_vds [expr {$vdd - [dict get $levels out2]}]
    }
    set input [size::op_current $design tt.27 $input_name $current $input_vds 0]
    set best ""
    foreach load_l [size::lengths $spec $load_name] {
        set load_type [dict get $types $load_name]
        lassign [size::width_for $load_type tt.27 $load_l [size::gm_id $spec $load_name] $current \
            $load_vds 0 $w_min $w_max] load_w load_m
        set load [size::at_current $load_type tt.27 $load_l [expr {$load_w * $load_m}] $current $load_vds 0]
        set chosen ""
        foreach cascode_l [size::lengths $spec $cascode_name] {
            set cascode_type [dict get $types $cascode_name]
            lassign [size::width_for $cascode_type tt.27 $cascode_l [size::gm_id $spec $cascode_name] \
                $current $cascode_vds $input_vds $w_min $w_max] cascode_w cascode_m
            set cascode [size::at_current $cascode_type tt.27 $cascode_l [expr {$cascode_w * $cascode_m}] \
                $current $cascode_vds $input_vds]
            lassign [size::stage_gain $input $cascode $load] gain share
            set chosen [list $cascode_w $cascode_l $cascode_m $share]
            if {$share <= [dict get $spec cascode_share]} {
                break
            }
        }
        lassign $chosen cascode_w cascode_l cascode_m share
        set candidate [list $gain $load_w $load_l $load_m $cascode_w $cascode_l $cascode_m $share]
        if {$bound eq "high"} {
            if {$best eq "" || $gain <= $wanted} {
                set best $candidate
            }
            if {$gain > $wanted} {
                break
            }
            continue
        }
        set best $candidate
        if {$gain >= $wanted} {
            break
        }
    }
    lassign $best gain load_w load_l load_m cascode_w cascode_l cascode_m share
    set design [size::set_device $design $load_name $load_w $load_l $load_m]
    set design [size::set_device $design $cascode_name $cascode_w $cascode_l $cascode_m]
    return [list $design $gain $share]
}

# a diode-connected bias device carrying the current at the wanted VGS, at the shortest
# allowed length that leaves it at least the smallest width
proc size::bias_diode {design spec name current vgs {lengths {}}} {
    variable types
    set type [dict get $types $name]
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set chosen ""
    if {![llength $lengths]} {
        set lengths [size::lengths $spec $name]
    }
    foreach l $lengths {
        set density [table::lookup [size::table $type tt.27] ID/W [dict create L $l VGS $vgs \
            VDS [size::clamp_vds $vgs] VSB 0]]
        set w [expr {$current / $density}]
        set chosen [list [size::grid_width $w $w_min] $l]
        if {$w >= $w_min} {
            break
        }
    }
    lassign $chosen w l
    return [size::set_device $design $name $w $l]
}

# plate length of a storage capacitor of the spec's width, rounded up to the grid
proc size::storage {spec} {
    variable mim_area
    variable mim_edge
    set w [expr {[dict get $spec cstr_width] * 1e6}]
    set c [dict get $spec c_str]
    set l [expr {($c - 2.0 * $mim_edge * $w) / ($mim_area * $w + 2.0 * $mim_edge)}]
    set l [expr {ceil($l * 200.0 - 1e-6) / 200.0}]
    return [list $w $l]
}

# square coupling capacitor for the wanted division onto IN2
proc size::coupling {spec c_in2} {
    variable mim_area
    variable mim_edge
    set division [dict get $spec cc_division]
    set wanted [expr {$division / (1.0 - $division) * $c_in2}]
    set side [expr {(-4.0 * $mim_edge + sqrt(16.0 * $mim_edge ** 2 + 4.0 * $mim_area * $wanted)) \
        / (2.0 * $mim_area)}]
    set side [expr {ceil($side * 20.0 - 1e-6) / 20.0}]
    return $side
}

# a switch at the smallest width, widened until its on-resistance charges the load within
# a fifth of its window at the slow, cold corner and the low supply
proc size::switch {design spec name vgs vsb load window} {
    variable types
    set type [dict get $types $name]
    set l [lindex [size::lengths $spec $name] 0]
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set w $w_min
    for {set pass 0} {$pass < 200} {incr pass} {
        set op [size::at_vgs $type ss.-40 $l $w $vgs 0.01 $vsb]
        set resistance [expr {1.0 / ([dict get $op gds/W] * $w)}]
        if {$resistance * $load <= $window / 5.0} {
            return [list [size::set_device $design $name $w $l] $resistance]
        }
        set w [size::grid_width [expr {$w * 1.25}] $w_min]
    }
    error "size: $name cannot reach its on-resistance within 200 widenings"
}

# overshoot of VB2 while OUT2 slews into its load: MDIO2 charges VB2 at the current it
# carries with VB2 at its final level and OUT2 still near VDD, for the time that the
# stage current takes to bring OUT2 down
proc size::overshoot {design spec corner vdd out2} {
    lassign [size::device $design MDIO2] type l w
    set current [dict get $design i2]
    set load [size::op_current $design $corner MLD2 $current [expr {$vdd - $out2}] 0]
    set vsg [dict get $load vgs]
    set diode [size::at_vgs $type $corner $l $w $vsg $vsg 0]
    set fall [expr {($vdd - $out2) * [dict get $spec c_load] / $current}]
    set step [expr {[dict get $diode id] * $fall / [dict get $spec c_str]}]
    return [expr {$step * [dict get $load gm/ID]}]
}

# the greatest overshoot over the corners at the high supply, with OUT2 at its level there
proc size::worst_overshoot {design spec level} {
    set worst 0.0
    set where ""
    foreach corner $size::corners {
        set value [size::overshoot $design $spec $corner [dict get $spec vdd_high] $level]
        if {$value > $worst} {
            set worst $value
            set where $corner
        }
    }
    return [list $worst $where]
}

# MDIO2's width in um: the spec's where it gives one, else the smallest
proc size::diode2_width {spec} {
    if {[dict exists $spec width MDIO2]} {
        return [expr {[dict get $spec width MDIO2] * 1e6}]
    }
    return [expr {[dict get $spec w_min] * 1e6}]
}

proc size::stage2_diode {design spec out2} {
    set width [size::diode2_width $spec]
    set limit [dict get $spec vb2_overshoot]
    set vdd [dict get $spec vdd_high]
    set out2 [expr {$out2 + $vdd - [dict get $spec vdd]}]
    set chosen ""
    foreach l [size::lengths $spec MDIO2] {
        set design [size::set_device $design MDIO2 $width $l]
        lassign [size::worst_overshoot $design $spec $out2] worst where
        set chosen [list $design $l $worst $where]
        if {$worst <= $limit} {
            break
        }
    }
    if {[size::has_hold $spec] && ![dict exists $spec width MDIO2]} {
        set chosen [size::widen_diode2 $chosen $spec $out2]
    }
    return $chosen
}

# headroom: the split of a stage's stack between input and cascode that gives the
# greatest least margin over the corners at the low supply, with the cascode also
# keeping room for the signal swing at its output
proc size::headroom_split {design spec stage swing solutions} {
    lassign [size::stack $stage] input_name cascode_name bias_name
    set current [dict get $design [expr {$stage == 1 ? "i1" : "i2"}]]
    set tt [dict get $solutions tt.27]
    set input_op [dict get $tt ops $input_name]
    set top [size::stack_top $stage $tt]
    foreach bias_l [size::lengths $spec $bias_name] {
        for {set step 0} {$step <= 40} {incr step} {
            set headroom [expr {0.02 + 0.01 * $step}]
            set vds [expr {[dict get $input_op vdsat] + $headroom}]
            set cascode [size::op_current $design tt.27 $cascode_name [dict get $input_op id] \
                [expr {$top - $vds}] $vds]
            set trial [size::bias_diode $design $spec $bias_name $current \
                [expr {[dict get $cascode vgs] + $vds}] $bias_l]

            # a bias diode that cannot carry the current at some corner is no candidate
            if {[catch {size::split_margins $trial $stage $swing $solutions} result]} {
                if {![string match "*cannot carry*" $result]} {
                    error $result $::errorInfo
                }
                continue
            }
            lassign $result least where bare bare_where
            lappend candidates [list $least $where $trial $headroom $bare $bare_where]
        }
    }
    if {![info exists candidates]} {
        error "size: no bias diode for stage $stage carries its current at every corner"
    }

    # the swing counts where some split keeps it above the row; otherwise the split keeps
    # the row without it
    set with_swing [lsort -real -decreasing -index 0 $candidates]
    if {[lindex $with_swing 0 0] >= [dict get $spec sat_margin]} {
        lassign [lindex $with_swing 0] least where trial headroom
        return [list $least $where $trial $headroom 1]
    }
    lassign [lindex [lsort -real -decreasing -index 4 $candidates] 0] - - trial headroom least where
    return [list $least $where $trial $headroom 0]
}

# input, cascode and cascode bias diode of a stage
proc size::stack {stage} {
    return [expr {$stage == 1 ? {MIN1 MCAS1 MBCASP} : {MIN2 MCAS2 MBCASN}}]
}

# the level above the cascode: VDD less OUT1 for the PMOS stack, OUT2 for the NMOS one
proc size::stack_top {stage solution} {
    if {$stage == 1} {
        return [expr {[dict get $solution vdd] - [dict get $solution levels out1]}]
    }
    return [dict get $solution levels out2]
}

proc size::split_margins {trial stage swing solutions} {
    lassign [size::stack $stage] input_name cascode_name bias_name
    set reference [dict get $trial [expr {$stage == 1 ? "i1" : "i2"}]]
    set least Inf
    set where ""
    set bare Inf
    set bare_where ""
    dict for {corner solution} $solutions {
        # a key may add the supply to the table corner, as in "ff.-40 at vdd_high"
        set table [lindex $corner 0]
        set bias [size::op_current $trial $table $bias_name $reference 0 0 1]
        set input_op [dict get $solution ops $input_name]
        set current [dict get $input_op id]
        set guess [dict get $solution ops $cascode_name vds]
        set cascode [size::op_current $trial $table $cascode_name $current $guess [dict get $input_op vds]]
        set input_vds [expr {[dict get $bias vgs] - [dict get $cascode vgs]}]
        set cascode_vds [expr {[size::stack_top $stage $solution] - $input_vds}]
        set input_again [size::op_current $trial $table $input_name $current $input_vds 0]
        set cascode [size::op_current $trial $table $cascode_name $current $cascode_vds $input_vds]
        set margin_input [expr {$input_vds - [dict get $input_again vdsat]}]
        set margin_cascode [expr {$cascode_vds - [dict get $cascode vdsat]}]
        foreach {margin name} [list $margin_input $input_name $margin_cascode $cascode_name] {
            if {$margin < $bare} {
                set bare $margin
                set bare_where "$name at $corner"
            }
        }
        foreach {margin name} [list $margin_input $input_name [expr {$margin_cascode - $swing}] $cascode_name] {
            if {$margin < $least} {
                set least $margin
                set where "$name at $corner"
            }
        }
    }
    return [list $least $where $bare $bare_where]
}

# storage, designed balance and the time from each bias clock to the frame end, which
# stage 1 reaches bias_gap + bias_pulse later than stage 2
proc size::frame_keys {spec} {
    return [dict create c_str [dict get $spec c_str] \
        elapsed1 [size::held $spec 1 [expr {[dict get $spec bias_gap] + [dict get $spec bias_pulse] \
            + [dict get $spec frame]}]] \
        elapsed2 [size::held $spec 2 [dict get $spec frame]] \
        balance_vb1 [dict get $spec balance_vb1] balance_vb2 [dict get $spec balance_vb2]]
}

# with the delayed hold, a stage's bias freezes when its hold opens, so its diode keeps
# the current it carried then
proc size::held {spec stage elapsed} {
    if {![size::has_hold $spec]} {
        return $elapsed
    }
    return [expr {min($elapsed, [dict get $spec hold_delay$stage])}]
}

proc size::initial {spec} {
    set w_min [expr {[dict get $spec w_min] * 1e6}]
    set design [dict merge [dict create i1 [dict get $spec stage1_current] i2 [dict get $spec stage2_current]] \
        [size::frame_keys $spec] [dict create devices {} reasons {}]]
    foreach name {MRST MDIO1 MSW1 MCLP2 MSW2 MDIO2 MBCASP MBCASN} {
        set design [size::set_device $design $name $w_min [lindex [size::lengths $spec $name] 0]]
    }
    lassign [size::storage $spec] w l
    foreach name {CSTR1 CSTR2} {
        set design [size::set_device $design $name $w $l]
    }
    return $design
}

# a sized cell from a sizes file, with the spec's storage, clock times and balance
proc size::from_sizes {spec path} {
    variable types
    variable capacitors
    variable hold_types
    variable hold_capacitors
    sizes::load $path
    set design [dict merge [dict create i1 [sizes::current stage1] i2 [sizes::current stage2]] \
        [size::frame_keys $spec] [dict create devices {} reasons {}]]
    set names [concat [dict keys $types] $capacitors]
    if {[size::has_hold $spec]} {
        set names [concat $names [dict keys $hold_types] $hold_capacitors]
    }
    foreach name $names {
        set design [size::set_device $design $name [sizes::get $name w] [sizes::get $name l] \
            [sizes::get $name m]]
    }
    return $design
}

# the saturation row is read from margin_from after the last bias clock, where each
# diode still carries the most of its discharge and squeezes its load the most
proc size::early {design spec} {
    dict set design elapsed1 [size::held $spec 1 [expr {[dict get $spec bias_gap] + [dict get $spec bias_pulse] \
        + [dict get $spec margin_from]}]]
    dict set design elapsed2 [size::held $spec 2 [dict get $spec margin_from]]
    return $design
}

proc size::reason {design name text} {
    dict set design reasons $name $text
    return $design
}

# steps 2, 3 and 6 at tt and the nominal supply, repeated so that the levels each
# device was sized at are those of the sized cell
proc size::stages {design spec} {
    set vdd [dict get $spec vdd]
    set margin [dict get $spec margin]
    set levels [dict create vsd_in1 0.25 out1 0.45 n2 0.3 out2 0.75]
    set peak 1.0
    set i1 [dict get $design i1]
    set i2 [dict get $design i2]
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [size::input_device $design $spec MIN1 $i1] design leak op
        dict set levels vsd_in1 [expr {[dict get $op vdsat] + $margin}]
        set design [size::reason $design MIN1 [format "gm/ID %g from the spec; L %s um has the least\
            gate current into IN of the lengths allowed (%.3g pA), which feeds the settle and\
            input_noise rows" [size::gm_id $spec MIN1] [dict get $design devices MIN1 l] [expr {$leak * 1e12}]]]

        set wanted1 [expr {10 ** ([dict get $spec stage1_gain_db] / 20.0)}]
        lassign [size::load_and_cascode $design $spec 1 $i1 $wanted1 $levels] design gain1 share1
        set design [size::reason $design MLD1 [format "gm/ID %g from the spec; L %s um is the shortest\
            giving the stage 1 gain of %.1f dB that eq. 3 and the gain row are planned on (%.1f dB)"\
            [size::gm_id $spec MLD1] [dict get $design devices MLD1 l] [dict get $spec stage1_gain_db] \
            [size::db $gain1]]]
        set design [size::reason $design MCAS1 [format "gm/ID %g from the spec; L %s um is the shortest\
            keeping the cascode side at %.0f %% of the load's output conductance (limit %.0f %%, gain row)"\
            [size::gm_id $spec MCAS1] [dict get $design devices MCAS1 l] [expr {$share1 * 100}] \
            [expr {[dict get $spec cascode_share] * 100}]]]

        lassign [size::input_device $design $spec MIN2 $i2] design leak2 op2
        dict set levels n2 [expr {[dict get $op2 vdsat] + $margin}]
        set design [size::reason $design MIN2 [format "gm/ID %g from the spec; L %s um has the least\
            gate current into IN2 of the lengths allowed (%.3g pA), which moves OUT2 once the clamp\
            opens (settle row)" [size::gm_id $spec MIN2] [dict get $design devices MIN2 l] [expr {$leak2 * 1e12}]]]

        set c_in2 [expr {[dict get $op2 cgg] + [dict get $spec c_in2_wiring]}]
        set side [size::coupling $spec $c_in2]
        set design [size::set_device $design CC $side $side]
        set division [expr {[size::mim $side $side] / ([size::mim $side $side] + $c_in2)}]
        set design [size::reason $design CC [format "%.1f fF for a division of %.2f onto IN2\
            (%.2f fF of MIN2 gate and wiring); charge_gain row" [expr {[size::mim $side $side] * 1e15}] \
            $division [expr {$c_in2 * 1e15}]]]

        # stage 2 adds what the total gain still needs, and no more than lets the signal
        # electrons stay inside the OUT2 swing at the corner of highest charge gain
        set total [expr {10 ** ([dict get $spec total_gain_db] / 20.0)}]
        set needed [expr {max(10 ** ([dict get $spec stage2_gain_db] / 20.0), $total / ($gain1 * $division))}]
        set c_i [expr {[dict get $spec c_in] + [dict get $op cgg]}]
        set out1_gain [size::charge_gain [size::ceq [dict get $spec c_p] $c_i $gain1]]
        set ceiling [expr {[dict get $spec out2_swing] / ([dict get $spec signal_electrons] * $out1_gain \
            * $division * $peak)}]
        set wanted2 [expr {min($needed, $ceiling)}]
        lassign [size::load_and_cascode $design $spec 2 $i2 $wanted2 $levels \
            [expr {$needed <= $ceiling ? "low" : "high"}]] design gain2 share2
        set bound [expr {$needed <= $ceiling ? [format "the %.1f dB that stage 2 must add for %.0f dB in all\
            (gain row)" [size::db $needed] [dict get $spec total_gain_db]] : [format "%.1f dB, the most that\
            keeps %g electrons inside the %.0f mV OUT2 swing at the corner of highest charge gain" \
            [size::db $ceiling] [dict get $spec signal_electrons] [expr {[dict get $spec out2_swing] * 1e3}]]}]
        set design [size::reason $design MLD2 [format "gm/ID %g from the spec; L %s um is the shortest\
            giving %s; %.1f dB reached" [size::gm_id $spec MLD2] [dict get $design devices MLD2 l] $bound \
            [size::db $gain2]]]
        set design [size::reason $design MCAS2 [format "gm/ID %g from the spec; L %s um is the shortest\
            keeping the cascode side at %.0f %% of the load's output conductance (limit %.0f %%, gain row)"\
            [size::gm_id $spec MCAS2] [dict get $design devices MCAS2 l] [expr {$share2 * 100}] \
            [expr {[dict get $spec cascode_share] * 100}]]]

        # first bias lines at the tt split; the headroom step moves them later
        set cascode1 [size::op_current $design tt.27 MCAS1 $i1 \
            [expr {$vdd - [dict get $levels vsd_in1] - [dict get $levels out1]}] [dict get $levels vsd_in1]]
        set design [size::bias_diode $design $spec MBCASP $i1 [expr {[dict get $cascode1 vgs] + [dict get $levels vsd_in1]}]]
        set cascode2 [size::op_current $design tt.27 MCAS2 $i2 \
            [expr {[dict get $levels out2] - [dict get $levels n2]}] [dict get $levels n2]]
        set design [size::bias_diode $design $spec MBCASN $i2 [expr {[dict get $cascode2 vgs] + [dict get $levels n2]}]]

        lassign [size::stage2_diode $design $spec [dict get $levels out2]] design l worst where
        set given ""
        if {[dict exists $spec width MDIO2]} {
            set given [format "W %g um from the spec; " [size::diode2_width $spec]]
        }
        set design [size::reason $design MDIO2 [format "%sL %s um is the shortest at which VB2 overshoots\
            by no more than %.0f %% of the stage 2 current while OUT2 slews into its load (%.1f %% at %s,\
            %.2f V); sat_margin row" $given $l [expr {[dict get $spec vb2_overshoot] * 100}] [expr {$worst * 100}] \
            $where [dict get $spec vdd_high]]]

        set solution [size::solve $design tt.27 $vdd]
        dict set levels out1 [dict get $solution levels out1]
        dict set levels out2 [dict get $solution levels out2]

        # charge gain at the locked corners against tt, for the next pass's swing bound
        dict set design division $division
        set typical [dict get [size::charge $design $spec $solution] out2]
        set peak 1.0
        foreach {corner supply} $size::locked {
            set at [size::charge $design $spec [size::solve $design $corner [dict get $spec $supply]]]
            set peak [expr {max($peak, [dict get $at out2] / $typical)}]
        }

        # switches against their loads in their windows at ss, -40 C and the low supply
        set low [dict get $spec vdd_low]
        set vrst [dict get $solution levels in]
        set vrst2 [dict get $solution levels in2]
        set in_load [expr {[dict get $spec c_in] + [dict get $solution ops MIN1 cgg]}]
        set cc [size::mim $side $side]
        foreach {name vgs vsb load window what} [list \
            MSW1 $low 0 [dict get $spec c_str] [dict get $spec bias_pulse] "VB1 in the PHI_C1_N pulse" \
            MSW2 $low 0 [dict get $spec c_str] [dict get $spec bias_pulse] "VB2 in the PHI_C2 pulse" \
            MRST [expr {$vrst - $vdd + $low}] 0 $in_load [dict get $spec reset_time] "IN in the reset" \
            MCLP2 [expr {$low - $vrst2}] $vrst2 [expr {$cc + $c_in2}] [dict get $spec bias_pulse] "IN2 in the PHI_C2 pulse"] {
            lassign [size::switch $design $spec $name $vgs $vsb $load $window] design resistance
            set design [size::reason $design $name [format "L %s um from the spec; W %s um gives %.3g kOhm\
                at ss, -40 C and %.2f V, settling %s within a fifth of the window (%.3g ns against %.3g ns)" \
                [dict get $design devices $name l] [dict get $design devices $name w] [expr {$resistance / 1e3}] \
                $low $what [expr {$resistance * $load * 1e9}] [expr {$window / 5.0 * 1e9}]]]
        }
    }
    set design [size::reason $design MDIO1 [format "L %s um and the smallest width from the spec; no row\
        binds it in the sizer, and the balance step reports its regime" [dict get $design devices MDIO1 l]]]
    dict set design gain1 $gain1
    dict set design gain2 $gain2
    dict set design division $division
    dict set design c_in2 $c_in2
    dict set design levels $levels
    return $design
}

# charge gain at OUT2 from eq. 3 at one solution, with the in-phase couplings to OUT2 and N2
proc size::charge {design spec solution} {
    set gain1 [dict get $solution gain1]
    set gain2 [dict get $solution gain2]
    set division [dict get $design division]
    set total [expr {$gain1 * $division * $gain2}]
    set n2_gain [expr {$gain1 * $division * [dict get $solution ops MIN2 gm] / [dict get $solution ops MCAS2 gm]}]
    set c_i [expr {[dict get $spec c_in] + [dict get $solution ops MIN1 cgg]}]
    set ceq [size::ceq [dict get $spec c_p] $c_i $gain1 \
        [list [dict get $spec c_out2_in] $total [dict get $spec c_n2_in] $n2_gain]]
    set out1 [size::charge_gain $ceq]

    # loop gain of the in-phase couplings at their budgets; one means the stage latches
    set loop [expr {([dict get $spec c_out2_budget] * ($total - 1.0) + [dict get $spec c_n2_budget] \
        * ($n2_gain - 1.0)) / ($c_i + [dict get $spec c_p])}]
    return [dict create ceq $ceq out1 $out1 out2 [expr {$out1 * $division * $gain2}] total $total \
        n2_gain $n2_gain c_i $c_i loop $loop]
}

proc size::noise {spec solution c_i} {
    return [size::eq5 [dict get $spec temperature] [dict get $spec c_load] \
        [dict get $solution ops MLD1 gm] [dict get $solution ops MIN1 gm] [dict get $solution go2] \
        $c_i [dict get $spec c_p]]
}

# a folder of tables, with the operating points of any other folder dropped
proc size::use_tables {folder_path} {
    variable folder
    variable cache
    variable points
    if {$folder_path ne $folder} {
        array unset cache
    }
    array unset points
    set folder $folder_path
}

# the whole procedure; returns the design with its tt solution, and fills the report
proc size::run {spec folder_path {open {}}} {
    variable report
    variable corners
    variable locked
    size::use_tables $folder_path
    set report {}

    # step 1: stage 1 current from the supply row
    set i1 [dict get $spec stage1_current]
    set i2 [dict get $spec stage2_current]
    set budget [dict get $spec supply_budget]
    if {$budget > [dict get $spec supply_current]} {
        error "size: the supply budget of [format %.3g $budget] A is above the supply_current row"
    }
    if {$i1 + $i2 > $budget} {
        error "size: row supply_current cannot be met: the first stage 1 current and the stage 2\
            current take [format %.3g [expr {($i1 + $i2) * 1e6}]] uA against a budget of\
            [format %.3g [expr {$budget * 1e6}]] uA"
    }

    # steps 2 to 6, raising stage 1 current until eq. 5 closes or the budget binds
    while 1 {
        set design [size::initial $spec]
        dict set design i1 $i1
        set design [size::stages $design $spec]
        set tt [size::solve $design tt.27 [dict get $spec vdd]]
        set charge [size::charge $design $spec $tt]
        set noise [size::noise $spec $tt [dict get $charge c_i]]
        if {$noise <= [dict get $spec input_noise]} {
            set current_reason [format "eq. 5 closes at %.2f e (input_noise row %g e)" $noise [dict get $spec input_noise]]
            break
        }
        if {[dict get $spec stage1_step] == 0} {
            set current_reason [format "from the spec, which keeps it fixed; eq. 5 gives %.2f e against the\
                input_noise row of %g e, a stretch row" $noise [dict get $spec input_noise]]
            break
        }
        if {$i1 + [dict get $spec stage1_step] + $i2 > $budget * (1 + 1e-9)} {
            set current_reason [format "the supply budget binds (%.3g uA with stage 2); eq. 5 gives %.2f e,\
                above the input_noise row of %g e, which is a stretch row" \
                [expr {($i1 + $i2) * 1e6}] $noise [dict get $spec input_noise]]
            break
        }
        set i1 [expr {$i1 + [dict get $spec stage1_step]}]
    }
    dict set design noise $noise

    # with the holds, the load length is set by the frozen drift of OUT1
    if {[size::has_hold $spec]} {
        set design [size::drift_load $design $spec]
        set tt [size::solve $design tt.27 [dict get $spec vdd]]
        set charge [size::charge $design $spec $tt]
    }

    # step 5: headroom at the low supply, over every table corner, early in the frame
    set low [dict get $spec vdd_low]
    set solutions [dict create]
    foreach corner $corners {
        dict set solutions $corner [size::solve [size::early $design $spec] $corner $low]
    }
    # the split also holds at the locked corners on their own supplies, where the input's
    # drain voltage follows the bias diode and not the low supply
    set split_solutions $solutions
    foreach {corner supply} $locked {
        dict set split_solutions "$corner at $supply" [size::solve [size::early $design $spec] $corner [dict get $spec $supply]]
    }
    set swing2 [expr {[dict get $spec signal_electrons] * [dict get $charge out2]}]
    set swing1 [expr {$swing2 / ([dict get $design division] * [dict get $tt gain2])}]
    foreach {stage swing bias} [list 1 $swing1 MBCASP 2 $swing2 MBCASN] {
        lassign [size::headroom_split $design $spec $stage $swing $split_solutions] least where trial headroom kept
        set design [dict replace $design devices [dict get $trial devices]]
        set swing_text [expr {$kept ? [format "with %.0f mV kept for the signal at the output" [expr {$swing * 1e3}]] \
            : [format "without the %.0f mV signal swing at the output, which no split fits above the row" \
            [expr {$swing * 1e3}]]}]
        set design [size::reason $design $bias [format "the stage %d stack split at %.0f mV over the input's\
            vdsat at tt, the greatest least margin at %.2f V over the nine corners %s (%.0f mV, %s);\
            sat_margin row" $stage [expr {$headroom * 1e3}] $low $swing_text [expr {$least * 1e3}] $where]]
    }

    # the holds and their timers
    if {[size::has_hold $spec]} {
        set design [size::timers $design $spec]
    }

    # final operating points
    set tt [size::solve $design tt.27 [dict get $spec vdd]]
    set charge [size::charge $design $spec $tt]
    dict set design tt $tt
    dict set design charge $charge
    dict set design noise [size::noise $spec $tt [dict get $charge c_i]]
    foreach corner $corners {
        dict set solutions $corner [size::solve [size::early $design $spec] $corner $low]
    }
    dict set design corners $solutions
    set locked_solutions [dict create]
    foreach {corner supply} $locked {
        dict set locked_solutions $corner [size::solve $design $corner [dict get $spec $supply]]
    }
    dict set design locked $locked_solutions

    # step 7: the balance at every table corner, the locked ones at their own supplies
    set balance_solutions [dict create]
    foreach corner $corners {
        if {[dict exists $locked_solutions $corner]} {
            dict set balance_solutions $corner [dict get $locked_solutions $corner]
        } else {
            dict set balance_solutions $corner [size::solve $design $corner [dict get $spec vdd]]
        }
    }
    dict set design balance [size::balance_step $design $spec $balance_solutions $size::after]

    size::summary $design $spec $current_reason
    size::rows $design $spec $open
    return $design
}

# the balance step at one corner: for each bias node the currents that meet there, the
# diode's regime at the frame's equilibrium and again a time after PHI_C2 falls with the
# discharge still flowing, and the currents into IN that the tables hold
proc size::balance_corner {design spec solution corner after} {
    set c_str [dict get $design c_str]
    set lead [expr {[dict get $spec bias_gap] + [dict get $spec bias_pulse]}]
    set record [dict create vdd [dict get $solution vdd] frame [dict get $spec frame]]
    set tracking [size::tracking $design $spec $solution]
    foreach node {1 2} {
        set gain [dict get $solution vb${node}_gain]
        set source [dict get $solution source$node]
        set net [dict get $solution net$node]
        set follow [dict get $tracking $node]
        set total [expr {$net + $follow}]
        set rest [size::balance $design $corner MDIO$node $total $source $gain $c_str]
        set elapsed [expr {$node == 1 ? $after + $lead : $after}]
        lassign [size::discharge $design $corner MDIO$node $elapsed $source $gain $c_str $total] current
        set later [size::balance $design $corner MDIO$node $current $source $gain $c_str]

        # VB1 rises with its net and VB2 falls with its own, and each output moves against its VB
        set vb_drift [expr {$node == 1 ? [dict get $rest drift] : 0.0 - [dict get $rest drift]}]
        set switch [dict get $solution switch$node]
        set load_gate [dict get $solution load_gate$node]
        set diode_gate [dict get $solution diode_gate$node]
        dict set record vb$node [dict create switch $switch balance [dict get $design balance_vb$node] \
            load_gate $load_gate diode_gate $diode_gate leakage [expr {$switch - $load_gate - $diode_gate}] \
            net $net tracking $follow current $total regime [dict get $rest regime] \
            diode_v [dict get $rest diode_v] conductance [dict get $rest conductance] tau [dict get $rest tau] \
            loop_gain $gain vb_drift $vb_drift out_drift [expr {0.0 - $gain * $vb_drift}] after $after \
            elapsed $elapsed after_current $current after_regime [dict get $later regime] \
            tau_after [dict get $later tau] pole [expr {$node == 2 ? [dict get $spec c_load] / [dict get $solution go2] : 0.0}]]
    }

    # MIN1's gate is the one term at IN that the tables hold
    set terms [list [dict get $solution gate_in]]
    set gross 0.0
    set net 0.0
    foreach term $terms {
        set gross [expr {$gross + abs($term)}]
        set net [expr {$net + $term}]
    }
    dict set record in [dict create gross $gross net $net]
    return $record
}

# the diode currents that let each loop follow its input's ramp. MIN1's gate current
# ramps IN, so VB1 must fall by gm(MIN1) / gm(MLD1) of that ramp to keep the stage
# current, which only MDIO1 can carry out of VB1; OUT1 follows VB1, its share reaches
# IN2 through CC beside MIN2's own gate current, and VB2 must move by gm(MIN2) / gm(MLD2)
# of the IN2 ramp. A positive current drives the diode forward.
proc size::tracking {design spec solution} {
    set c_str [dict get $design c_str]
    set ops [dict get $solution ops]
    set in_ramp [expr {[dict get $solution gate_in] / ([dict get $spec c_in] + [dict get $ops MIN1 cgg])}]
    set follow1 [expr {[dict get $ops MIN1 gm] / [dict get $ops MLD1 gm]}]
    set out1_ramp [expr {-$follow1 * $in_ramp}]
    set cc [size::mim [dict get $design devices CC w] [dict get $design devices CC l]]
    set in2_total [expr {$cc + [dict get $ops MIN2 cgg] + [dict get $spec c_in2_wiring]}]
    set in2_ramp [expr {($cc * $out1_ramp - [dict get $solution gate_in2]) / $in2_total}]
    set follow2 [expr {[dict get $ops MIN2 gm] / [dict get $ops MLD2 gm]}]
    return [dict create 1 [expr {$c_str * $follow1 * $in_ramp}] 2 [expr {-$c_str * $follow2 * $in2_ramp}] \
        in_ramp $in_ramp in2_ramp $in2_ramp]
}

# the balance step over a dict of corner and solution
proc size::balance_step {design spec solutions after} {
    set result [dict create]
    dict for {corner solution} $solutions {
        dict set result $corner [size::balance_corner $design $spec $solution $corner $after]
    }
    return $result
}

# the balance step of a sizes file at the three locked corners and their supplies
proc size::balance_locked {spec path tables after} {
    variable locked
    size::use_tables $tables
    set design [size::from_sizes $spec $path]
    set solutions [dict create]
    foreach {corner supply} $locked {
        dict set solutions $corner [size::solve $design $corner [dict get $spec $supply]]
    }
    return [size::balance_step $design $spec $solutions $after]
}

# a current against its budget, both in A, as the report words it
proc size::against {value budget} {
    if {abs($value) <= $budget} {
        return [format "within its budget of %.3g fA" [expr {$budget * 1e15}]]
    }
    set ratio [expr {abs($value) / $budget}]
    set ratio [format [expr {$ratio >= 10 ? "%.0f" : "%.3g"}] $ratio]
    return [format "%s times its budget of %.3g fA" $ratio [expr {$budget * 1e15}]]
}

# three figures, or whole units from a thousand up
proc size::figure {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

# report lines of the balance step at one corner and bias node
proc size::balance_lines {corner node record} {
    set figures [dict get $record vb$node]
    foreach key {switch balance load_gate diode_gate net tracking} {
        set $key [size::figure [expr {[dict get $figures $key] * 1e12}]]
    }
    set text [format "balance VB%d %s at %.2f V: MSW%d off %s pA, designed %s pA, MLD%d gate %s pA,\
        MDIO%d gate %s pA, net %s pA, and %s pA to follow the input's ramp" $node $corner [dict get $record vdd] \
        $node $switch $balance $node $load_gate $node $diode_gate $net $tracking]
    set frame [dict get $record frame]
    if {[dict get $figures regime] eq "reverse"} {
        set vb [expr {[dict get $figures vb_drift] * $frame}]
        set out [expr {[dict get $figures out_drift] * $frame}]
        set rest [format "reverse, no equilibrium, VB%d %s %.2f mV and OUT%d %s %.0f mV over the frame" \
            $node [expr {$vb < 0 ? "falls" : "rises"}] [expr {abs($vb) * 1e3}] \
            $node [expr {$out < 0 ? "falls" : "rises"}] [expr {abs($out) * 1e3}]]
    } else {
        set rest [format "%s, diode at %.0f mV, %s nS, tau %s us" \
            [string map {_ " "} [dict get $figures regime]] [expr {[dict get $figures diode_v] * 1e3}] \
            [size::figure [expr {[dict get $figures conductance] * 1e9}]] \
            [size::figure [expr {[dict get $figures tau] * 1e6}]]]
    }
    if {[dict get $figures after_regime] eq "reverse"} {
        set later "reverse, the loop open"
    } else {
        set later [format "%s, tau %s us" [string map {_ " "} [dict get $figures after_regime]] \
            [size::figure [expr {[dict get $figures tau_after] * 1e6}]]]
    }
    return [list $text [format "regime VB%d %s: %s; %g us after PHI_C2 %s" $node $corner $rest \
        [expr {[dict get $figures after] * 1e6}] $later]]
}

# report lines of the currents into IN and VB1 against their budgets at one corner
proc size::budget_lines {corner record spec} {
    set in [dict get $record in]
    set vb1 [dict get $record vb1 leakage]
    return [list [format "leakage into IN %s: gross %.3g pA, %s; net %.3g pA, %s (MIN1's gate, as MRST's gate\
        and junction are not in the tables)" $corner [expr {[dict get $in gross] * 1e12}] \
        [size::against [dict get $in gross] [dict get $spec leak_in_gross]] [expr {[dict get $in net] * 1e12}] \
        [size::against [dict get $in net] [dict get $spec leak_in_net]]] \
        [format "leakage into VB1 %s: net %.3g pA without the designed balance, %s" $corner [expr {$vb1 * 1e12}] \
        [size::against $vb1 [dict get $spec leak_vb1_net]]]]
}

# the balance step as a tab-separated table, one row per corner and bias node
proc size::balance_table {balance} {
    set lines [list [join {corner node balance_a net_a tracking_a regime diode_v conductance_s tau_end_s tau_after_s\
        pole_s out_drift_v_per_s} \t]]
    dict for {corner record} $balance {
        foreach node {vb1 vb2} {
            set figures [dict get $record $node]
            set row [list $corner $node]
            foreach key {balance net tracking} {
                lappend row [format %.6g [dict get $figures $key]]
            }
            lappend row [dict get $figures regime]
            foreach key {diode_v conductance tau tau_after pole} {
                set value [dict get $figures $key]
                if {$value == Inf} {
                    lappend row Inf
                } else {
                    lappend row [format %.6g $value]
                }
            }
            set drift [expr {[dict get $figures regime] eq "reverse" ? [dict get $figures out_drift] : 0.0}]
            lappend row [format %.6g $drift]
            lappend lines [join $row \t]
        }
    }
    return $lines
}

# a row that no size meets stops the sizer with the best value reached, unless the row
# stands open in signoff/pending, where the sizer only reports it
proc size::unmet {row open message} {
    if {$row ni $open} {
        error $message
    }
    size::say "[string range $message 6 end]; open in signoff/pending"
}

# keys of the pending list that start with the prefix, without it
proc size::pending_keys {path prefix} {
    if {![file readable $path]} {
        error "cannot read the pending list $path"
    }
    set keys {}
    foreach line [::split [spice::read_text $path] \n] {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[string match $prefix* $key]} {
            lappend keys [string range $key [string length $prefix] end]
        }
    }
    return $keys
}

# rows of the specification that signoff/pending holds open for pixel_amp
proc size::open_rows {path} {
    return [size::pending_keys $path pixel_amp:spec:]
}

# rows that no size met stop the sizer, naming the best value reached
proc size::rows {design spec {open {}}} {
    variable locked
    set least Inf
    set where ""
    dict for {corner solution} [dict get $design corners] {
        dict for {name margin} [dict get $solution margins] {
            if {$margin < $least} {
                set least $margin
                set where "$name at $corner"
            }
        }
    }
    if {$least < [dict get $spec sat_margin]} {
        size::unmet sat_margin $open [format "size: row sat_margin cannot be met: the least predicted VDS - VDSAT at %.2f V is\
            %.1f mV (%s), against %.0f mV" [dict get $spec vdd_low] [expr {$least * 1e3}] $where \
            [expr {[dict get $spec sat_margin] * 1e3}]]
    }
    set worst_gain Inf
    set worst_charge Inf
    set most_charge 0
    set most_loop 0
    set loop_where ""
    dict for {corner solution} [dict get $design locked] {
        set charge [size::charge $design $spec $solution]
        set gain [size::db [dict get $charge total]]
        if {$gain < $worst_gain} {
            set worst_gain $gain
            set gain_where $corner
        }
        if {[dict get $charge out2] < $worst_charge} {
            set worst_charge [dict get $charge out2]
            set charge_where $corner
        }
        set most_charge [expr {max($most_charge, [dict get $charge out2])}]
        if {[dict get $charge loop] > $most_loop} {
            set most_loop [dict get $charge loop]
            set loop_where $corner
        }
    }
    if {$worst_gain < [dict get $spec gain_db]} {
        size::unmet gain $open [format "size: row gain cannot be met: the best sizing gives %.1f dB at %s, against %g dB" \
            $worst_gain $gain_where [dict get $spec gain_db]]
    }
    if {$worst_charge < [dict get $spec charge_gain]} {
        size::unmet charge_gain $open [format "size: row charge_gain cannot be met: eq. 3 gives %.3f mV/e at %s, against %g mV/e" \
            [expr {$worst_charge * 1e3}] $charge_where [expr {[dict get $spec charge_gain] * 1e3}]]
    }
    set swing [expr {$most_charge * [dict get $spec signal_electrons]}]
    if {$most_loop >= 1.0} {
        error [format "size: the in-phase couplings at their budgets latch the stage: loop gain %.2f at %s" \
            $most_loop $loop_where]
    }
    if {$swing > [dict get $spec out2_swing]} {
        error [format "size: the OUT2 swing cannot be met: %g electrons take %.0f mV at the highest charge\
            gain, against %.0f mV" [dict get $spec signal_electrons] [expr {$swing * 1e3}] \
            [expr {[dict get $spec out2_swing] * 1e3}]]
    }
}

proc size::summary {design spec current_reason} {
    variable amplifiers
    variable locked
    set tt [dict get $design tt]
    set charge [dict get $design charge]
    size::say [format "stage 1 current %.3g uA: %s" [expr {[dict get $design i1] * 1e6}] $current_reason]
    size::say [format "stage 2 current %.3g uA: from the spec" [expr {[dict get $design i2] * 1e6}]]
    set names {MIN1 MCAS1 MLD1 MDIO1 MSW1 MRST CC MIN2 MCAS2 MLD2 MDIO2 MSW2 MCLP2 MBCASP MBCASN}
    if {[size::has_hold $spec]} {
        lappend names MHD1 MHP1 MHD2 MTS1 MTS2 CT1 MRT1 MRT2 MCP2 MTP1 MTP2 MTP3 MTP4
    }
    foreach name $names {
        set record [dict get $design devices $name]
        size::say [format "%s %s/%s um: %s" $name [dict get $record w] [dict get $record l] \
            [dict get $design reasons $name]]
    }
    if {[size::has_hold $spec]} {
        size::say "MCN2, MTN1, MTN2, MTN3 and MTN4 are the NMOS halves of the inverters, at the PMOS halves' sizes; CT2 is CT1's twin"
        foreach line [concat [size::timer_lines $design $spec] [size::drift_lines $design $spec]] {
            size::say $line
        }
    }
    lassign [dict get $design devices CSTR1] - w - l
    size::say [format "CSTR1, CSTR2 %s x %s um: %.1f fF of cap_cmim at the spec's plate width (C_str)" \
        $w $l [expr {[size::mim $w $l] * 1e15}]]

    size::say [format "gain at tt: stage 1 %.1f dB, stage 2 %.1f dB, CC division %.3f, in all %.1f dB" \
        [size::db [dict get $tt gain1]] [size::db [dict get $tt gain2]] [dict get $design division] \
        [size::db [dict get $charge total]]]
    dict for {corner solution} [dict get $design locked] {
        set at [size::charge $design $spec $solution]
        size::say [format "%s at %.2f V: gain %.1f dB, eq. 3 C_eq %.3f fF, %.3f mV/e at OUT1, %.3f mV/e at OUT2" \
            $corner [dict get $solution vdd] [size::db [dict get $at total]] [expr {[dict get $at ceq] * 1e15}] \
            [expr {[dict get $at out1] * 1e3}] [expr {[dict get $at out2] * 1e3}]]
    }
    set reset [size::ktc [dict get $spec c_str] [dict get $spec temperature]]
    size::say [format "eq. 1: kT/C on C_str gives %.1f uV rms on VB1 and VB2 at %g K, frozen for the frame,\
        so it moves the operating point and not the two-sample noise" [expr {$reset * 1e6}] [dict get $spec temperature]]
    size::say [format "eq. 5: %.2f e rms at OUT2 with the %.3g pF column load (white term; the flicker\
        term needs V_F, which the sizer does not have)" [dict get $design noise] [expr {[dict get $spec c_load] * 1e12}]]

    foreach {corner solution} [dict get $design corners] {
        set least Inf
        dict for {name margin} [dict get $solution margins] {
            if {$margin < $least} {
                set least $margin
                set worst $name
            }
        }
        size::say [format "headroom %s at %.2f V, %g us after PHI_C2: least VDS - VDSAT %.0f mV (%s)" $corner \
            [dict get $solution vdd] [expr {[dict get $spec margin_from] * 1e6}] [expr {$least * 1e3}] $worst]
    }

    dict for {corner record} [dict get $design balance] {
        foreach node {1 2} {
            foreach line [size::balance_lines $corner $node $record] {
                size::say $line
            }
        }
    }
    dict for {corner solution} [dict get $design locked] {
        foreach line [size::budget_lines $corner [dict get $design balance $corner] $spec] {
            size::say $line
        }
        set cc [size::mim [dict get $design devices CC w] [dict get $design devices CC l]]
        set ramp [expr {abs([dict get $solution gate_in2]) / ($cc + [dict get $design c_in2]) * [dict get $spec frame]}]
        size::say [format "leakage into IN2 %s: MIN2 gate %.3g pA moves IN2 %.2f mV and OUT2 about %.1f mV over the frame" \
            $corner [expr {abs([dict get $solution gate_in2]) * 1e12}] [expr {$ramp * 1e3}] \
            [expr {$ramp * [dict get $solution gain2] * 1e3}]]
    }
    size::say [format "supply: %.3g uA per cell against the %.3g uA budget and the %.3g uA row" \
        [expr {([dict get $design i1] + [dict get $design i2]) * 1e6}] [expr {[dict get $spec supply_budget] * 1e6}] \
        [expr {[dict get $spec supply_current] * 1e6}]]
}

proc size::number {value} {
    return [format %.4g $value]
}

# the sizes file: every device's size, and for each amplifier transistor the predicted
# operating point at the end of the frame at each locked corner on its own supply
proc size::write {design spec_path path} {
    variable types
    variable capacitors
    variable hold_types
    variable hold_capacitors
    variable amplifiers
    variable stage
    variable report
    variable signoff_names
    lappend lines "# written by kaypixelsizer size from $spec_path; rerun it rather than editing this file"
    lappend lines "# w and l in um and m parallel kit devices; CSTR1, CSTR2 and CC are cap_cmim plates of w x l"
    lappend lines "# MBCASP and MBCASN are the cascode bias diodes of the array bias block, used by the benches"
    lappend lines [format "%-7s %-6s %-6s %s" device w l m]
    set names [concat [dict keys $types] $capacitors]
    if {[dict exists $design devices MHD1]} {
        set names [concat [dict keys $types] [dict keys $hold_types] $capacitors $hold_capacitors]
    }
    foreach name $names {
        set record [dict get $design devices $name]
        lappend lines [format "%-7s %-6s %-6s %s" $name [dict get $record w] [dict get $record l] \
            [dict get $record m]]
    }

    lappend lines ""
    lappend lines "# predicted at the end of the frame at each locked corner, as magnitudes: id in uA, vgs, vds,"
    lappend lines "# vsb and vdsat in V, gm and gds in uS, gain the low-frequency gain of the stage with VB held;"
    lappend lines "# each table follows a line with signoff's name of the corner, its table corner and supply in V"
    dict for {corner solution} [dict get $design locked] {
        lappend lines [format "corner %s %s %s" [dict get $signoff_names $corner] $corner \
            [size::number [dict get $solution vdd]]]
        lappend lines [format "%-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %s" \
            device id vgs vds vsb vdsat gm gds gm/ID gain]
        foreach name $amplifiers {
            set op [dict get $solution ops $name]
            lappend lines [format "%-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %s" $name \
                [size::number [expr {[dict get $op id] * 1e6}]] [size::number [dict get $op vgs]] \
                [size::number [dict get $op vds]] [size::number [dict get $op vsb]] \
                [size::number [dict get $op vdsat]] [size::number [expr {[dict get $op gm] * 1e6}]] \
                [size::number [expr {[dict get $op gds] * 1e6}]] [size::number [dict get $op gm/ID]] \
                [size::number [dict get $solution gain[dict get $stage $name]]]]
        }
        lappend lines ""
    }
    lappend lines "# bias reference currents of the benches, in A"
    lappend lines [format "current stage1 %.6g" [dict get $design i1]]
    lappend lines [format "current stage2 %.6g" [dict get $design i2]]
    if {[dict exists $design i_timer]} {
        lappend lines [format "current timer %.6g" [dict get $design i_timer]]
    }
    lappend lines ""
    lappend lines "# sizing report"
    foreach line $report {
        lappend lines "# $line"
    }
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}
