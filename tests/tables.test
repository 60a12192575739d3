package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sweep.tcl]
source [file join $root sizer table.tcl]

# the tables come from make tables; a missing one fails its tests
set tables [file join $root build tables]
set folder [file join $root build unit tables]
file delete -force $folder
file mkdir $folder

proc table {device corner} {
    global loaded
    if {![info exists loaded($device.$corner)]} {
        set loaded($device.$corner) [table::load [file join $::tables $device.$corner.tsv] $device]
    }
    return $loaded($device.$corner)
}

# one ngspice run of a few devices; returns the printed values by name
proc simulate {name process temperature lines control} {
    set run [file join $::folder $name]
    file mkdir $run
    spice::write_text [file join $run .spiceinit] [sweep::spiceinit ihp-sg13g2]
    set deck [list "* $name" ".lib \"[sweep::model_file ihp-sg13g2]\" mos_$process" ".temp $temperature"]
    lappend deck {*}$lines .control {*}$control .endc .end
    spice::write_text [file join $run deck.spice] [join $deck \n]\n
    set here [pwd]
    cd $run
    try {
        exec ngspice -b deck.spice >& ngspice.log
    } finally {
        cd $here
    }
    set text [spice::check_log [file join $run ngspice.log]]
    set values [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\S+) = (\S+)$} $text] {
        dict set values $key $value
    }
    return $values
}

# operating point of one device at magnitudes vgs, vds and vsb
proc operating_point {name device process temperature width length vgs vds vsb {flags {}}} {
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set instance "@n.xm1.n$device"
    set quantities {gm ids gds vth vdss}
    set values [simulate $name $process $temperature [list \
        "VG g 0 [expr {$sign * $vgs}]" \
        "VD d 0 [expr {$sign * $vds}]" \
        "VB b 0 [expr {-$sign * $vsb}]" \
        "XM1 d g 0 b $device w=${width}u l=${length}u ng=1 m=1 $flags"] \
        [list op "print [join [lmap quantity $quantities {string cat $instance \[ $quantity \]}]] i(vg) i(vd)"]]
    set point [dict create]
    foreach quantity $quantities {
        dict set point $quantity [dict get $values "$instance\[$quantity\]"]
    }
    dict set point ig [dict get $values i(vg)]
    dict set point id [dict get $values i(vd)]
    return $point
}

# each comparison prints both figures, so a run of the tests records them
proc within {label value expected tolerance} {
    set error [expr {abs($value - $expected) / abs($expected)}]
    puts [format "    %s: table %.6g, ngspice %.6g, %.2f %%" $label $value $expected [expr {100 * $error}]]
    if {$error <= $tolerance} {
        return ok
    }
    return [format "%s %.6g against %.6g" $label $value $expected]
}

proc within_volts {label value expected tolerance} {
    puts [format "    %s: table %.4f V, ngspice %.4f V" $label $value $expected]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return [format "%s %.4f V against %.4f V" $label $value $expected]
}

# slice committed in tests/cases, made by make slice from an earlier table
test slice-matches-table {} -body {
    set slice [table::load [file join $root tests cases sg13_lv_nmos.tt.27.slice.tsv] sg13_lv_nmos]
    set data [table sg13_lv_nmos tt.27]
    set grid [dict get $slice grid]
    set misses {}
    for {set index 0} {$index < [table::size $slice]} {incr index} {
        set point [dict create {*}[concat {*}[lmap axis {L VGS VDS VSB} value [table::Point $grid $index] {
            list $axis $value
        }]]]
        foreach figure $table::figures value [table::cell $slice $index] {
            set fresh [table::lookup $data $figure $point]
            if {abs($fresh - $value) > 1e-5 * abs($value) + 1e-30} {
                lappend misses "$figure at $point: $fresh, slice $value"
            }
        }
    }
    list $index [lrange $misses 0 4]
} -result {112 {}}

# second simulation: one device at one point, off the VGS grid
test op-nmos-body-biased {} -body {
    set op [operating_point nmos_tt_27 sg13_lv_nmos tt 27 5 0.5 0.45 0.6 0.4]
    set data [table sg13_lv_nmos tt.27]
    set point {L 0.5 VGS 0.45 VDS 0.6 VSB 0.4}
    set gm_id [expr {[dict get $op gm] / [dict get $op ids]}]
    list \
        [within gm/ID [table::lookup $data gm/ID $point] $gm_id 0.01] \
        [within gm/gds [table::lookup $data gm/gds $point] [expr {[dict get $op gm] / [dict get $op gds]}] 0.02] \
        [within ID/W [table::lookup $data ID/W $point] [expr {[dict get $op ids] / 5}] 0.02] \
        [within_volts vth [table::lookup $data vth $point] [dict get $op vth] 0.002] \
        [within_volts vdsat [table::lookup $data vdsat $point] [dict get $op vdss] 0.002] \
        [within_volts "VGS from gm/ID" [table::vgs_for $data [dict create L 0.5 VDS 0.6 VSB 0.4 gm/ID $gm_id]] 0.45 0.003]
} -result {ok ok ok ok ok ok}

# the drawn columns against a device as extraction writes it, between two drawn widths
test op-nmos-drawn-between-widths {} -body {
    set op [operating_point nmos_tt_27_drawn sg13_lv_nmos tt 27 0.67 0.5 0.45 0.6 0.4 pre_layout=0]
    set drawn [table::drawn [table sg13_lv_nmos tt.27] {L 0.5 VGS 0.45 VDS 0.6 VSB 0.4} 0.67]
    list \
        [within "drain current at W 0.67 um" [dict get $drawn id] [expr {-[dict get $op id]}] 0.03] \
        [within "gate current at W 0.67 um" [dict get $drawn ig] [expr {-[dict get $op ig]}] 0.05]
} -result {ok ok}

# the PMOS gate current leaves the gate, so the source VG takes it in
test op-pmos-hot-slow {} -body {
    set op [operating_point pmos_ss_125 sg13_lv_pmos ss 125 5 0.35 0.55 0.3 0.2]
    set data [table sg13_lv_pmos ss.125]
    set point {L 0.35 VGS 0.55 VDS 0.3 VSB 0.2}
    set gm_id [expr {[dict get $op gm] / [dict get $op ids]}]
    list \
        [within gm/ID [table::lookup $data gm/ID $point] $gm_id 0.01] \
        [within ID/W [table::lookup $data ID/W $point] [expr {[dict get $op ids] / 5}] 0.02] \
        [within_volts "VGS from gm/ID" [table::vgs_for $data [dict create L 0.35 VDS 0.3 VSB 0.2 gm/ID $gm_id]] 0.55 0.003]
} -result {ok ok ok}

test op-pmos-drawn-narrowest {} -body {
    set op [operating_point pmos_ss_125_drawn sg13_lv_pmos ss 125 0.15 0.35 0.55 0.3 0.2 pre_layout=0]
    set drawn [table::drawn [table sg13_lv_pmos ss.125] {L 0.35 VGS 0.55 VDS 0.3 VSB 0.2} 0.15]
    list \
        [within "drain current at W 0.15 um" [dict get $drawn id] [dict get $op id] 0.03] \
        [within "gate current at W 0.15 um" [dict get $drawn ig] [dict get $op ig] 0.05]
} -result {ok ok}

# off current of a drawn device at VGS 0 on a grid VGS, between two widths and lengths
test op-nmos-drawn-off {} -body {
    set op [operating_point nmos_ss_125_off sg13_lv_nmos ss 125 0.3 4 0 0.68 0 pre_layout=0]
    set drawn [table::drawn [table sg13_lv_nmos ss.125] {L 4 VGS 0 VDS 0.68 VSB 0} 0.3]
    within "off current at W 0.3 um" [dict get $drawn id] [expr {-[dict get $op id]}] 0.1
} -result ok

test op-nmos-cold-fast-between-lengths {} -body {
    set op [operating_point nmos_ff_m40 sg13_lv_nmos ff -40 5 0.4 0.5 0.45 0]
    set data [table sg13_lv_nmos ff.-40]
    set point {L 0.4 VGS 0.5 VDS 0.45 VSB 0}
    list \
        [within gm/ID [table::lookup $data gm/ID $point] [expr {[dict get $op gm] / [dict get $op ids]}] 0.02] \
        [within ID/W [table::lookup $data ID/W $point] [expr {[dict get $op ids] / 5}] 0.04]
} -result {ok ok}

# the table is drawn at 5 um; the sizer reads ID/W at a gm/ID, where narrow devices stay close
test narrow-width-at-gm-id {} -body {
    set data [table sg13_lv_nmos tt.27]
    set results {}
    foreach width {0.15 0.5 2} {
        set op [operating_point nmos_w$width sg13_lv_nmos tt 27 $width 0.5 0.45 0.6 0.4]
        set gm_id [expr {[dict get $op gm] / [dict get $op ids]}]
        set vgs [table::vgs_for $data [dict create L 0.5 VDS 0.6 VSB 0.4 gm/ID $gm_id]]
        lappend results [within "ID/W at W $width um" \
            [table::lookup $data ID/W [dict create L 0.5 VGS $vgs VDS 0.6 VSB 0.4]] \
            [expr {[dict get $op ids] / $width}] 0.10]
    }
    set results
} -result {ok ok ok}

# the gate capacitance seen by an .ac source includes the overlap capacitance, which
# the operating-point cgg of the PSP model leaves out
test cgg-against-ac {} -body {
    set values [simulate cgg_ac tt 27 {
        "VG g 0 dc 0.6 ac 1"
        "VD d 0 0.6"
        "VB b 0 0"
        "XM1 d g 0 b sg13_lv_nmos w=5u l=0.5u ng=1 m=1"
    } {
        "op"
        "print @n.xm1.nsg13_lv_nmos[cgg]"
        "ac lin 1 1e6 1e6"
        "let cgate = -imag(i(vg)) / (2 * pi * 1e6)"
        "print cgate"
    }]
    set data [table sg13_lv_nmos tt.27]
    set cgate [dict get $values cgate]
    set intrinsic [dict get $values {@n.xm1.nsg13_lv_nmos[cgg]}]
    puts [format "    operating-point cgg alone: %.6g, %.1f %% below the .ac figure" $intrinsic \
        [expr {100 * (1 - $intrinsic / $cgate)}]]
    list \
        [within "gate capacitance" [expr {5 * [table::lookup $data Cgg/W {L 0.5 VGS 0.6 VDS 0.6 VSB 0}]}] $cgate 0.02] \
        [expr {$intrinsic < 0.9 * $cgate}]
} -result {ok 1}

# planted fault: the reader copy with swapped columns must miss the operating point
test fault-swapped-columns {} -setup {
    set copy [file join $folder swapped_columns]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root sizer] [file join $copy sizer]
    exec patch -s -p1 -d $copy -i [file join $root tests faults swapped_columns.patch]
    set faulty [interp create]
} -body {
    interp eval $faulty [list source [file join $copy sizer table.tcl]]
    set data [interp eval $faulty [list table::load [file join $tables sg13_lv_nmos.tt.27.tsv] sg13_lv_nmos]]
    set op [operating_point nmos_fault sg13_lv_nmos tt 27 5 0.5 0.45 0.6 0.4]
    set gm_id [interp eval $faulty [list table::lookup $data gm/ID {L 0.5 VGS 0.45 VDS 0.6 VSB 0.4}]]
    expr {[within "gm/ID, swapped columns" $gm_id [expr {[dict get $op gm] / [dict get $op ids]}] 0.01] ne "ok"}
} -cleanup {
    interp delete $faulty
} -result 1

# VGS for a current density against bisection on the interpolated ID/W
proc bisect {data point wanted diode} {
    set low 0.0
    set high 1.32
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        dict set point VGS $middle
        if {$diode} {
            dict set point VDS [expr {max($middle, 0.01)}]
        }
        if {[table::lookup $data ID/W $point] < $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc solved {data point wanted diode} {
    if {$diode} {
        set vgs [table::diode_vgs_for_density $data $point $wanted]
    } else {
        set vgs [table::vgs_for_density $data $point $wanted]
    }
    set difference [expr {abs($vgs - [bisect $data $point $wanted $diode])}]
    if {$difference < 1e-6} {
        return ok
    }
    return "$wanted: $vgs, [format %.2g $difference] V from bisection"
}

test vgs-for-density-matches-bisection {} -body {
    set data [table sg13_lv_nmos tt.27]
    lmap wanted {1e-10 1e-8 1e-6 2e-5 1e-4} {solved $data {L 0.6 VDS 0.55 VSB 0.1} $wanted 0}
} -result {ok ok ok ok ok}

test diode-vgs-for-density-matches-bisection {} -body {
    set data [table sg13_lv_pmos ss.125]
    lmap wanted {1e-11 1e-9 1e-7 1e-6 1e-5} {solved $data {L 1.2 VSB 0.3} $wanted 1}
} -result {ok ok ok ok ok}

test vgs-for-density-past-top {} -body {
    set data [table sg13_lv_nmos tt.27]
    set top [table::lookup $data ID/W {L 0.6 VGS 1.32 VDS 0.55 VSB 0.1}]
    set below [table::vgs_for_density $data {L 0.6 VDS 0.55 VSB 0.1} [expr {$top * 0.999}]]
    list [table::vgs_for_density $data {L 0.6 VDS 0.55 VSB 0.1} [expr {$top * 1.001}]] \
        [expr {$below > 1.3 && $below < 1.32}]
} -result {{} 1}

test diode-vgs-for-density-past-top {} -body {
    set data [table sg13_lv_pmos ss.125]
    set top [table::lookup $data ID/W {L 1.2 VGS 1.32 VDS 1.32 VSB 0.3}]
    set below [table::diode_vgs_for_density $data {L 1.2 VSB 0.3} [expr {$top * 0.999}]]
    list [table::diode_vgs_for_density $data {L 1.2 VSB 0.3} [expr {$top * 1.001}]] \
        [expr {$below > 1.3 && $below < 1.32}]
} -result {{} 1}

test vgs-for-density-below-bottom {} -body {
    table::vgs_for_density [table sg13_lv_nmos tt.27] {L 0.6 VDS 0.55 VSB 0.1} 1e-30
} -result 0

# PMOS gm/gds over every PMOS table
proc pmos_series {check} {
    set misses {}
    foreach process $::sweep::processes {
        foreach temperature $::sweep::temperatures {
            set data [table sg13_lv_pmos $process.$temperature]
            set grid [dict get $data grid]
            set lengths [llength [dict get $grid L]]
            set size [table::size $data]
            for {set index 0} {$index < $size / $lengths} {incr index} {
                set series {}
                for {set length 0} {$length < $lengths} {incr length} {
                    lappend series [table::cell $data [expr {$length * $size / $lengths + $index}]]
                }
                set point [table::Point $grid $index]
                set miss [$check $point $series]
                if {$miss ne ""} {
                    lappend misses "$process.$temperature [table::Describe [lreplace $point 0 0 *]]: $miss"
                }
            }
        }
    }
    return $misses
}

# positive once the device conducts; below 0.2 V the off-state leakage makes it negative
proc positive_above {point series} {
    if {[lindex $point 1] < 0.2} {
        return ""
    }
    foreach cell $series length $::sweep::lengths {
        if {[lindex $cell 1] <= 0} {
            return "gm/gds [lindex $cell 1] at L $length"
        }
    }
    return ""
}

# rising with L wherever every length is in saturation by 50 mV and above 0.4 V
proc rising_in_saturation {point series} {
    lassign $point - vgs vds
    if {$vgs < 0.4} {
        return ""
    }
    foreach cell $series {
        if {$vds < [lindex $cell 4] + 0.05} {
            return ""
        }
    }
    set values [lmap cell $series {lindex $cell 1}]
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $index-1]} {
            return "falls from [format %.4g [lindex $values $index-1]] to [format %.4g [lindex $values $index]]\
                at L [lindex $::sweep::lengths $index]"
        }
    }
    return ""
}

test pmos-gm-gds-sign {} -body {
    pmos_series positive_above
} -result {}

test pmos-gm-gds-rises-with-length {} -body {
    pmos_series rising_in_saturation
} -result {}

cleanupTests
