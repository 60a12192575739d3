namespace eval sizes {
    variable table
    array set table {}
    variable currents [dict create]

    # columns every device must give as positive numbers; the predicted columns may hold -
    variable sizes_columns {w l m}
}

proc sizes::load {path} {
    variable table
    variable currents
    variable sizes_columns
    array unset table
    set currents [dict create]
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # bias reference currents, in A
        if {[lindex $fields 0] eq "current"} {
            if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]
                    || [lindex $fields 2] <= 0} {
                error "sizes: $path:$number: a current line is current NAME AMPERES: $line"
            }
            dict set currents [lindex $fields 1] [lindex $fields 2]
            continue
        }
        if {$header eq ""} {
            set header $fields
            foreach column {device w l m} {
                if {$column ni $header} {
                    error "sizes: $path:$number: header has no column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "sizes: $path:$number: expected [llength $header] fields, found [llength $fields]"
        }
        set device [lindex $fields [lsearch $header device]]
        foreach column $header value $fields {
            if {$column eq "device"} {
                continue
            }
            if {$column ni $sizes_columns} {
                if {$value ne "-" && ![string is double -strict $value]} {
                    error "sizes: $path:$number: $device $column is not a number: $value"
                }
                set table($device,$column) $value
                continue
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes: $path:$number: $device $column is not a positive number: $value"
            }
            set table($device,$column) $value
        }
        if {![string is integer -strict $table($device,m)]} {
            error "sizes: $path:$number: $device m is not a whole number: $table($device,m)"
        }
        incr count
    }
    if {$count == 0} {
        error "sizes: $path holds no devices"
    }
    return $count
}

proc sizes::current {name} {
    variable currents
    if {![dict exists $currents $name]} {
        error "sizes: no current $name"
    }
    return [dict get $currents $name]
}

proc sizes::get {device column} {
    variable table
    if {![info exists table($device,$column)]} {
        error "sizes: no $column for $device"
    }
    return $table($device,$column)
}

# value with the unit suffix that SPICE and xschem attributes expect
proc sizes::um {device column} {
    return "[sizes::get $device $column]u"
}
