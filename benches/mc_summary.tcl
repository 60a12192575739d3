source [file join [file dirname [info script]] spread.tcl]

namespace eval mc {
    variable runs [file join $frame::root build signoff]
    variable limits [file join $frame::root signoff pixel_amp.limits.toml]
}

# sample -> {figure value} from each sample's command.log of one signoff sim; a figure that
# was not printed is left empty, a garbled one is an error
proc mc::read_bench {folder bench corner samples names} {
    set table [file join $folder values.csv]
    if {![file exists $table]} {
        error "mc: $table is missing, so signoff sim did not finish"
    }
    set heading [lindex [split [spice::read_text $table] \n] 0]
    if {$heading ne "row,where,value,unit,netlist"} {
        error "mc: $table does not begin with the heading of signoff's values table: $heading"
    }

    set held [llength [glob -nocomplain -directory [file join $folder $bench] -type d ${corner}_sample_*]]
    if {$held != $samples} {
        error "mc: [file join $folder $bench] holds $held samples at $corner, not $samples"
    }

    set result [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder $bench ${corner}_sample_$sample command.log]
        if {![file exists $log]} {
            error "mc: $log is missing"
        }
        set text [spice::read_text $log]
        foreach name $names {
            dict set result $sample $name [spread::figure_in $text $name "$bench sample $sample"]
        }
    }
    return $result
}

# the sample with the least value, the first of equals; samples without a value are passed over
proc mc::least {values} {
    set found {}
    dict for {sample value} $values {
        if {$value ne "" && ($found eq "" || $value < [lindex $found 1])} {
            set found [list $sample $value]
        }
    }
    if {$found eq ""} {
        error "mc: no sample gave a value"
    }
    return $found
}

# one figure of every sample that printed it
proc mc::column {figures name} {
    set values [dict create]
    dict for {sample named} $figures {
        if {[dict get $named $name] ne ""} {
            dict set values $sample [dict get $named $name]
        }
    }
    return $values
}

# the summary's lines, and whether every sample gave its figures and met both rows
proc mc::summary {selfbias ac samples least_margin least_gain} {
    set margins [mc::column $selfbias sat_margin_v]
    set gains [mc::column $ac gain_db]
    set lines {}
    set complete 1

    if {[dict size $margins]} {
        lassign [mc::least $margins] sample margin
        lappend lines [format "least sat_margin_v %.4g V at sample %d" $margin $sample]
    } else {
        lappend lines "least sat_margin_v none, no sample printed it"
        set complete 0
    }
    foreach name {gain_db gain_held_db} {
        if {[catch {spread::figures [mc::column $ac $name] $samples} spread]} {
            lappend lines "$name spread none, $spread"
            set complete 0
            continue
        }
        lappend lines [format "%s spread %.4g %% of the mean linear gain, %.4g dB at sample %d to %.4g dB at sample %d, mean %.4g dB" \
            $name [dict get $spread spread_pct] [dict get $spread min_db] [dict get $spread min_sample] \
            [dict get $spread max_db] [dict get $spread max_sample] [dict get $spread mean_db]]
    }

    # a sample fails on a missing figure or a missed row
    set counts [dict create "no selfbias figure" 0 "no ac figure" 0 \
        "sat_margin_v under $least_margin V" 0 "gain_db under $least_gain dB" 0]
    set failing 0
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set reasons {}
        if {![dict exists $margins $sample]} {
            lappend reasons "no selfbias figure"
        } elseif {[dict get $margins $sample] < $least_margin} {
            lappend reasons "sat_margin_v under $least_margin V"
        }
        if {![dict exists $gains $sample]} {
            lappend reasons "no ac figure"
        } elseif {[dict get $gains $sample] < $least_gain} {
            lappend reasons "gain_db under $least_gain dB"
        }
        foreach reason $reasons {
            dict incr counts $reason
        }
        if {[llength $reasons]} {
            incr failing
        }
    }
    lappend lines "failing samples $failing of $samples"
    dict for {reason count} $counts {
        lappend lines "  $reason: $count"
    }
    return [list $lines [expr {$complete && $failing == 0}]]
}

proc mc::run {arguments} {
    variable runs
    variable limits
    if {[llength $arguments] != 2 || ![string is integer -strict [lindex $arguments 0]]
        || [lindex $arguments 0] < 2} {
        error "usage: tclsh benches/mc_summary.tcl SAMPLES CORNER, with 2 samples or more"
    }
    lassign $arguments samples corner
    set least_margin [spec::limit $limits sat_margin min]
    set least_gain [spec::limit $limits gain min]
    set selfbias [mc::read_bench [file join $runs pixel_amp.sim.selfbias spec] selfbias $corner $samples \
        {sat_margin_v}]
    set ac [mc::read_bench [file join $runs pixel_amp.sim.ac spec] ac $corner $samples \
        {gain_db gain_held_db}]
    lassign [mc::summary $selfbias $ac $samples $least_margin $least_gain] lines met
    puts "$samples mismatch samples of selfbias and ac at $corner"
    puts [join $lines \n]
    return $met
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {mc::run $::argv} met]} {
        puts stderr $met
        exit 1
    }
    exit [expr {!$met}]
}
