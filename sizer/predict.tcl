source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] .. benches frame.tcl]

namespace eval predict {
    variable limit 0.2
    variable gated {gm gds gain}
    variable printed {vgs vds vdsat id}
    variable quantities {gm gds vgs vds vdss ids}

    # signoff's corners, which the check runs in turn
    variable limits [file join [file dirname [file dirname [file normalize [info script]]]] \
        signoff pixel_amp.limits.toml]

    # the schematic names each amplifier transistor X<name>
    variable amplifiers {MIN1 pmos MCAS1 pmos MLD1 nmos MIN2 nmos MCAS2 nmos MLD2 pmos}

    # stage gains are read well below the output poles, with VB1, VB2 and IN held
    variable read_at 100
}

# signoff's corners in the order of its limits file, each a dict of name, process, temp,
# vdd and cap, the last typ where the corner does not name one
proc predict::corners {path} {
    if {![file readable $path]} {
        error "predict: cannot read the limits file $path"
    }
    set corners {}
    foreach table [spec::tables $path corner "signoff's corners"] {
        set entry [dict create line [dict get $table line]]
        dict for {key uses} [dict get $table keys] {
            lassign [lindex $uses end] number value
            if {[llength $uses] > 1} {
                error "predict: $path:$number: the corner gives $key [llength $uses] times"
            }
            if {![regexp {^("[^"]*"|[^\s#]+)\s*(#.*)?$} $value -> value]} {
                error "predict: $path:$number: cannot read this line of a corner: $key = $value"
            }
            dict set entry $key [string trim $value \"]
        }
        lappend corners [predict::corner_entry $path $entry]
    }
    if {![llength $corners]} {
        error "predict: $path has no \[\[corner\]\] table"
    }
    return $corners
}

proc predict::corner_entry {path entry} {
    set line [dict get $entry line]
    foreach key {name process temp vdd} {
        if {![dict exists $entry $key]} {
            error "predict: $path:$line: the corner has no $key"
        }
    }
    foreach key {temp vdd} {
        if {![string is double -strict [dict get $entry $key]]} {
            error "predict: $path:$line: corner [dict get $entry name] has a $key that is not a number:\
                [dict get $entry $key]"
        }
    }
    return [dict merge {cap typ} [dict remove $entry line]]
}

# the sizes file's prediction for a signoff corner, at that corner's process, temperature
# and supply; returns the table corner
proc predict::block {corner} {
    set name [dict get $corner name]
    if {$name ni [sizes::corners]} {
        error "predict: the sizes file has no prediction at $name; rerun make sizes"
    }
    set block [sizes::corner $name]
    set wanted "[dict get $corner process].[dict get $corner temp]"
    if {[dict get $block table] ne $wanted || abs([dict get $block vdd] - [dict get $corner vdd]) > 1e-9} {
        error "predict: the sizes file predicts $name at [dict get $block table] and [dict get $block vdd] V,\
            where signoff runs it at $wanted and [dict get $corner vdd] V"
    }
    return [dict get $block table]
}

# the prediction at one corner, recomputed from the tables at the sizes and operating
# point that the sizes file records, so that the table reader in use is the one checked
proc predict::expected {tables corner} {
    variable amplifiers
    set size::folder $tables
    set table [dict get [sizes::corner $corner] table]
    set ops [dict create]
    foreach {name type} $amplifiers {
        foreach column {w l m} {
            dict set record $column [sizes::get $name $column]
        }
        foreach column {id vds vsb} {
            dict set record $column [sizes::predicted $corner $name $column]
        }
        set op [size::at_current $type $table [dict get $record l] \
            [expr {[dict get $record w] * [dict get $record m]}] [expr {[dict get $record id] * 1e-6}] \
            [dict get $record vds] [dict get $record vsb]]
        dict set ops $name $op
    }
    set result [dict create]
    foreach {name type} $amplifiers {
        set op [dict get $ops $name]
        foreach figure {gm gds vgs vds vdsat id} {
            dict set result $name.$figure [dict get $op $figure]
        }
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
        foreach {figure quantity} {gm gm gds gds vgs vgs vds vds vdsat vdss id ids} {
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

# listed misses: rows of the pending list keyed sizer:predict:CORNER:DEVICE.FIGURE
proc predict::listed {path} {
    return [size::pending_keys $path sizer:predict:]
}

# keys of one corner's figures, as CORNER:DEVICE.FIGURE in the order of the names
proc predict::keyed {corner figures} {
    set result [dict create]
    foreach key [lsort [dict keys $figures]] {
        dict set result $corner:$key [dict get $figures $key]
    }
    return $result
}

# each figure against the simulation, in the order of the expected keys; returns the
# report lines and the failures
proc predict::compare {expected simulated listed} {
    variable limit
    variable gated
    return [compare::figures $expected $simulated $listed $limit $gated sizer:predict:]
}

# the frame at each of signoff's corners, each in a folder of its own; returns the report
# lines, the failures and the corners
proc predict::run {sizes_path tables netlist pending folder {limits_path ""}} {
    if {$limits_path eq ""} {
        set limits_path $predict::limits
    }
    sizes::load $sizes_path
    set frame::sizes_path [file normalize $sizes_path]
    set corners [predict::corners $limits_path]
    set listed [predict::listed $pending]

    # every block is checked before the first lookup and the first run
    foreach corner $corners {
        predict::block $corner
    }
    set expected [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set expected [dict merge $expected [predict::keyed $name [predict::expected $tables $name]]]
    }

    set simulated [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set place [file join $folder $name]
        file mkdir $place
        foreach file {op.txt gain.txt} {
            file delete [file join $place $file]
        }
        frame::outside_signoff $place $netlist $corner
        set deck [file join $place predict.spice]
        frame::write $deck [predict::deck $place [file normalize $netlist]]
        frame::in_folder $place {frame::ngspice $deck}
        set simulated [dict merge $simulated [predict::keyed $name [dict merge \
            [predict::read_op [file join $place op.txt]] [predict::read_gains [file join $place gain.txt]]]]]
    }
    lassign [predict::compare $expected $simulated $listed] lines failures
    return [list $lines $failures $corners]
}
