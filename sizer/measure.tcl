namespace eval measure {
    # plain decimals only, because [string is double] also takes nan, inf and hex
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ngspice wrdata output, written with wr_singlescale and wr_vecnames set
proc measure::read_table {path} {
    variable number
    if {![file exists $path]} {
        error "measure: $path does not exist"
    }
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "measure: cannot read $path: $message"
    }

    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            if {[lindex $fields 0] ni {time frequency}} {
                error "measure: $path:$line_number: first column is [lindex $fields 0], expected time or frequency (is wr_vecnames set?)"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "measure: $path:$line_number: repeated column names (is wr_singlescale set?)"
            }
            set names $fields
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "measure: $path:$line_number: expected [llength $names] fields, found [llength $fields]"
        }
        foreach field $fields name $names {
            if {![regexp $number $field]} {
                error "measure: $path:$line_number: $name is not a number: $field"
            }
        }
        set time [lindex $fields 0]
        if {$rows > 0 && $time < $previous} {
            error "measure: $path:$line_number: time $time is earlier than $previous"
        }
        set previous $time
        set index 0
        foreach field $fields {
            lappend column($index) $field
            incr index
        }
        incr rows
    }

    if {[llength $names] == 0} {
        error "measure: $path is empty"
    }
    if {$rows == 0} {
        error "measure: $path has a header but no data"
    }
    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name $column($index)
        incr index
    }
    return [dict create names $names columns $columns]
}

proc measure::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "measure: no column $name, the table has [join [dict get $table names] {, }]"
    }
    return [dict get $columns $name]
}

# shared checks
proc measure::Check {times values} {
    if {[llength $times] == 0} {
        error "measure: no data points"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times but [llength $values] values"
    }
}

proc measure::Inside {times t what} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {![string is double -strict $t] || $t < $first || $t > $last} {
        error "measure: $what $t is outside the data ($first to $last)"
    }
}

# largest index whose time is not after t
proc measure::Index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# samples inside the window plus both interpolated ends, as a flat time value list
proc measure::Window {times values from to} {
    Check $times $values
    Inside $times $from "window start"
    Inside $times $to "window end"
    if {$from >= $to} {
        error "measure: window $from to $to is empty"
    }
    set points [list $from [value_at $times $values $from]]
    set first [expr {[Index $times $from] + 1}]
    set last [Index $times $to]
    foreach t [lrange $times $first $last] value [lrange $values $first $last] {
        lappend points $t $value
    }
    lappend points $to [value_at $times $values $to]
    return $points
}

proc measure::value_at {times values t} {
    Check $times $values
    Inside $times $t time
    set index [Index $times $t]
    if {$index == [llength $times] - 1} {
        return [expr {double([lindex $values end])}]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc measure::settle_time {times values start final band} {
    Check $times $values
    Inside $times $start "settle start"
    if {$band < 0} {
        error "measure: settle band $band is negative"
    }
    set points [list $start [value_at $times $values $start]]
    set first [expr {[Index $times $start] + 1}]
    foreach t [lrange $times $first end] value [lrange $values $first end] {
        lappend points $t $value
    }

    # search back from the end for the last point outside the band
    set later {}
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -2} {
        set t [lindex $points $index]
        set deviation [expr {[lindex $points $index+1] - $final}]
        if {abs($deviation) > $band} {
            if {[llength $later] == 0} {
                error "measure: signal is still outside the band at the end of the data ($t)"
            }
            lassign $later t1 deviation1
            set edge [expr {$deviation > 0 ? $band : -$band}]
            set crossing [expr {$t + ($t1 - $t) * ($deviation - $edge) / ($deviation - $deviation1)}]
            return [expr {$crossing - $start}]
        }
        set later [list $t $deviation]
    }
    return 0.0
}

proc measure::least_over {times values from to} {
    set points [Window $times $values $from $to]
    return [tcl::mathfunc::min {*}[lmap {t value} $points {set value}]]
}

proc measure::greatest_over {times values from to} {
    set points [Window $times $values $from $to]
    return [tcl::mathfunc::max {*}[lmap {t value} $points {set value}]]
}

proc measure::mean_over {times values from to} {
    set points [Window $times $values $from $to]
    set area 0.0
    lassign $points t0 v0
    foreach {t value} [lrange $points 2 end] {
        set area [expr {$area + ($t - $t0) * ($value + $v0) / 2.0}]
        set t0 $t
        set v0 $value
    }
    return [expr {$area / ($to - $from)}]
}

# ties go to the first device name in lsort -dictionary order
proc measure::worst_device {margins} {
    variable number
    if {[dict size $margins] == 0} {
        error "measure: no device margins given"
    }
    set worst {}
    foreach device [lsort -dictionary [dict keys $margins]] {
        set margin [dict get $margins $device]
        if {![regexp $number $margin]} {
            error "measure: margin of $device is not a number: $margin"
        }
        if {[llength $worst] == 0 || $margin < [lindex $worst 1]} {
            set worst [list $device $margin]
        }
    }
    return $worst
}

# nearest frequency above (up) or below (down) the reference where the magnitude falls
# to 1/sqrt(2) of its value there, interpolated in log frequency
proc measure::corner {frequencies values from direction} {
    Check $frequencies $values
    Inside $frequencies $from "reference frequency"
    set level [expr {[value_at $frequencies $values $from] / sqrt(2.0)}]
    set index [Index $frequencies $from]
    switch -- $direction {
        up {set step 1}
        down {
            set step -1
            if {[lindex $frequencies $index] < $from} {
                incr index
            }
        }
        default {error "measure: corner direction must be up or down, not $direction"}
    }
    for {} {$index + $step >= 0 && $index + $step < [llength $values]} {incr index $step} {
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+$step]
        if {$v0 >= $level && $v1 < $level} {
            set f0 [expr {log10([lindex $frequencies $index])}]
            set f1 [expr {log10([lindex $frequencies $index+$step])}]
            return [expr {10 ** ($f0 + ($f1 - $f0) * ($v0 - $level) / ($v0 - $v1))}]
        }
    }
    error "measure: the magnitude never falls 3 dB [expr {$step > 0 ? "above" : "below"}] $from"
}

# time constant of a decaying difference: a least-squares line through ln|value| from
# the reading to where the difference first falls to 1/e of its value there (the
# crossing interpolated in the log), or to the end of the data if it never does. A
# difference that changes sign before 1/e has no time constant, and one that does not
# decay gives Inf.
proc measure::decay_constant {times values from} {
    set points [Window $times $values $from [lindex $times end]]
    set start [lindex $points 1]
    if {$start == 0} {
        error "measure: no difference at $from to take a time constant of"
    }
    set level [expr {log(abs($start) / exp(1.0))}]
    set fit {}
    foreach {t value} $points {
        if {![string is double -strict $value]} {
            error "measure: the value at $t is not a number: $value"
        }
        if {$value * $start <= 0} {
            error "measure: the difference changes sign at $t before it decays to 1/e"
        }
        set y [expr {log(abs($value))}]
        if {$y <= $level} {
            lassign [lrange $fit end-1 end] t0 y0
            lappend fit [expr {$t0 + ($t - $from - $t0) * ($y0 - $level) / ($y0 - $y)}] $level
            break
        }
        lappend fit [expr {$t - $from}] $y
    }
    set count [expr {[llength $fit] / 2}]
    set sum_t 0.0
    set sum_y 0.0
    foreach {t y} $fit {
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set covariance 0.0
    set spread 0.0
    foreach {t y} $fit {
        set covariance [expr {$covariance + ($t - $mean_t) * ($y - $mean_y)}]
        set spread [expr {$spread + ($t - $mean_t) ** 2}]
    }
    set slope [expr {$covariance / $spread}]
    if {$slope >= 0} {
        return Inf
    }
    return [expr {-1.0 / $slope}]
}

# time of the greatest magnitude between two times, the peak of a response
proc measure::peak_time {times values from to} {
    set best {}
    foreach {t value} [Window $times $values $from $to] {
        if {![string is double -strict $value]} {
            error "measure: the value at $t is not a number: $value"
        }
        if {![llength $best] || abs($value) > [lindex $best 1]} {
            set best [list $t [expr {abs($value)}]]
        }
    }
    return [lindex $best 0]
}
