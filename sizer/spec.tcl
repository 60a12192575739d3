namespace eval spec {
    # keys with one value each
    variable scalars {
        vdd vdd_low vdd_high temperature
        stage1_current stage1_step stage2_current
        c_in c_str c_load c_p c_out2_in c_n2_in c_out2_budget c_n2_budget c_in2_wiring
        gain_db supply_current sat_margin input_noise charge_gain
        supply_budget margin stage1_gain_db total_gain_db stage2_gain_db
        out2_swing signal_electrons cc_division cascode_share
        vb2_overshoot bias_pulse bias_gap frame margin_from reset_time
        leak_in_net leak_in_gross leak_vb1_net
        balance_vb1 balance_vb2
        w_min w_max cstr_width
    }

    # the delayed hold: all or none of these
    variable hold_scalars {
        hold_delay1 hold_delay2 hold1_earliest hold1_latest hold2_earliest hold2_latest
        timer_cap timer_threshold timer_sink_width
    }

    # keys followed by a device name and its values
    variable per_device {gm_id lengths width}

    # decimal TOML numbers, with underscores only between digits
    variable decimal {^[-+]?(0|[1-9](_?[0-9])*)(\.[0-9](_?[0-9])*)?([eE][-+]?[0-9](_?[0-9])*)?$}

    # values that must be above zero; the couplings and the designed balance may be zero
    # and a stage 1 step of zero keeps the first current
    variable may_be_zero {c_out2_in c_n2_in c_in2_wiring balance_vb1 balance_vb2 stage1_step}
}

# a number with an optional SPICE scale suffix, or an error naming where it stands
proc spec::number {word where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]?)$} $word -> value suffix]} {
        error "spec: $where: $word is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    if {![dict exists $scales $suffix]} {
        error "spec: $where: $word has an unknown scale suffix $suffix"
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# the sizing input as a dict; devices keep their values under gm_id and lengths
proc spec::load {path} {
    variable scalars
    variable hold_scalars
    variable per_device
    variable may_be_zero
    if {![file readable $path]} {
        error "spec: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spec [dict create gm_id {} lengths {} width {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set where "$path:$number"
        if {$key in $per_device} {
            if {[llength $words] < 3} {
                error "spec: $where: $key needs a device and a value"
            }
            set device [lindex $words 1]
            set values [lmap word [lrange $words 2 end] {spec::number $word $where}]
            if {$key in {gm_id width} && [llength $values] != 1} {
                error "spec: $where: $key takes one value for $device"
            }
            if {$key eq "width" && $device ne "MDIO2"} {
                error "spec: $where: the sizer reads a width for MDIO2 only, not for $device"
            }
            foreach value $values {
                if {$value <= 0} {
                    error "spec: $where: $key of $device must be above zero, not $value"
                }
            }
            if {[dict exists $spec $key $device]} {
                error "spec: $where: $key of $device is given twice"
            }
            dict set spec $key $device $values
            continue
        }
        if {$key ni $scalars && $key ni $hold_scalars} {
            error "spec: $where: unknown key $key"
        }
        if {[llength $words] != 2} {
            error "spec: $where: $key takes one value"
        }
        if {[dict exists $spec $key]} {
            error "spec: $where: $key is given twice"
        }
        set value [spec::number [lindex $words 1] $where]
        if {$key in $may_be_zero && $value < 0} {
            error "spec: $where: $key must be zero or above, not [lindex $words 1]"
        }
        if {$key ni $may_be_zero && $value <= 0} {
            error "spec: $where: $key must be above zero, not [lindex $words 1]"
        }
        dict set spec $key $value
    }
    foreach key $scalars {
        if {![dict exists $spec $key]} {
            error "spec: $path has no $key"
        }
    }
    set given [lmap key $hold_scalars {expr {[dict exists $spec $key] ? $key : [continue]}}]
    if {[llength $given] && [llength $given] != [llength $hold_scalars]} {
        set missing [lmap key $hold_scalars {expr {$key in $given ? [continue] : $key}}]
        error "spec: $path gives part of the delayed hold; it has no [join $missing {, }]"
    }
    if {[llength $given] && [dict get $spec timer_threshold] >= 1} {
        error "spec: $path: timer_threshold is a fraction of the supply, below 1"
    }
    return $spec
}

# every [[KIND]] table of a limits file, in file order, each a dict of the line of its
# heading and its keys, each key a list of {line value}; what names the reading for the
# errors. A line that is neither a heading nor a key line, such as one of a multi-line
# array or string, fails the read rather than being passed over.
proc spec::tables {path kind what} {
    if {![file exists $path]} {
        error "spec: $path is missing, so $what cannot be read"
    }
    set tables {}
    set current {}
    set number 0
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> opening table closing]
            && [string length $opening] == [string length $closing]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current {}
            if {$opening eq "\[\[" && $table eq $kind} {
                set current [dict create line $number keys {}]
            }
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> name value]} {
            error "spec: line $number of $path is neither a table heading nor a key line,\
                so $what cannot be read: $line"
        }
        if {$current ne ""} {
            dict update current keys keys {
                dict lappend keys $name [list $number $value]
            }
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# one key of one named [[spec]] row of a limits file, as its line number and its text
proc spec::limit_entry {path row key} {
    set found {}
    foreach candidate [spec::tables $path spec "the $row row"] {
        set name {}
        if {[dict exists $candidate keys name]} {
            lassign [lindex [dict get $candidate keys name] 0] number value
            if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> name]
                && ![regexp {^'([^']*)'\s*(#.*)?$} $value -> name]} {
                error "spec: line $number of $path gives a \[\[spec\]\] row name that is not\
                    a plain string, so the $row row cannot be read: name = $value"
            }
        }
        if {$name eq $row} {
            lappend found $candidate
        }
    }
    if {![llength $found]} {
        error "spec: $path has no \[\[spec\]\] row named $row"
    }
    if {[llength $found] > 1} {
        set lines [lmap candidate $found {dict get $candidate line}]
        error "spec: $path has [llength $found] \[\[spec\]\] rows named $row, at lines [join $lines {, }]"
    }

    set keys [dict get [lindex $found 0] keys]
    if {![dict exists $keys $key]} {
        error "spec: the $row row of $path has no $key"
    }
    if {[llength [dict get $keys $key]] > 1} {
        error "spec: the $row row of $path gives $key [llength [dict get $keys $key]] times"
    }
    lassign [lindex [dict get $keys $key] 0] number value
    regsub {\s*#.*$} $value {} value
    return [list $number $value]
}

# a number of that row, as written there less any underscores and plus sign, so that a
# limit is printed as the file gives it
proc spec::limit {path row key} {
    variable decimal
    lassign [spec::limit_entry $path $row $key] number value
    if {![regexp $decimal $value]} {
        error "spec: the $row row of $path gives a $key that is not a number, at line $number: $value"
    }
    return [string trimleft [string map {_ {}} $value] +]
}
