source [file join [file dirname [info script]] sweep.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval score {
    variable kit ihp-sg13g2
    variable seed 7919
    variable count 240
    variable jobs 2

    # ranges of the drawn points, L in um and voltages in V
    variable length_range {0.13 8}
    variable vgs_range {0.25 1.32}
    variable vds_range {0.01 1.32}
    variable vsb_range {0 0.6}

    variable width 5
    variable limit 0.10
    variable margin 0.05
    variable classes {saturated edge triode}
    variable figures {gm/ID gm/gds ID/W vdsat}
    variable quantities {ids gm gds vdss}
    variable keys {device process temperature L VGS VDS VSB}
}

# points

# The points come from Knuth's MMIX generator (multiplier 6364136223846793005,
# increment 1442695040888963407, modulus 2^64) and not from rand(), so that a seed
# gives the same points on every Tcl. The top 53 bits of the state make a draw in [0, 1).
proc score::Draw {name} {
    upvar 1 $name state
    set state [expr {($state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {($state >> 11) / 9007199254740992.0}]
}

proc score::Round {value digits} {
    return [format %g [format %.${digits}f $value]]
}

proc score::Pick {name values} {
    upvar 1 $name state
    return [lindex $values [expr {int([score::Draw state] * [llength $values])}]]
}

proc score::Uniform {name range digits} {
    upvar 1 $name state
    lassign $range low high
    return [score::Round [expr {$low + [score::Draw state] * ($high - $low)}] $digits]
}

proc score::points {seed count} {
    variable length_range
    variable vgs_range
    variable vds_range
    variable vsb_range
    if {![string is entier -strict $seed] || $seed < 0} {
        error "score: --seed must be a whole number of at least 0, not $seed"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "score: --points must be a whole number of at least 1, not $count"
    }
    set state $seed
    lassign $length_range shortest longest
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set device [score::Pick state $sweep::devices]
        set process [score::Pick state $sweep::processes]
        set temperature [score::Pick state $sweep::temperatures]
        set length [expr {$shortest * exp([score::Draw state] * log(double($longest) / $shortest))}]
        lappend points [dict create device $device process $process temperature $temperature \
            L [score::Round $length 2] VGS [score::Uniform state $vgs_range 3] \
            VDS [score::Uniform state $vds_range 3] VSB [score::Uniform state $vsb_range 3]]
    }
    return $points
}

proc score::Number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# points listed in a file, one a line under a header naming the keys
proc score::read_points {path} {
    variable keys
    if {[catch {spice::read_text $path} text]} {
        error "score: cannot read the point list $path"
    }
    set header {}
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $header]} {
            if {$fields ne $keys} {
                error "score: $path:$number: the header must read [join $keys]"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $keys]} {
            error "score: $path:$number: expected [llength $keys] fields, found [llength $fields]"
        }
        set point [dict create {*}[concat {*}[lmap key $keys field $fields {list $key $field}]]]
        if {[dict get $point device] ni $sweep::devices} {
            error "score: $path:$number: unknown device [dict get $point device]"
        }
        foreach key {temperature L VGS VDS VSB} {
            if {![score::Number [dict get $point $key]]} {
                error "score: $path:$number: $key is not a number: [dict get $point $key]"
            }
        }
        lappend points $point
    }
    if {![llength $points]} {
        error "score: $path holds no points"
    }
    return $points
}

proc score::describe {point} {
    dict with point {}
    return "$device $process $temperature C, L $L um, VGS $VGS V, VDS $VDS V, VSB $VSB V"
}

# deck

proc score::vector {device index quantity} {
    return "@n.xm$index.n$device\[$quantity\]"
}

# one device for each point, each with its own gate, drain and body sources
proc score::deck {kit device process temperature points} {
    variable width
    variable quantities

    # PMOS nodes sit below the source, so every voltage changes sign
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]

    lappend lines "* kaypixelsizer score: $device, mos_$process, $temperature C"
    lappend lines ".lib \"[sweep::model_file $kit]\" mos_$process"
    lappend lines ".temp $temperature"
    set index 0
    foreach point $points {
        incr index
        lappend lines "VG$index g$index 0 [format %g [expr {$sign * [dict get $point VGS]}]]"
        lappend lines "VD$index d$index 0 [format %g [expr {$sign * [dict get $point VDS]}]]"
        lappend lines "VB$index b$index 0 [format %g [expr {-$sign * [dict get $point VSB]}]]"
        lappend lines "XM$index d$index g$index 0 b$index $device w=${width}u l=[dict get $point L]u ng=1 m=1"
    }
    lappend lines ".control"
    lappend lines "op"
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend lines "print [join [lmap quantity $quantities {score::vector $device $index $quantity}]]"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# reading the log

# the printed values of each point of a deck, in the order of the points
proc score::read_log {log device points} {
    variable quantities
    set text [spice::check_log $log]
    set printed [dict create]
    foreach {- name value} [regexp -all -line -inline {^\s*(@n\.\S+)\s*=\s*(.*?)\s*$} $text] {
        dict lappend printed $name $value
    }
    set measured {}
    set index 0
    foreach point $points {
        incr index
        set values [dict create]
        foreach quantity $quantities {
            set name [score::vector $device $index $quantity]
            set where "$log: $name, [score::describe $point]"
            if {![dict exists $printed $name]} {
                error "score: $where: not printed"
            }
            set found [dict get $printed $name]
            if {[llength $found] > 1} {
                error "score: $where: printed [llength $found] times"
            }
            set value [lindex $found 0]
            if {![score::Number $value]} {
                error "score: $where: not a number: $value"
            }
            dict set values $quantity $value
        }
        if {[dict get $values ids] == 0 || [dict get $values gds] == 0} {
            error "score: $log: zero drain current or output conductance at [score::describe $point]"
        }
        lappend measured $values
    }
    return $measured
}

# comparison

# saturated from margin above vdsat up, edge within margin below that, triode under it
proc score::class {vds vdsat} {
    variable margin
    if {$vds >= $vdsat + $margin} {
        return saturated
    }
    if {$vds >= $vdsat - $margin} {
        return edge
    }
    return triode
}

proc score::within {error} {
    variable limit
    return [expr {abs($error) <= $limit}]
}

# every figure of the table at the point against ngspice; a lookup that fails is kept
# in the result with its message
proc score::compare {data point measured} {
    variable figures
    variable width
    dict with measured {}
    set ngspice [dict create gm/ID [expr {double($gm) / $ids}] gm/gds [expr {double($gm) / $gds}] \
        ID/W [expr {double($ids) / $width}] vdsat [expr {double($vdss)}]]
    set location [dict filter $point key L VGS VDS VSB]
    set result [dict create point $point class [score::class [dict get $point VDS] $vdss] figures {}]
    foreach figure $figures {
        set reference [dict get $ngspice $figure]
        set entry [dict create ngspice $reference]
        if {[catch {table::lookup $data $figure $location} value]} {
            dict set entry failure $value
        } elseif {$reference == 0} {
            dict set entry failure "ngspice gives $figure 0"
        } else {
            dict set entry table $value
            dict set entry error [expr {$value / $reference - 1}]
        }
        dict set result figures $figure $entry
    }
    return $result
}

proc score::median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {!$count} {
        return ""
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $values $middle]
    }
    return [expr {([lindex $values $middle-1] + [lindex $values $middle]) / 2.0}]
}

# the result of greatest |error| in a figure; the earlier one on a tie
proc score::worst {results figure} {
    set worst {}
    set largest -1
    foreach result $results {
        set entry [dict get $result figures $figure]
        if {![dict exists $entry error]} {
            continue
        }
        set size [expr {abs([dict get $entry error])}]
        if {$size > $largest} {
            set largest $size
            set worst $result
        }
    }
    return $worst
}

proc score::of_class {results class} {
    return [lmap result $results {
        if {[dict get $result class] ne $class} continue
        set result
    }]
}

# points, points within the limit, failed lookups, median |error| and the worst result
proc score::tally {results figure} {
    set within 0
    set failed 0
    set sizes {}
    foreach result $results {
        set entry [dict get $result figures $figure]
        if {![dict exists $entry error]} {
            incr failed
            continue
        }
        set error [dict get $entry error]
        lappend sizes [expr {abs($error)}]
        if {[score::within $error]} {
            incr within
        }
    }
    return [dict create points [llength $results] within $within failed $failed \
        median [score::median $sizes] worst [score::worst $results $figure]]
}

proc score::failures {results} {
    variable figures
    set lines {}
    foreach result $results {
        foreach figure $figures {
            set entry [dict get $result figures $figure]
            if {[dict exists $entry failure]} {
                lappend lines "$figure at [score::describe [dict get $result point]]: [dict get $entry failure]"
            }
        }
    }
    return $lines
}

# report

proc score::percent {fraction} {
    return [format %.2f [expr {100 * $fraction}]]
}

proc score::signed_percent {fraction} {
    return [format %+.2f [expr {100 * $fraction}]]
}

proc score::report {results} {
    variable classes
    variable figures
    variable limit
    set limit_text "[format %g [expr {100 * $limit}]] %"

    lappend lines [format "%-10s %-7s %6s %12s %15s %12s  %s" class figure points "within $limit_text" \
        "median |error|" "worst error" "worst at"]
    foreach class $classes {
        set members [score::of_class $results $class]
        foreach figure $figures {
            set tally [score::tally $members $figure]
            dict with tally {}
            if {[llength $worst]} {
                set median_text "[score::percent $median] %"
                set worst_text "[score::signed_percent [dict get $worst figures $figure error]] %"
                set where [score::describe [dict get $worst point]]
            } else {
                lassign {- - -} median_text worst_text where
            }
            set line [format "%-10s %-7s %6d %12d %15s %12s  %s" $class $figure $points $within \
                $median_text $worst_text $where]
            if {$failed} {
                append line " ($failed lookups failed)"
            }
            lappend lines $line
        }
    }

    lappend lines "" "gm/gds outside $limit_text:"
    set outside {}
    foreach class $classes {
        set misses {}
        foreach result [score::of_class $results $class] {
            set entry [dict get $result figures gm/gds]
            if {[dict exists $entry error] && ![score::within [dict get $entry error]]} {
                lappend misses [list [expr {abs([dict get $entry error])}] $result]
            }
        }
        foreach miss [lsort -real -decreasing -index 0 $misses] {
            set result [lindex $miss 1]
            set entry [dict get $result figures gm/gds]
            lappend outside [format "%-10s %s: table %.4g, ngspice %.4g, %s %%" $class \
                [score::describe [dict get $result point]] [dict get $entry table] \
                [dict get $entry ngspice] [score::signed_percent [dict get $entry error]]]
        }
    }
    if {[llength $outside]} {
        lappend lines {*}$outside
    } else {
        lappend lines none
    }

    set failures [score::failures $results]
    if {[llength $failures]} {
        lappend lines "" "failed lookups:" {*}$failures
    }

    lappend lines ""
    foreach class $classes {
        set tally [score::tally [score::of_class $results $class] gm/gds]
        dict with tally {}
        set line "$class: $within of $points within $limit_text for gm/gds"
        if {[llength $worst]} {
            append line ", median [score::percent $median] %,\
                worst [score::signed_percent [dict get $worst figures gm/gds error]] %"
        }
        if {$failed} {
            append line ", $failed lookups failed"
        }
        lappend lines $line
    }
    return $lines
}

# every point with the table's and ngspice's figures
proc score::write_table {path results} {
    variable figures
    variable keys
    set columns [concat point $keys class]
    foreach figure $figures {
        lappend columns $figure.table $figure.ngspice $figure.error
    }
    set lines [list [join $columns \t]]
    set index 0
    foreach result $results {
        incr index
        set fields [list $index {*}[lmap key $keys {dict get $result point $key}] [dict get $result class]]
        foreach figure $figures {
            set entry [dict get $result figures $figure]
            if {[dict exists $entry error]} {
                lappend fields [format %.6g [dict get $entry table]] [format %.6g [dict get $entry ngspice]] \
                    [format %.5f [dict get $entry error]]
            } else {
                lappend fields failed [format %.6g [dict get $entry ngspice]] -
            }
        }
        lappend lines [join $fields \t]
    }
    spice::write_text $path [join $lines \n]\n
}

# runs

proc score::group_name {device process temperature} {
    return [file rootname [sweep::table_name $device $process $temperature]]
}

# the ngspice deck of every group, then each point against its table; results keep
# the order of the points
proc score::run {kit points tables folder jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "score: --jobs must be a whole number of at least 1, not $jobs"
    }
    if {[auto_execok ngspice] eq ""} {
        error "score: ngspice is not on PATH"
    }

    # groups in the order of their first point
    set groups [dict create]
    set index 0
    foreach point $points {
        dict with point {}
        dict lappend groups [list $device $process $temperature] $index
        incr index
    }

    # tables are looked for before anything runs
    dict for {group members} $groups {
        set path [file join $tables [sweep::table_name {*}$group]]
        if {![file readable $path]} {
            error "score: no table for [join $group] ($path)"
        }
    }

    if {[catch {file mkdir $folder} message]} {
        error "score: cannot make the run folder $folder: $message"
    }
    set runs {}
    dict for {group members} $groups {
        set run [file join $folder [score::group_name {*}$group]]
        file delete -force $run
        file mkdir $run
        spice::write_text [file join $run .spiceinit] [sweep::spiceinit $kit]
        spice::write_text [file join $run deck.spice] \
            [score::deck $kit {*}$group [lmap member $members {lindex $points $member}]]
        lappend runs $run
    }
    spice::run_folders $runs $jobs score::Finished

    set results [lrepeat [llength $points] {}]
    dict for {group members} $groups {
        set run [file join $folder [score::group_name {*}$group]]
        set members_points [lmap member $members {lindex $points $member}]
        set measured [score::read_log [file join $run ngspice.log] [lindex $group 0] $members_points]
        set data [table::load [file join $tables [sweep::table_name {*}$group]] [lindex $group 0]]
        foreach member $members point $members_points values $measured {
            lset results $member [score::compare $data $point $values]
        }
    }
    return $results
}

proc score::Finished {run status message} {
    if {$status} {
        error "score: ngspice failed in $run: [string trim $message] (see [file join $run ngspice.log])"
    }
}

# command line

# prints the report; misses of the lookup are recorded, and only a failed run, log
# or lookup makes it an error
proc score::command {options} {
    variable kit
    set folder [dict get $options run]
    set drawn [score::points [dict get $options seed] [dict get $options points]]
    set results [score::run $kit $drawn [dict get $options tables] $folder [dict get $options jobs]]
    set path [file join $folder score.tsv]
    score::write_table $path $results
    puts "score: [llength $drawn] points from seed [dict get $options seed], tables in\
        [dict get $options tables], ngspice .op of each in $folder"
    puts "score: error is table / ngspice - 1; classes by the ngspice vdsat"
    foreach line [score::report $results] {
        puts $line
    }
    puts "score: every point in $path"
    set failures [score::failures $results]
    if {[llength $failures]} {
        error "score: [llength $failures] table lookups failed"
    }
}
