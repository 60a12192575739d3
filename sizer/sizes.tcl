namespace eval sizes {
    variable table
    array set table {}
    variable predicted
    array set predicted {}
    variable currents [dict create]
    variable corners [dict create]

    # columns of the size table, positive numbers for every device
    variable sizes_columns {w l m}
}

# The size table (device w l m) comes first. A second table, whose header also starts
# with device, adds predicted figures to devices that the first one sized. A file may
# instead give one such table for each corner, each after a line corner NAME TABLE VDD.
proc sizes::load {path} {
    variable table
    variable predicted
    variable currents
    variable corners
    variable sizes_columns
    array unset table
    array unset predicted
    set currents [dict create]
    set corners [dict create]
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set sizing 1
    set unnamed 0
    set corner ""
    set opened ""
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

        # a corner of the prediction: signoff's name, the table corner and the supply
        if {[lindex $fields 0] eq "corner"} {
            lassign $fields - name corner_table vdd
            if {[llength $fields] != 4 || ![regexp {^[a-z]+\.-?[0-9]+$} $corner_table]
                    || ![string is double -strict $vdd] || $vdd <= 0} {
                error "sizes: $path:$number: a corner line is corner NAME TABLE VDD, such as\
                    corner ss_hot ss.125 1.08: $line"
            }
            if {$header eq ""} {
                error "sizes: $path:$number: corner $name comes before the size table"
            }
            if {$unnamed} {
                error "sizes: $path:$number: corner $name follows a prediction table without a corner"
            }
            if {$opened ne ""} {
                error "sizes: $path:$number: corner $opened has no table"
            }
            if {[dict exists $corners $name]} {
                error "sizes: $path:$number: corner $name is given twice"
            }
            dict set corners $name [dict create table $corner_table vdd $vdd]
            set opened $name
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
            if {$opened eq "" && $unnamed} {
                error "sizes: $path:$number: a third table"
            }
            if {$opened eq "" && [dict size $corners]} {
                error "sizes: $path:$number: a prediction table needs a corner line before it"
            }
            set header $fields
            set sizing 0
            set corner $opened
            set opened ""
            if {$corner eq ""} {
                set unnamed 1
            }
            foreach column $sizes_columns {
                if {$column in $header} {
                    error "sizes: $path:$number: the prediction table repeats the size column $column"
                }
            }
            continue
        }
        if {$opened ne ""} {
            error "sizes: $path:$number: corner $opened is not followed by a device header"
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
                    set where [expr {$corner eq "" ? "" : " at $corner"}]
                    error "sizes: $path:$number: $device $column$where is not a number: $value"
                }
                if {$corner ne ""} {
                    set predicted($corner,$device,$column) $value
                    continue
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
    if {$opened ne ""} {
        error "sizes: $path: corner $opened has no table"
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

# corners of the prediction in the order of the file, and one corner's table and supply
proc sizes::corners {} {
    variable corners
    return [dict keys $corners]
}

proc sizes::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "sizes: no corner $name"
    }
    return [dict get $corners $name]
}

proc sizes::predicted {corner device column} {
    variable predicted
    if {![info exists predicted($corner,$device,$column)]} {
        error "sizes: no $column for $device at $corner"
    }
    return $predicted($corner,$device,$column)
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
