source [file join [file dirname [info script]] spice.tcl]

namespace eval table {
    variable axes {L VGS VDS VSB}
    variable figures {gm/ID gm/gds ID/W Cgg/W vdsat vth gds/W ig/W}

    # figures interpolated in log, because they change by decades over the grid
    variable logarithmic {ID/W}

    # the inverse lookup keeps off the bottom of the VGS axis, where gm/ID of a
    # nearly off device is set by leakage and not by the channel
    variable branch_start 0.05
}

# a device table written by kaypixelsizer sweep; the device named in the table
# must be the one asked for
proc table::load {path device} {
    variable axes
    variable figures
    if {![file readable $path]} {
        error "table: cannot read $path"
    }
    set text [spice::read_text $path]

    set meta [dict create]
    set header {}
    set number 0
    set rows {}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([a-z ]+):\s*(.*?)\s*$} $line -> key value]} {
                dict set meta $key $value
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $header]} {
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
            set width [llength $header]
            set order [lmap column [concat $axes $figures] {lsearch -exact $header $column}]
            continue
        }
        if {[llength $fields] != $width} {
            error "table: $path:$number: expected $width fields, found [llength $fields]"
        }
        if {![regexp {^[-+.0-9eE\s]+$} $line]} {
            set bad [lsearch -inline -not -regexp $fields {^[-+.0-9eE]+$}]
            error "table: $path:$number: not a number: $bad"
        }
        foreach field $fields column $header {
            if {![string is double -strict $field]} {
                error "table: $path:$number: $column is not a number: $field"
            }
        }
        lappend rows [lmap position $order {lindex $fields $position}] $number
    }
    if {![llength $header]} {
        error "table: $path:[expr {max($number, 1)}]: the table is empty"
    }
    if {![llength $rows]} {
        error "table: $path:$number: the table has no rows"
    }

    # the grid: every combination of the axis values exactly once
    set points [dict create]
    foreach {row number} $rows {
        foreach axis $axes value [lrange $row 0 3] {
            dict set points $axis $value 1
        }
    }
    set grid [dict create]
    set size 1
    foreach axis $axes {
        set values [lsort -real [dict keys [dict get $points $axis]]]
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
        set position 0
        foreach value $values {
            dict set positions $axis $value $position
            incr position
        }
        set size [expr {$size * [llength $values]}]
    }
    set count [expr {[llength $rows] / 2}]
    set cells [lrepeat $size {}]
    foreach {row number} $rows {
        set index [table::Index $grid [lmap axis $axes value [lrange $row 0 3] {
            dict get $positions $axis $value
        }]]
        if {[llength [lindex $cells $index]]} {
            error "table: $path:$number: the grid point [table::Describe [lrange $row 0 3]] appears twice"
        }
        lset cells $index [lrange $row 4 end]
    }
    if {$count != $size} {
        set index [lsearch -exact $cells {}]
        error "table: $path: $count rows for a grid of $size points; missing\
            [table::Describe [table::Point $grid $index]]"
    }
    return [dict create path $path device $device meta $meta grid $grid cells $cells]
}

proc table::Describe {values} {
    variable axes
    return [join [lmap axis $axes value $values {string cat $axis = $value}] ", "]
}

# flat position of a grid point, L outermost
proc table::Index {grid positions} {
    variable axes
    set index 0
    foreach axis $axes position $positions {
        set index [expr {$index * [llength [dict get $grid $axis]] + $position}]
    }
    return $index
}

proc table::Point {grid index} {
    variable axes
    set values {}
    foreach axis [lreverse $axes] {
        set count [llength [dict get $grid $axis]]
        set values [linsert $values 0 [lindex [dict get $grid $axis] [expr {$index % $count}]]]
        set index [expr {$index / $count}]
    }
    return $values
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
    set index [expr {[llength $values] - 2}]
    for {set position 0} {$position < [llength $values] - 1} {incr position} {
        if {$x <= [lindex $values $position+1]} {
            set index $position
            break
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

# one figure at a point, interpolated between the 16 grid points around it
proc table::lookup {data figure point} {
    variable axes
    variable figures
    variable logarithmic
    set column [lsearch -exact $figures $figure]
    if {$column < 0} {
        error "lookup: unknown figure $figure; the tables hold [join $figures {, }] (and VGS by inverse lookup)"
    }
    set grid [dict get $data grid]
    set brackets [lmap axis $axes value [table::Point_values $point] {
        table::Bracket $grid $axis $value
    }]
    set logarithmic_figure [expr {$figure in $logarithmic}]
    set sum 0.0
    for {set corner 0} {$corner < 16} {incr corner} {
        set weight 1.0
        set positions {}
        foreach bracket $brackets bit {3 2 1 0} {
            lassign $bracket index upper
            if {($corner >> $bit) & 1} {
                set weight [expr {$weight * $upper}]
                lappend positions [expr {$index + 1}]
            } else {
                set weight [expr {$weight * (1.0 - $upper)}]
                lappend positions $index
            }
        }
        if {$weight == 0} {
            continue
        }
        set value [lindex [dict get $data cells] [table::Index $grid $positions] $column]
        if {$logarithmic_figure} {
            if {$value <= 0} {
                error "lookup: $figure is $value at [table::Describe [table::Point $grid \
                    [table::Index $grid $positions]]], so it cannot be interpolated in log"
            }
            set value [expr {log($value)}]
        }
        set sum [expr {$sum + $weight * $value}]
    }
    if {$logarithmic_figure} {
        return [expr {exp($sum)}]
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
