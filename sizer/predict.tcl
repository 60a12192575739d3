source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] .. benches frame.tcl]

namespace eval predict {
    variable limit 0.2
    variable gated {gm gds gain}
    variable printed {vgs vdsat}
    variable quantities {gm gds vgs vds vdss ids}

    # the schematic names each amplifier transistor X<name>
    variable amplifiers {MIN1 pmos MCAS1 pmos MLD1 nmos MIN2 nmos MCAS2 nmos MLD2 pmos}

    # stage gains are read well below the output poles, with VB1, VB2 and IN held
    variable read_at 100
}

# the prediction, recomputed from the tables at the sizes and operating point that the
# sizes file records, so that the table reader in use is the one being checked
proc predict::expected {tables} {
    variable amplifiers
    set size::folder $tables
    set design [dict create devices {}]
    set ops [dict create]
    foreach {name type} $amplifiers {
        foreach column {w l m id vds vsb} {
            dict set record $column [sizes::get $name $column]
        }
        dict set design devices $name [dict create w [dict get $record w] l [dict get $record l] \
            m [dict get $record m]]
        set op [size::at_current $type tt.27 [dict get $record l] \
            [expr {[dict get $record w] * [dict get $record m]}] [expr {[dict get $record id] * 1e-6}] \
            [dict get $record vds] [dict get $record vsb]]
        dict set ops $name $op
    }
    set result [dict create]
    foreach {name type} $amplifiers {
        set op [dict get $ops $name]
        dict set result $name.gm [dict get $op gm]
        dict set result $name.gds [dict get $op gds]
        dict set result $name.vgs [dict get $op vgs]
        dict set result $name.vdsat [dict get $op vdsat]
    }
    lassign [size::stage_gain [dict get $ops MIN1] [dict get $ops MCAS1] [dict get $ops MLD1]] gain1
    lassign [size::stage_gain [dict get $ops MIN2] [dict get $ops MCAS2] [dict get $ops MLD2]] gain2
    dict set result stage1.gain $gain1
    dict set result stage2.gain $gain2
    return $result
}

proc predict::vector {name type quantity} {
    return "@n.xdut.x[string tolower $name].nsg13_lv_$type\[$quantity\]"
}

# the self-bias transient, the operating point of each amplifier transistor at the end of
# the frame, then IN, VB1, VB2 and IN2 held there for .op and .ac
proc predict::deck {folder netlist} {
    variable amplifiers
    variable quantities
    lassign [frame::start] - cell
    set lines [frame::deck_head "* pixel_amp prediction check" $cell]
    set end [dict get [frame::edges] end]

    lappend lines {*}[frame::holds]
    set vectors {}
    foreach {name type} $amplifiers {
        foreach quantity $quantities {
            lappend vectors [predict::vector $name $type $quantity]
        }
    }
    lappend lines ".save v(in) v(vb1) v(vb2) v(in2) v(out1) v(out2) v(phi_rst_n) v(phi_c1_n) v(phi_c2) [join $vectors]"
    lappend lines ".control"
    lappend lines "tran 20n $end"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "wrdata [file join $folder op.txt] [join $vectors]"
    lappend lines {*}[frame::freeze {in direct vb1 direct vb2 direct in2 dc}]
    lappend lines "op"
    lappend lines "ac dec 10 10 1e4"
    lappend lines "let gain1 = mag(v(out1) / v(in))"
    lappend lines "let gain2 = mag(v(out2) / v(in2))"
    lappend lines "wrdata [file join $folder gain.txt] gain1 gain2"
    lappend lines ".endc"
    lappend lines ".end"
    return $lines
}

# the operating point at the end of the frame, from the transient's table
proc predict::read_op {path} {
    variable amplifiers
    set data [measure::read_table $path]
    set result [dict create]
    foreach {name type} $amplifiers {
        foreach {figure quantity} {gm gm gds gds vgs vgs vdsat vdss} {
            set column [measure::column $data [predict::vector $name $type $quantity]]
            dict set result $name.$figure [lindex $column end]
        }
    }
    return $result
}

proc predict::read_gains {path} {
    variable read_at
    set data [measure::read_table $path]
    set frequencies [measure::column $data frequency]
    return [dict create \
        stage1.gain [measure::value_at $frequencies [measure::column $data gain1] $read_at] \
        stage2.gain [measure::value_at $frequencies [measure::column $data gain2] $read_at]]
}

# listed misses: rows of the pending list keyed sizer:predict:DEVICE.FIGURE
proc predict::listed {path} {
    return [size::pending_keys $path sizer:predict:]
}

# each figure against the simulation; returns the report lines and the failures
proc predict::compare {expected simulated listed} {
    variable limit
    variable gated
    set lines {}
    set failures {}
    foreach key [lsort [dict keys $expected]] {
        if {![dict exists $simulated $key]} {
            error "predict: the simulation gives no $key"
        }
        set value [dict get $expected $key]
        set reference [dict get $simulated $key]
        set figure [lindex [split $key .] end]
        if {![string is double -strict $value] || ![string is double -strict $reference]} {
            error "predict: $key is not a number: predicted $value, simulated $reference"
        }
        if {$reference == 0} {
            error "predict: the simulation gives zero for $key"
        }
        set error [expr {($value - $reference) / abs($reference)}]
        set text [format "%-14s predicted %-11.4g simulated %-11.4g %+6.1f %%" $key $value $reference \
            [expr {$error * 100}]]
        if {$figure ni $gated} {
            lappend lines "$text   printed"
            continue
        }
        set missed [expr {abs($error) > $limit}]
        set known [expr {$key in $listed}]
        if {$missed && $known} {
            lappend lines "$text   listed miss"
        } elseif {$missed} {
            lappend lines "$text   MISS"
            lappend failures "predict: unlisted miss $key: predicted [format %.4g $value],\
                simulated [format %.4g $reference] ([format %+.1f [expr {$error * 100}]] %)"
        } elseif {$known} {
            lappend lines "$text   met, but listed"
            lappend failures "predict: listed miss $key is met now ([format %+.1f [expr {$error * 100}]] %);\
                take sizer:predict:$key off signoff/pending"
        } else {
            lappend lines "$text   met"
        }
    }
    foreach key $listed {
        if {![dict exists $expected $key]} {
            lappend failures "predict: signoff/pending lists sizer:predict:$key, which is not a figure of the check"
        }
    }
    return [list $lines $failures]
}

proc predict::run {sizes_path tables netlist pending folder} {
    sizes::load $sizes_path
    set frame::sizes_path [file normalize $sizes_path]
    set expected [predict::expected $tables]
    set listed [predict::listed $pending]

    file mkdir $folder
    foreach name {op.txt gain.txt} {
        file delete [file join $folder $name]
    }
    frame::outside_signoff $folder $netlist
    set deck [file join $folder predict.spice]
    frame::write $deck [predict::deck $folder [file normalize $netlist]]
    frame::in_folder $folder {frame::ngspice $deck}

    set simulated [dict merge [predict::read_op [file join $folder op.txt]] \
        [predict::read_gains [file join $folder gain.txt]]]
    return [predict::compare $expected $simulated $listed]
}
