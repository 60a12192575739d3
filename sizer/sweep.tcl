source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval sweep {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable processes {tt ss ff}
    variable temperatures {-40 27 125}

    # grid, in um and V
    variable lengths {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 5 8}
    variable vgs_step 0.02
    variable vgs_top 1.32
    variable drains {0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8 0.9 1 1.1 1.32}
    variable bodies {0 0.2 0.4 0.6}
    variable width 5

    # the PSP operating-point cgg leaves out the overlap capacitances cgsol and cgdol,
    # which an .ac run of the gate sees, so the table adds them back
    variable quantities {ids gm gds cgg cgsol cgdol vdss vth}

    variable library cornerMOSlv.lib
}

proc sweep::vgs_points {} {
    variable vgs_step
    variable vgs_top
    set count [expr {round($vgs_top / $vgs_step)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.2f [expr {$index * $vgs_step}]]
    }
    return $points
}

# kit files

proc sweep::kit_root {kit} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    set folder [file join $root $kit]
    if {![file isdirectory $folder]} {
        error "sweep: kit $kit not found under $root (PDK_ROOT)"
    }
    return $folder
}

proc sweep::model_file {kit} {
    variable library
    set path [file join [sweep::kit_root $kit] libs.tech ngspice models $library]
    if {![file readable $path]} {
        error "sweep: kit $kit has no $library ($path)"
    }
    return $path
}

proc sweep::osdi_file {kit} {
    set path [file join [sweep::kit_root $kit] libs.tech ngspice osdi psp103.osdi]
    if {![file readable $path]} {
        error "sweep: kit $kit has no compiled PSP model ($path)"
    }
    return $path
}

# the .lib sections of the corner file
proc sweep::sections {kit} {
    set sections {}
    foreach line [split [spice::read_text [sweep::model_file $kit]] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            lappend sections [string tolower $name]
        }
    }
    return $sections
}

# the kit has no version file, so the table names its change-log release and the
# model revision given in the corner file's banner
proc sweep::kit_version {kit} {
    set release unknown
    set log [file join [sweep::kit_root $kit] CHANGELOG.md]
    if {[file readable $log]} {
        regexp -line {^## (\[.*\S)\s*$} [spice::read_text $log] -> release
    }
    set text [spice::read_text [sweep::model_file $kit]]
    set model unknown
    set revision unknown
    regexp -line {Model:\s+(\S+(?: \S+)*)} $text -> model
    regexp -line {Revision:\s+(\S+)} $text -> revision
    return "$kit (change log $release, $model revision $revision)"
}

# jobs

proc sweep::parse_corner {corner} {
    if {![regexp {^([a-z]+)\.(-?[0-9]+)$} $corner -> process temperature]} {
        error "sweep: corner $corner is not PROCESS.TEMP, for example tt.27"
    }
    return [list $process $temperature]
}

proc sweep::table_name {device process temperature} {
    return "$device.$process.$temperature.tsv"
}

# every table asked for, checked against the kit before anything runs
proc sweep::plan {kit devices corners} {
    variable library
    set known $sweep::devices
    set sections [sweep::sections $kit]
    sweep::osdi_file $kit
    set jobs {}
    foreach device $devices {
        if {$device ni $known} {
            error "sweep: no table for device $device; the tables cover [join $known { and }]"
        }
        foreach corner $corners {
            lassign $corner process temperature
            if {"mos_$process" ni $sections} {
                error "sweep: $library of kit $kit has no section mos_$process"
            }
            lappend jobs [dict create device $device process $process temperature $temperature \
                name [file rootname [sweep::table_name $device $process $temperature]]]
        }
    }
    return $jobs
}

proc sweep::prepare_folder {folder} {
    if {[catch {file mkdir $folder} message]} {
        error "sweep: cannot make the table folder $folder: $message"
    }
    set probe [file join $folder .write_probe]
    if {[catch {close [open $probe w]; file delete $probe} message]} {
        error "sweep: cannot write to the table folder $folder: $message"
    }
}

# deck

proc sweep::deck {kit device process temperature} {
    variable lengths
    variable drains
    variable bodies
    variable width
    variable quantities
    variable vgs_top
    variable vgs_step

    # PMOS nodes sit below the source, so every swept voltage changes sign
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]

    lappend lines "* kaypixelsizer sweep: $device, mos_$process, $temperature C"
    lappend lines ".lib \"[sweep::model_file $kit]\" mos_$process"
    lappend lines ".temp $temperature"
    lappend lines "VG g 0 0"
    lappend lines "VD d 0 0"
    lappend lines "VB b 0 0"
    set vectors {v(d) v(b)}
    set index 0
    set drawn 0
    foreach length $lengths {
        incr index
        lappend lines "XM$index d g 0 b $device w=${width}u l=${length}u ng=1 m=1"
        foreach quantity $quantities {
            lappend vectors "@n.xm$index.n$device\[$quantity\]"
        }

        # drawn devices, read at their drain and gate through 0 V meters
        foreach drawn_width $table::drawn_widths {
            incr drawn
            lappend lines "VMD$drawn d d$drawn 0" "VMG$drawn g g$drawn 0"
            lappend lines "XD$drawn d$drawn g$drawn 0 b $device w=${drawn_width}u l=${length}u ng=1 m=1 pre_layout=0"
            lappend vectors "@n.xd$drawn.n$device\[ids\]" "i(vmd$drawn)" "i(vmg$drawn)"
        }
    }
    lappend lines ".save [join $vectors]"
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set appendwrite"
    lappend lines "option numdgt=7"
    foreach body $bodies {
        lappend lines "alter vb dc=[expr {-$sign * $body}]"
        foreach drain $drains {
            lappend lines "alter vd dc=[expr {$sign * $drain}]"
            lappend lines "dc vg 0 [expr {$sign * $vgs_top}] [expr {$sign * $vgs_step}]"
            lappend lines "wrdata sweep.txt [join $vectors]"
        }
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc sweep::spiceinit {kit} {
    return "set num_threads=1\nosdi '[sweep::osdi_file $kit]'\n"
}

# table from the sweep data

proc sweep::convert {data_path device} {
    variable lengths
    variable quantities
    variable width
    variable drains
    variable bodies

    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set text [spice::read_text $data_path]
    set per_device [expr {[llength $quantities] + 3 * [llength $table::drawn_widths]}]
    set vgs_points [sweep::vgs_points]
    set expected [expr {[llength $lengths] * $per_device + 3}]
    set blocks 0
    set position [llength $vgs_points]
    set number 0
    array set lines {}
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $expected} {
            error "sweep: $data_path:$number: expected $expected fields, found [llength $fields]"
        }

        # a header line starts each sweep
        if {[lindex $fields 0] eq "v-sweep"} {
            if {$position != [llength $vgs_points]} {
                error "sweep: $data_path:$number: the sweep before holds $position points,\
                    expected [llength $vgs_points]"
            }
            incr blocks
            set position 0
            continue
        }
        if {$position >= [llength $vgs_points]} {
            error "sweep: $data_path:$number: a sweep holds more than [llength $vgs_points] points"
        }
        if {![regexp {^[-+.0-9eE\s]+$} $line]} {
            error "sweep: $data_path:$number: not a number: [lsearch -inline -not -regexp $fields {^[-+.0-9eE]+$}]"
        }
        set vgs [lindex $vgs_points $position]
        incr position
        if {[catch {
            set vg [expr {abs([lindex $fields 0])}]
            if {abs($vg - $vgs) > 1e-6} {
                error "gate voltage $vg found where $vgs was expected"
            }
            set prefix [format "%g\t%g\t%g" $vgs [expr {abs([lindex $fields 1])}] [expr {abs([lindex $fields 2])}]]
            set column 3
            foreach length $lengths {
                set record [lrange $fields $column [expr {$column + $per_device - 1}]]
                incr column $per_device
                lassign $record ids gm gds cgg cgsol cgdol vdss vth
                if {$ids == 0 || $gds == 0} {
                    error "zero drain current or output conductance at L $length"
                }
                set row [format "%g\t%s\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" \
                    $length $prefix [expr {$gm / $ids}] [expr {$gm / $gds}] \
                    [expr {$ids / $width}] [expr {($cgg + $cgsol + $cgdol) / $width}] \
                    $vdss $vth [expr {$gds / $width}]]

                append row [sweep::drawn_fields $sign $length [lrange $record [llength $quantities] end]]
                append lines($length) $row\n
            }
        } message]} {
            error "sweep: $data_path:$number: $message"
        }
    }
    if {$position != [llength $vgs_points]} {
        error "sweep: $data_path: the last sweep holds $position points, expected [llength $vgs_points]"
    }
    set wanted [expr {[llength $drains] * [llength $bodies]}]
    if {$blocks != $wanted} {
        error "sweep: $data_path holds $blocks sweeps, expected $wanted"
    }

    # rows grouped by length
    set table ""
    foreach length $lengths {
        append table $lines($length)
    }
    return $table
}

# The channel current of each drawn device per um, the rest of its drain current
# (junction, GIDL and gate overlap), which may take either sign, and its gate current.
# A meter reads the current into the drain and the gate, which is negative for a PMOS.
proc sweep::drawn_fields {sign length values} {
    set fields ""
    foreach width $table::drawn_widths {channel into_drain into_gate} $values {
        if {$into_gate eq ""} {
            error "the drawn devices at L $length give [llength $values] values, expected\
                [expr {3 * [llength $table::drawn_widths]}]"
        }
        if {$channel <= 0} {
            error "the drawn $width um device at L $length carries no channel current ($channel A)"
        }
        append fields [format "\t%.6g\t%.6g\t%.6g" [expr {$channel / $width}] \
            [expr {($sign * $into_drain - $channel) / $width}] [expr {$sign * $into_gate / $width}]]
    }
    return $fields
}

proc sweep::header {kit device process temperature} {
    variable library
    variable width
    lappend lines "# generator: kaypixelsizer sweep"
    lappend lines "# kit: [sweep::kit_version $kit]"
    lappend lines "# section: mos_$process of $library"
    lappend lines "# device: $device"
    lappend lines "# temperature: $temperature"
    lappend lines "# width: $width um, one finger, pre_layout=1 as the schematic draws it"
    lappend lines "# drawn: ID/W@W, il/W@W and ig/W@W of one-finger devices W um wide with pre_layout=0,\
        as extraction writes them, for W of [join $table::drawn_widths {, }]"
    lappend lines "# units: L in um; VGS, VDS, VSB, vdsat and vth in V; gm/ID in S/A; ID/W and ig/W in A/um;\
        Cgg/W in F/um; gds/W in S/um"
    lappend lines "# signs: PMOS voltages and currents are magnitudes; ig/W is the gate current into\
        an NMOS gate and out of a PMOS gate; Cgg/W includes the gate overlap capacitance; ID/W@W is\
        the channel current and il/W@W the rest of the drain current, junction, GIDL and gate overlap"
    lappend lines [join [concat $table::axes $table::figures] \t]
    return [join $lines \n]\n
}

# the last line of a table, which tells the reader that the rows are as written here
proc sweep::checksum {text} {
    return "# crc32: [zlib crc32 $text]\n"
}

# run

namespace eval sweep {
    variable state
    array set state {}
}

proc sweep::run {kit devices corners jobs folder} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sweep: --jobs must be a whole number of at least 1, not $jobs"
    }
    if {[auto_execok ngspice] eq ""} {
        error "sweep: ngspice is not on PATH"
    }
    set queue [sweep::plan $kit $devices $corners]
    sweep::prepare_folder $folder

    set by_run [dict create]
    foreach job $queue {
        set name [dict get $job name]
        set final [file join $folder $name.tsv]
        file delete $final $final.tmp
        set run [file join $folder run $name]
        file delete -force $run
        file mkdir $run
        spice::write_text [file join $run .spiceinit] [sweep::spiceinit $kit]
        spice::write_text [file join $run deck.spice] \
            [sweep::deck $kit [dict get $job device] [dict get $job process] [dict get $job temperature]]
        dict set by_run $run $job
    }
    array unset state
    array set state [list left [llength $queue] kit $kit folder $folder]
    spice::run_folders [dict keys $by_run] $jobs [list sweep::finished $by_run]
    return [llength $queue]
}

# the table of a run that has ended, written under a temporary name and renamed once whole
proc sweep::finished {by_run run status message} {
    variable state
    dict with by_run $run {}
    set final [file join $state(folder) $name.tsv]
    set log [file join $run ngspice.log]
    if {[catch {
        if {$status} {
            error "ngspice failed: [string trim $message] (see $log)"
        }
        spice::check_log $log
        set table [sweep::header $state(kit) $device $process $temperature]
        append table [sweep::convert [file join $run sweep.txt] $device]
        append table [sweep::checksum $table]
        spice::write_text $final.tmp $table
        file rename -force $final.tmp $final
    } problem]} {
        file delete $final.tmp
        error "sweep: $name: [regsub {^(sweep|spice): } $problem {}]"
    }
    incr state(left) -1
    puts "sweep: $name.tsv written, $state(left) left"
    flush stdout
}
