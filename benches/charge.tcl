source [file join [file dirname [info script]] frame.tcl]

namespace eval charge {
    variable electron 1.602176634e-19

    # injected charges, each on its own cell beside one cell without injection
    variable counts {50 100}
    variable inject_after 20e-6
    variable inject_width 10e-9
    variable read_after 1e-6

    # net pairs whose coupling capacitance is printed, in aF
    variable couplings {c_in_out2_af {IN OUT2} c_in_out1_af {IN OUT1} c_in_n2_af {IN N2}}
}

# sum of the capacitors between two nets of a cell read by frame::read_cell, in farads
proc charge::coupling {cell first second} {
    set pair [lsort [list $first $second]]
    set total 0.0
    foreach capacitor [dict get $cell capacitors] {
        if {[lsort [dict get $capacitor nets]] eq $pair} {
            set total [expr {$total + [dict get $capacitor value]}]
        }
    }
    return $total
}

# OUT2 per electron, in mV/e, for each count's electrons beyond the count before it;
# OUT2 falls for electrons, so a gain in the right sense is positive
proc charge::gains {counts changes reading} {
    if {[llength $counts] != [llength $changes] || ![llength $counts]} {
        error "charge: [llength $counts] counts but [llength $changes] OUT2 changes"
    }
    set gains [dict create]
    set previous_count 0
    set previous_change 0.0
    foreach count $counts change $changes {
        if {$count <= $previous_count} {
            error "charge: electron counts must rise, not $previous_count then $count"
        }
        dict set gains ${count}e_$reading \
            [expr {-($change - $previous_change) / ($count - $previous_count) * 1e3}]
        set previous_count $count
        set previous_change $change
    }
    return $gains
}

# the smallest gain of the list, with the reading that gave it
proc charge::smallest {gains} {
    if {![dict size $gains]} {
        error "charge: no gains to compare"
    }
    set least {}
    foreach name [lsort [dict keys $gains]] {
        set value [dict get $gains $name]
        if {![llength $least] || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# time from the reading at which a decaying difference first falls to 1/e of it
proc charge::decay_time {times values from} {
    set start [measure::value_at $times $values $from]
    set level [expr {abs($start) / exp(1.0)}]
    foreach t $times value $values {
        if {$t > $from && abs($value) <= $level} {
            return [expr {$t - $from}]
        }
    }
    return [expr {[lindex $times end] - $from}]
}

proc charge::run {} {
    variable electron
    variable counts
    variable inject_after
    variable inject_width
    variable read_after
    variable couplings
    lassign [frame::start] folder cell
    set edges [frame::edges]
    set end [dict get $edges end]
    set inject [expr {[dict get $edges c2_fall] + $inject_after}]
    set read [expr {$inject + $inject_width + $read_after}]

    set suffixes [list ""]
    foreach count $counts {
        lappend suffixes _$count
    }
    set rms [frame::ktc_noise $folder $cell]
    set lines [frame::deck_head "* pixel_amp charge bench" $cell $suffixes]
    lappend lines {*}[frame::ktc_draw $rms $suffixes]

    # electrons leave IN as a short current pulse
    foreach count $counts {
        set current [expr {$count * $electron / $inject_width}]
        lappend lines "IINJ_$count in_$count 0 pulse(0 $current $inject 1n 1n [expr {$inject_width - 1e-9}] 1)"
    }

    set vectors [frame::ktc_vectors]
    foreach suffix $suffixes {
        lappend vectors v(out1$suffix) v(out2$suffix)
    }
    set data [frame::transient [file join $folder charge.spice] $lines $vectors]
    set times [measure::column $data time]
    set reference [measure::column $data v(out2)]

    set changes {}
    set changes_end {}
    foreach count $counts {
        set out2 [measure::column $data v(out2_$count)]
        set difference [lmap a $out2 b $reference {expr {$a - $b}}]
        lappend changes [measure::value_at $times $difference $read]
        lappend changes_end [measure::value_at $times $difference $end]
    }
    set gains [dict merge [charge::gains $counts $changes 1us] [charge::gains $counts $changes_end end]]
    lassign [charge::smallest $gains] reading gain

    set count [lindex $counts end]
    set out1 [lmap a [measure::column $data v(out1_$count)] b [measure::column $data v(out1)] {expr {$a - $b}}]
    set out1_change [measure::value_at $times $out1 $read]

    frame::figure gain_mv_per_e $gain
    dict for {name value} $gains {
        frame::figure gain_${name}_mv_per_e $value
    }
    frame::figure out1_uv_per_e [expr {$out1_change / $count * 1e6}]
    frame::figure hold_us [expr {[charge::decay_time $times $difference $read] * 1e6}]
    dict for {figure pair} $couplings {
        frame::figure $figure [expr {[charge::coupling $cell {*}$pair] * 1e18}]
    }
    frame::ktc_figures $rms $data
    puts "smallest gain: $reading"
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {charge::run} message]} {
        puts stderr $message
        exit 1
    }
}
