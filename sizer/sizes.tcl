namespace eval sizes {
    variable table
    array set table {}
    variable currents [dict create]

    # columns of the size table, positive numbers for every device
    variable sizes_columns {w l m}
}

# the size table (device w l m) comes first; a second table, whose header also starts
# with device, adds predicted figures to devices that the first one sized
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
    set sizing 1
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
        if {[lindex $fields 0] eq "device"} {
            if {!$sizing} {
                error "sizes: $path:$number: a third table"
            }
            set header $fields
            set sizing 0
            foreach column $sizes_columns {
                if {$column in $header} {
                    error "sizes: $path:$number: the prediction table repeats the size column $column"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "sizes: $path:$number: expected [llength $header] fields, found [llength $fields]"
        }
        set device [lindex $fields 0]
        if {!$sizing && ![info exists table($device,w)]} {
            error "sizes: $path:$number: $device has a prediction but no size"
        }
        foreach column [lrange $header 1 end] value [lrange $fields 1 end] {
            if {!$sizing} {
                if {![string is double -strict $value]} {
                    error "sizes: $path:$number: $device $column is not a number: $value"
                }
            } elseif {![string is double -strict $value] || $value <= 0} {
                error "sizes: $path:$number: $device $column is not a positive number: $value"
            }
            set table($device,$column) $value
        }
        if {$sizing} {
            if {![string is integer -strict $table($device,m)]} {
                error "sizes: $path:$number: $device m is not a whole number: $table($device,m)"
            }
            incr count
        }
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
