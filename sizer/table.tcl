source [file join [file dirname [info script]] spice.tcl]

namespace eval table {
    variable axes {L VGS VDS VSB}

    # The main figures are those of one 5 um device as the schematic draws it
    # (pre_layout=1). Channel, other drain (il) and gate current as drawn come from
    # devices of the widths below with pre_layout=0, as extraction writes them, at every
    # grid point; narrow devices carry several times the gate current per um of a wide
    # one, so a width between two of these is interpolated and not scaled from 5 um.
    variable drawn_widths {0.15 0.4 1.2 5}
    variable figures [concat {gm/ID gm/gds ID/W Cgg/W vdsat vth gds/W} \
        [concat {*}[lmap width $drawn_widths {list ID/W@$width il/W@$width ig/W@$width}]]]

    # figures interpolated in log, because they change by decades over the grid
    variable logarithmic [concat {ID/W gds/W} [lmap width $drawn_widths {string cat ID/W@ $width}]]

    # gate and other drain currents change by decades too but may change sign, so they
    # are interpolated in log where the points around share a sign and linearly elsewhere
    variable signed [concat {*}[lmap width $drawn_widths {list il/W@$width ig/W@$width}]]

    # order of the grid points in a table's list of figures, as the sweep writes them
    variable layout {L VSB VDS VGS}

    # the inverse lookup keeps off the bottom of the VGS axis, where gm/ID of a
    # nearly off device is set by leakage and not by the channel
    variable branch_start 0.05
}

# a device table written by kaypixelsizer sweep; the device named in the table
# must be the one asked for
proc table::load {path device} {
    variable axes
    variable figures
    variable layout
    if {![file readable $path]} {
        error "table: cannot read $path"
    }
    set text [spice::read_text $path]
    set lines [split $text \n]

    # comments and the header
    set meta [dict create]
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set meta [table::Meta $meta $line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![dict exists $meta device]} {
            error "table: $path:$number: no device line before the header"
        }
        if {[dict get $meta device] ne $device} {
            error "table: $path:$number: the table is for [dict get $meta device], not $device"
        }
        foreach column [concat $axes $figures] {
            if {$column ni $fields} {
                error "table: $path:$number: the header has no column $column"
            }
        }
        set header $fields
        break
    }
    if {![llength $header]} {
        error "table: $path:[expr {max($number, 1)}]: the table is empty"
    }

    # rows that the sweep's checksum shows untouched are taken as written, and each is
    # split when a lookup first reads it; the rows of any other table are checked here
    set written [table::Written $path $text $lines $number $header $meta]
    if {[llength $written]} {
        lassign $written records grid
    } else {
        lassign [table::Records $path $lines $number $header $meta] records meta
        set grid [table::Grid $path $records]
        set expected [table::Enumeration $grid]
        if {[table::Points $records] ne $expected} {
            foreach axis [lreverse $layout] {
                set records [lsort -real -index [lsearch -exact $axes $axis] $records]
            }
            if {[table::Points $records] ne $expected} {
                table::Grid_fault $path $lines $number $header $grid
            }
        }
    }

    # steps through the records along each axis
    set strides {}
    foreach axis $axes {
        set step 1
        foreach inner [lrange $layout [lsearch -exact $layout $axis]+1 end] {
            set step [expr {$step * [llength [dict get $grid $inner]]}]
        }
        lappend strides $step
    }
    return [dict create path $path device $device meta $meta grid $grid values $records strides $strides]
}

proc table::Meta {meta line} {
    if {[regexp {^#\s*([a-z0-9 ]+):\s*(.*?)\s*$} $line -> key value]} {
        dict set meta $key $value
    }
    return $meta
}

# The sweep ends each table with the CRC-32 of all that comes before it. Where it
# matches, the rows are as the sweep wrote and checked them, in the layout's order with
# the axes first, and the grid is read from the rows that start each step. Nothing where
# the table has no checksum or another text
proc table::Written {path text lines header_number header meta} {
    variable axes
    variable figures
    variable layout
    if {[lindex $lines end] ne "" || ![regexp {^# crc32:\s*(\S*)\s*$} [lindex $lines end-1] -> sum]} {
        return {}
    }
    if {![string is entier -strict $sum] || $sum < 0} {
        error "table: $path: the checksum line holds $sum, not a CRC-32"
    }
    set end [string last "\n# crc32:" $text]
    if {[zlib crc32 [string range $text 0 $end]] != $sum || $header ne [concat $axes $figures]} {
        return {}
    }
    set records [lrange $lines $header_number end-2]

    # each axis rises through its values and starts again when the next one out steps
    set grid [dict create]
    set step 1
    foreach axis [lreverse $layout] {
        set column [lsearch -exact $axes $axis]
        set values {}
        for {set index 0} {$index < [llength $records]} {incr index $step} {
            set value [lindex $records $index $column]
            if {[llength $values] && $value <= [lindex $values end]} {
                break
            }
            lappend values $value
        }
        dict set grid $axis $values
        set step [expr {$step * [llength $values]}]
    }
    if {$step != [llength $records]} {
        error "table: $path: [llength $records] rows under a sound checksum, for a grid of $step points"
    }
    return [list $records [dict create {*}[concat {*}[lmap axis $axes {list $axis [dict get $grid $axis]}]]]]
}

# the rows read line by line, with their columns in the order of the axes and figures,
# naming the first line at fault
proc table::Records {path lines header_number header meta} {
    variable axes
    variable figures
    set width [llength $header]
    set order [lmap column [concat $axes $figures] {lsearch -exact $header $column}]
    set records {}
    set number $header_number
    foreach line [lrange $lines $header_number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set meta [table::Meta $meta $line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table: $path:$number: expected $width fields, found [llength $fields]"
        }
        if {![regexp {^[-+.0-9eE\s]+$} $line]} {
            error "table: $path:$number: not a number: [lsearch -inline -not -regexp $fields {^[-+.0-9eE]+$}]"
        }
        foreach field $fields column $header {
            if {![string is double -strict $field]} {
                error "table: $path:$number: $column is not a number: $field"
            }
        }
        lappend records [lmap position $order {lindex $fields $position}]
    }
    if {![llength $records]} {
        error "table: $path:$number: the table has no rows"
    }
    return [list $records $meta]
}

# the values each axis takes in the records
proc table::Grid {path records} {
    variable axes
    set grid [dict create]
    set column 0
    foreach axis $axes {
        set values [lsort -real [lmap record [lsort -unique -index $column $records] {
            lindex $record $column
        }]]
        for {set index 1} {$index < [llength $values]} {incr index} {
            if {[lindex $values $index] == [lindex $values $index-1]} {
                error "table: $path: the $axis axis holds [lindex $values $index] twice, written differently"
            }
        }
        if {[llength $values] < 2} {
            error "table: $path: the $axis axis has one point, [lindex $values 0]"
        }
        if {$axis eq "L" && [lindex $values 0] <= 0} {
            error "table: $path: L must be positive, found [lindex $values 0]"
        }
        dict set grid $axis $values
        incr column
    }
    return $grid
}

# axis values of every record, as L VGS VDS VSB
proc table::Points {records} {
    return [lmap record $records {join [lrange $record 0 3]}]
}

# every grid point in the order of the layout, as L VGS VDS VSB
proc table::Enumeration {grid} {
    set points {}
    foreach l [dict get $grid L] {
        foreach vsb [dict get $grid VSB] {
            foreach vds [dict get $grid VDS] {
                foreach vgs [dict get $grid VGS] {
                    lappend points "$l $vgs $vds $vsb"
                }
            }
        }
    }
    return $points
}

# the repeated or missing point of a table whose rows do not step through its grid
proc table::Grid_fault {path lines header_number header grid} {
    variable axes
    set positions [lmap axis $axes {lsearch -exact $header $axis}]
    set seen [dict create]
    set number $header_number
    foreach line [lrange $lines $header_number end] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set point [join [lmap position $positions {lindex $fields $position}]]
        if {[dict exists $seen $point]} {
            error "table: $path:$number: the grid point [table::Describe $point] appears twice"
        }
        dict set seen $point 1
    }
    set points [table::Enumeration $grid]
    foreach point $points {
        if {![dict exists $seen $point]} {
            error "table: $path: [dict size $seen] rows for a grid of [llength $points] points; missing\
                [table::Describe $point]"
        }
    }
    error "table: $path: the rows do not step through the grid of their axis values"
}

# figures of one grid point, in the order of table::figures
proc table::cell {data index} {
    variable axes
    return [lrange [lindex [dict get $data values] $index] [llength $axes] end]
}

# number of grid points
proc table::size {data} {
    return [llength [dict get $data values]]
}

# position of a figure in a grid point's record, after the axes
proc table::Column {figure} {
    variable axes
    variable figures
    return [expr {[llength $axes] + [lsearch -exact $figures $figure]}]
}

proc table::Describe {values} {
    variable axes
    return [join [lmap axis $axes value $values {string cat $axis = $value}] ", "]
}

proc table::Point {grid index} {
    variable axes
    variable layout
    set point [dict create]
    foreach axis [lreverse $layout] {
        set count [llength [dict get $grid $axis]]
        dict set point $axis [lindex [dict get $grid $axis] [expr {$index % $count}]]
        set index [expr {$index / $count}]
    }
    return [lmap axis $axes {dict get $point $axis}]
}
# the lower grid position and the weight of the upper one for x; L is bracketed in log
proc table::Bracket {grid axis x} {
    set values [dict get $grid $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {![string is double -strict $x]} {
        error "lookup: $axis=$x is not a number"
    }
    if {$x < $first || $x > $last} {
        error "lookup: $axis=$x is outside the table, which covers $first to $last"
    }

    # the first interval whose upper end is at or above x
    set index 0
    set top [expr {[llength $values] - 2}]
    while {$index < $top} {
        set middle [expr {($index + $top) / 2}]
        if {$x <= [lindex $values $middle+1]} {
            set top $middle
        } else {
            set index [expr {$middle + 1}]
        }
    }
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {$axis eq "L"} {
        set weight [expr {log(double($x) / $low) / log(double($high) / $low)}]
    } else {
        set weight [expr {($x - $low) / double($high - $low)}]
    }
    return [list $index $weight]
}

proc table::Point_values {point} {
    variable axes
    foreach key [dict keys $point] {
        if {$key ni $axes} {
            error "lookup: unknown key $key; give [join $axes {, }]"
        }
    }
    foreach axis $axes {
        if {![dict exists $point $axis]} {
            error "lookup: the point needs $axis"
        }
    }
    return [lmap axis $axes {dict get $point $axis}]
}

# the grid points around a point with their weights, as positions in the list of records,
# in the order L, VGS, VDS, VSB with VSB fastest; points of zero weight are left out
proc table::Weights {data values} {
    variable axes
    set grid [dict get $data grid]
    set offset 0
    set factors {}
    foreach axis $axes value $values stride [dict get $data strides] {
        lassign [table::Bracket $grid $axis $value] index upper
        incr offset [expr {$index * $stride}]
        lappend factors [list [expr {1.0 - $upper}] 0 $upper $stride]
    }
    lassign $factors by_l by_vgs by_vds by_vsb
    set terms {}
    foreach {weight_l step_l} $by_l {
        if {$weight_l == 0} {
            continue
        }
        foreach {weight_vgs step_vgs} $by_vgs {
            if {$weight_vgs == 0} {
                continue
            }
            set weight_2 [expr {$weight_l * $weight_vgs}]
            foreach {weight_vds step_vds} $by_vds {
                if {$weight_vds == 0} {
                    continue
                }
                set weight_3 [expr {$weight_2 * $weight_vds}]
                foreach {weight_vsb step_vsb} $by_vsb {
                    if {$weight_vsb == 0} {
                        continue
                    }
                    lappend terms [expr {$offset + $step_l + $step_vgs + $step_vds + $step_vsb}] \
                        [expr {$weight_3 * $weight_vsb}]
                }
            }
        }
    }
    return $terms
}

proc table::Sum {data terms figure} {
    variable logarithmic

    # gm/gds from its parts, because gds falls by decades where the device saturates
    # and a ratio interpolated across that knee does not follow it
    if {$figure eq "gm/gds"} {
        return [expr {[table::Sum $data $terms gm/ID] * [table::Sum $data $terms ID/W]
            / [table::Sum $data $terms gds/W]}]
    }

    variable signed
    set column [table::Column $figure]
    set values [dict get $data values]
    set sum 0.0
    if {$figure in $signed} {
        set around [lmap {index weight} $terms {lindex $values $index $column}]
        if {[tcl::mathfunc::min {*}$around] > 0 || [tcl::mathfunc::max {*}$around] < 0} {
            set sign [expr {[lindex $around 0] < 0 ? -1.0 : 1.0}]
            foreach {index weight} $terms value $around {
                set sum [expr {$sum + $weight * log($sign * $value)}]
            }
            return [expr {$sign * exp($sum)}]
        }
    }
    if {$figure ni $logarithmic} {
        foreach {index weight} $terms {
            set sum [expr {$sum + $weight * [lindex $values $index $column]}]
        }
        return $sum
    }
    foreach {index weight} $terms {
        set value [lindex $values $index $column]
        if {$value <= 0} {
            error "lookup: $figure is $value at [table::Describe [table::Point [dict get $data grid] $index]],\
                so it cannot be interpolated in log"
        }
        set sum [expr {$sum + $weight * log($value)}]
    }
    return [expr {exp($sum)}]
}

proc table::Check_figure {figure} {
    variable figures
    if {$figure ni $figures} {
        error "lookup: unknown figure $figure; the tables hold [join $figures {, }] (and VGS by inverse lookup)"
    }
}

# one figure at a point, interpolated between the 16 grid points around it
proc table::lookup {data figure point} {
    table::Check_figure $figure
    return [table::Sum $data [table::Weights $data [table::Point_values $point]] $figure]
}

# every figure at a point, as a dict
proc table::lookup_all {data point} {
    variable figures
    set terms [table::Weights $data [table::Point_values $point]]
    set result [dict create]
    foreach figure $figures {
        if {$figure ne "gm/gds"} {
            dict set result $figure [table::Sum $data $terms $figure]
        }
    }
    dict set result gm/gds [expr {[dict get $result gm/ID] * [dict get $result ID/W] / [dict get $result gds/W]}]
    return $result
}

# VGS at which ID/W reaches the wanted value at the point's L, VDS and VSB, or nothing
# where it stays below it up to the top of the VGS axis. Log ID/W is linear in VGS between
# grid points, so the crossing is solved on the interval that a search of the points finds
proc table::vgs_for_density {data point wanted {figure ID/W}} {
    table::Check_figure $figure
    set voltages [dict get $data grid VGS]
    set stride_vgs [lindex [dict get $data strides] 1]
    set values [dict get $data values]
    set column [table::Column $figure]

    # the grid points around the point at the first VGS, which the search shifts along VGS
    set terms [table::Weights $data [list [dict get $point L] [lindex $voltages 0] [dict get $point VDS] \
        [dict get $point VSB]]]

    set level [expr {log($wanted)}]
    set found [table::Crossing [llength $voltages] $level [list apply {{values terms stride column position} {
        table::Level $values $terms [expr {$position * $stride}] $column
    }} $values $terms $stride_vgs $column]]
    if {[llength $found] < 2} {
        return [lmap position $found {lindex $voltages $position}]
    }
    lassign $found low high at_low at_high
    set fraction [expr {($level - $at_low) / ($at_high - $at_low)}]
    set low_vgs [lindex $voltages $low]
    return [expr {$low_vgs + $fraction * ([lindex $voltages $high] - $low_vgs)}]
}

# VGS at which a diode-connected device (VDS equal to VGS, held at or above the
# table's first VDS) reaches the wanted ID/W, or nothing where it stays below it. Between
# the grid points of VGS and VDS, log ID/W is quadratic in VGS, so it is solved there
# from three points
proc table::diode_vgs_for_density {data point wanted {figure ID/W}} {
    table::Check_figure $figure
    set grid [dict get $data grid]
    set floor [lindex [dict get $grid VDS] 0]
    set voltages [lsort -real -unique [concat [dict get $grid VGS] [lmap vds [dict get $grid VDS] {
        if {$vds <= [lindex [dict get $grid VGS] end]} {set vds} else continue
    }]]]
    set level [expr {log($wanted)}]
    set at [list apply {{data point floor figure vgs} {
        dict set point VGS $vgs
        dict set point VDS [expr {max($vgs, $floor)}]
        return [expr {log([table::lookup $data $figure $point])}]
    }} $data $point $floor $figure]
    set found [table::Crossing [llength $voltages] $level [list apply {{at voltages position} {
        {*}$at [lindex $voltages $position]
    }} $at $voltages]]
    if {[llength $found] < 2} {
        return [lmap position $found {lindex $voltages $position}]
    }
    lassign $found low high at_low at_high

    # the quadratic through both ends and the middle, in the interval's own coordinate
    set low_vgs [lindex $voltages $low]
    set span [expr {[lindex $voltages $high] - $low_vgs}]
    set at_middle [{*}$at [expr {$low_vgs + 0.5 * $span}]]
    set c [expr {$at_low - $level}]
    set a [expr {2.0 * ($at_high + $at_low - 2.0 * $at_middle)}]
    set b [expr {$at_high - $at_low - $a}]
    if {abs($a) <= 1e-12 * (abs($b) + abs($c))} {
        set fraction [expr {-$c / $b}]
    } else {
        set root [expr {sqrt(max($b * $b - 4.0 * $a * $c, 0.0))}]
        set fraction [expr {(-$b + $root) / (2.0 * $a)}]
        if {$fraction < 0.0 || $fraction > 1.0} {
            set fraction [expr {(-$b - $root) / (2.0 * $a)}]
        }
    }
    return [expr {$low_vgs + min(max($fraction, 0.0), 1.0) * $span}]
}

# the two neighbouring positions between which a rising level crosses the wanted one,
# with the levels there, found by halving; nothing where the top position stays below it,
# and position 0 alone where it is already reached there
proc table::Crossing {count level at} {
    set high [expr {$count - 1}]
    set at_high [{*}$at $high]
    if {$at_high < $level} {
        return {}
    }
    set low 0
    set at_low [{*}$at $low]
    if {$at_low >= $level} {
        return 0
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set at_middle [{*}$at $middle]
        if {$at_middle < $level} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }
    return [list $low $high $at_low $at_high]
}

# weighted sum of the logs of one figure at the terms' records, shifted along the list
proc table::Level {values terms shift column} {
    set sum 0.0
    foreach {index weight} $terms {
        set sum [expr {$sum + $weight * log([lindex $values $index+$shift $column])}]
    }
    return $sum
}

# VGS for a wanted gm/ID at the point's L, VDS and VSB, on the falling branch from
# the gm/ID peak above branch_start to the top of the VGS axis
proc table::vgs_for {data point} {
    variable branch_start
    if {![dict exists $point gm/ID]} {
        error "lookup: VGS is found from gm/ID, so the point needs gm/ID"
    }
    set wanted [dict get $point gm/ID]
    if {![string is double -strict $wanted]} {
        error "lookup: gm/ID=$wanted is not a number"
    }
    set point [dict remove $point gm/ID VGS]
    set voltages {}
    set values {}
    foreach vgs [dict get $data grid VGS] {
        if {$vgs >= $branch_start} {
            dict set point VGS $vgs
            lappend voltages $vgs
            lappend values [table::lookup $data gm/ID $point]
        }
    }
    if {[llength $voltages] < 2} {
        error "lookup: the VGS axis has fewer than two points above $branch_start V"
    }

    # from the peak on
    set peak 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $peak]} {
            set peak $index
        }
    }
    set voltages [lrange $voltages $peak end]
    set values [lrange $values $peak end]
    set high [lindex $values 0]
    set low [tcl::mathfunc::min {*}$values]
    if {$wanted > $high || $wanted < $low} {
        error "lookup: gm/ID=$wanted is not reached at L=[dict get $point L], VDS=[dict get $point VDS],\
            VSB=[dict get $point VSB]; from VGS=[lindex $voltages 0] to [lindex $voltages end] V\
            gm/ID falls from [format %.4g $high] to [format %.4g $low] S/A"
    }

    # first crossing
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$value <= $wanted} {
            set before [lindex $values $index-1]
            set vgs_before [lindex $voltages $index-1]
            set vgs [lindex $voltages $index]
            if {$before == $value} {
                return $vgs_before
            }
            return [expr {$vgs_before + ($vgs - $vgs_before) * ($before - $wanted) / ($before - $value)}]
        }
    }
    return [lindex $voltages 0]
}

# the drawn widths that bracket w, each with its weight on the per-device current; above
# the widest the current scales with width from it
proc table::Width_terms {w} {
    variable drawn_widths
    if {![string is double -strict $w] || $w <= 0} {
        error "lookup: the width $w is not a positive number of um"
    }
    set first [lindex $drawn_widths 0]
    if {$w < $first * (1.0 - 1e-9)} {
        error "lookup: the width $w um is below the narrowest drawn device, $first um"
    }
    set last [lindex $drawn_widths end]
    if {$w >= $last} {
        return [list $last [expr {double($w) / $last}]]
    }
    foreach low [lrange $drawn_widths 0 end-1] high [lrange $drawn_widths 1 end] {
        if {$w < $high} {
            set upper [expr {max($w - $low, 0.0) / ($high - $low)}]
            if {$upper == 0} {
                return [list $low 1.0]
            }
            return [list $low [expr {1.0 - $upper}] $high $upper]
        }
    }
}

# drain and gate current of a device w um wide as drawn, at the point's VGS; the
# currents of the drawn devices on either side are interpolated linearly in width
proc table::drawn {data point w} {
    set terms [table::Weights $data [table::Point_values $point]]
    set id 0.0
    set ig 0.0
    foreach {width weight} [table::Width_terms $w] {
        set id [expr {$id + $weight * $width * ([table::Sum $data $terms ID/W@$width]
            + [table::Sum $data $terms il/W@$width])}]
        set ig [expr {$ig + $weight * $width * [table::Sum $data $terms ig/W@$width]}]
    }
    return [dict create id $id ig $ig]
}

# gate current of a device w um wide as drawn that carries a current at the point's L,
# VDS and VSB (VDS following VGS for a diode). Each drawn device is set to the same
# current per um on its own VGS, because narrow devices need a VGS tens of mV away from
# that of the 5 um device, and the gate current follows VGS steeply.
proc table::drawn_at_current {data point w current {diode 0}} {
    set density [expr {double($current) / $w}]
    if {!($density > 0)} {
        error "lookup: the current $current A is not positive"
    }
    set ig 0.0
    set voltages {}
    foreach {width weight} [table::Width_terms $w] {
        set figure ID/W@$width
        if {$diode} {
            set vgs [table::diode_vgs_for_density $data $point $density $figure]
        } else {
            set vgs [table::vgs_for_density $data $point $density $figure]
        }
        if {$vgs eq ""} {
            error "lookup: the drawn $width um device does not reach [format %.3g $density] A/um at\
                L=[dict get $point L], VSB=[dict get $point VSB]"
        }
        set at [dict merge $point [dict create VGS $vgs]]
        if {$diode} {
            dict set at VDS [expr {max($vgs, [lindex [dict get $data grid VDS] 0])}]
        }
        set ig [expr {$ig + $weight * $width * [table::lookup $data ig/W@$width $at]}]
        lappend voltages $width $vgs
    }
    return [dict create ig $ig vgs $voltages]
}
