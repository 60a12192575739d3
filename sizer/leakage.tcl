source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] compare.tcl]

namespace eval leakage {
    variable limit 0.1

    # the devices whose gate or off current sets a bias node's drift, each with the way
    # its operating point is set: by a current at a drain voltage, as a diode at a current,
    # or at a gate voltage
    variable devices {
        MIN1 {current ig}
        MLD1 {current ig}
        MDIO1 {diode ig}
        MDIO2 {diode ig}
        MSW2 {voltage ig id}
    }

    # source and drain geometry as the cell's extraction writes it (CI run ci38): 0.34 um
    # of diffusion each side from 0.3 um up, and the contact's diffusion below that
    variable extracted_narrow {0.15 {0.1005 1.34} 0.2 {0.104 1.34}}

    # gate sweep of a device set by its current, in V
    variable step 0.001
}

# as, ad, ps and pd in um and um^2 for a one-finger device of width w um
proc leakage::geometry {w} {
    variable extracted_narrow
    if {![string is double -strict $w] || $w <= 0} {
        error "leakage: the width $w is not a positive number of um"
    }
    dict for {narrow figures} $extracted_narrow {
        if {abs($w - $narrow) < 1e-9} {
            return $figures
        }
    }
    if {$w < 0.3} {
        error "leakage: no extracted geometry for a $w um device"
    }
    return [list [expr {0.34 * $w}] [expr {2.0 * ($w + 0.34)}]]
}

# every point of the check at one corner: the sizer's own figures and the bias to repeat
proc leakage::points {design solution corner} {
    variable devices
    set points {}
    dict for {name mode} $devices {
        lassign [size::device $design $name] type l w
        switch $name {
            MIN1 - MLD1 {
                set op [dict get $solution ops $name]
                set bias [dict create current [dict get $op id] vds [dict get $op vds] vsb [dict get $op vsb]]
            }
            MDIO1 - MDIO2 {
                set stage [string index $name end]
                set rest [dict get $solution rest$stage]
                set source [dict get $solution source$stage]
                set op [size::diode_gate $design $corner $name $rest $source]
                set bias [dict create current [dict get $rest current] vsb $source]
            }
            MSW2 {
                set vds [dict get $solution levels vb2]
                set op [size::op_vgs $design $corner MSW2 0 $vds 0]
                set bias [dict create vgs 0 vds $vds vsb 0]
            }
        }
        lappend points [dict create name $name type $type l $l w $w mode [lindex $mode 0] bias $bias \
            sizer [dict create ig [dict get $op ig] id [dict get $op id_drawn]]]
    }
    return $points
}

# one deck per corner: the devices at a gate voltage or as diodes in one operating
# point, and each device set by a current in a gate sweep of its own
proc leakage::deck {kit corner vdd points} {
    variable step
    lassign [sweep::parse_corner $corner] process temperature
    lappend lines "* kaypixelsizer gate and off currents as drawn at $corner"
    lappend lines ".lib \"[sweep::model_file $kit]\" mos_$process"
    lappend lines ".temp $temperature"
    set index 0
    set sweeps {}
    set printed {}
    foreach point $points {
        incr index
        dict with point {}
        set sign [expr {$type eq "pmos" ? -1 : 1}]
        lassign [leakage::geometry $w] area perimeter
        set flags "ad=${area}p as=${area}p pd=${perimeter}u ps=${perimeter}u pre_layout=0"
        set vsb [dict get $bias vsb]
        lappend lines "VS$index s$index 0 [expr {$sign * $vsb}]"
        lappend lines "VMG$index gx$index g$index 0"
        lappend lines "VMD$index dx$index d$index 0"
        lappend lines "XM$index d$index g$index s$index 0 sg13_lv_$type w=${w}u l=${l}u ng=1 m=1 $flags"
        switch $mode {
            current {
                lappend lines "VG$index gx$index 0 0"
                lappend lines "VD$index dx$index 0 [expr {$sign * ($vsb + [dict get $bias vds])}]"
                lappend sweeps [list $index [expr {$sign * $vsb}] [expr {$sign * $vdd}]]
            }
            diode {
                lappend lines "VJ$index dx$index gx$index 0"
                lappend lines "ID$index [expr {$sign > 0 ? "0 dx$index" : "dx$index 0"}] [dict get $bias current]"
                lappend printed $index
            }
            voltage {
                lappend lines "VG$index gx$index 0 [expr {$sign * ($vsb + [dict get $bias vgs])}]"
                lappend lines "VD$index dx$index 0 [expr {$sign * ($vsb + [dict get $bias vds])}]"
                lappend printed $index
            }
        }
    }
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "option numdgt=9"
    if {[llength $printed]} {
        lappend lines "op"
        foreach index $printed {
            lappend lines "print i(vmd$index) i(vmg$index)"
        }
    }
    foreach entry $sweeps {
        lassign $entry index from to
        lappend lines "dc vg$index $from $to [expr {($to > $from ? 1 : -1) * $step}]"
        lappend lines "wrdata sweep$index.txt i(vmd$index) i(vmg$index)"
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# the printed meters of the operating point, by device index
proc leakage::printed {text indices} {
    set readings [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*i\(vm([dg])([0-9]+)\)\s*=\s*(\S+)\s*$} $line -> which index value]} {
            if {![string is double -strict $value]} {
                error "leakage: cannot read '$value' for meter vm$which$index"
            }
            if {[dict exists $readings $index $which]} {
                error "leakage: meter vm$which$index is printed twice"
            }
            dict set readings $index $which $value
        }
    }
    foreach index $indices {
        foreach which {d g} {
            if {![dict exists $readings $index $which]} {
                error "leakage: no reading of meter vm$which$index"
            }
        }
    }
    return $readings
}

# rows of a gate sweep's wrdata file: gate voltage, drain meter, gate meter
proc leakage::read_sweep {path} {
    if {![file readable $path]} {
        error "leakage: cannot read the gate sweep $path"
    }
    set rows {}
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 3} {
            error "leakage: $path:$number: expected 3 values, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "leakage: $path:$number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "leakage: the gate sweep $path is empty"
    }
    return $rows
}

# drain and gate meter where the drain current's magnitude first reaches a wanted value
# in a gate sweep; the drain current is interpolated in log and the gate current linearly
proc leakage::at_current {rows wanted} {
    set previous {}
    foreach row $rows {
        lassign $row - drain gate
        set level [expr {abs($drain)}]
        if {$level >= $wanted && [llength $previous] && [lindex $previous 0] > 0} {
            lassign $previous low low_gate
            set fraction [expr {log($wanted / $low) / log($level / $low)}]
            return [dict create id $wanted ig [expr {$low_gate + $fraction * ($gate - $low_gate)}]]
        }
        set previous [list $level $gate]
    }
    error "leakage: the gate sweep does not reach [format %.4g $wanted] A"
}

# the device run's figures in the tables' sense: gate current into an NMOS gate and out
# of a PMOS gate, drain current as a magnitude
proc leakage::simulated {points text folder} {
    set indices {}
    set index 0
    foreach point $points {
        incr index
        if {[dict get $point mode] ne "current"} {
            lappend indices $index
        }
    }
    set readings [leakage::printed $text $indices]
    set result {}
    set index 0
    foreach point $points {
        incr index
        set sign [expr {[dict get $point type] eq "pmos" ? -1 : 1}]
        if {[dict get $point mode] eq "current"} {
            set rows [leakage::read_sweep [file join $folder sweep$index.txt]]
            set found [leakage::at_current $rows [dict get $point bias current]]
            lappend result [dict create id [dict get $found id] ig [expr {$sign * [dict get $found ig]}]]
        } else {
            lappend result [dict create id [expr {$sign * [dict get $readings $index d]}] \
                ig [expr {$sign * [dict get $readings $index g]}]]
        }
    }
    return $result
}

# the expected and simulated figures of one corner, keyed CORNER:DEVICE.FIGURE
proc leakage::figures {name points simulated} {
    set expected [dict create]
    set measured [dict create]
    foreach point $points run $simulated {
        foreach figure [lrange [dict get $leakage::devices [dict get $point name]] 1 end] {
            set key $name:[dict get $point name].$figure
            dict set expected $key [dict get $point sizer $figure]
            dict set measured $key [dict get $run $figure]
        }
    }
    return [list $expected $measured]
}

proc leakage::run {sizes_path spec_path tables pending folder} {
    variable limit
    set names $size::signoff_names
    set kit ihp-sg13g2
    set spec [spec::load $spec_path]
    size::use_tables $tables
    set design [size::from_sizes $spec $sizes_path]
    set listed [size::pending_keys $pending sizer:leakage:]
    file delete -force $folder
    set expected [dict create]
    set simulated [dict create]
    set plans {}
    foreach {corner supply} $size::locked {
        set vdd [dict get $spec $supply]
        set points [leakage::points $design [size::solve $design $corner $vdd] $corner]
        set run [file join $folder [dict get $names $corner]]
        file mkdir $run
        spice::write_text [file join $run deck.spice] [leakage::deck $kit $corner $vdd $points]
        spice::write_text [file join $run .spiceinit] [sweep::spiceinit $kit]
        lappend plans $corner $run $points
    }
    spice::run_folders [lmap {corner run points} $plans {set run}] 3
    foreach {corner run points} $plans {
        set text [spice::check_log [file join $run ngspice.log]]
        lassign [leakage::figures [dict get $names $corner] $points [leakage::simulated $points $text $run]] \
            expected_here simulated_here
        set expected [dict merge $expected $expected_here]
        set simulated [dict merge $simulated $simulated_here]
    }
    return [compare::figures $expected $simulated $listed $limit {ig id} sizer:leakage:]
}
