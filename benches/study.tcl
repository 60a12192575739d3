source [file join [file dirname [info script]] charge.tcl]

namespace eval study {
    variable benches {selfbias charge ac noise hold}
    variable corners {tt ss_hot ff_cold}
    variable balances {0 10p 30p 100p 300p 1n 3n 10n}

    # the sizer's table corner for each locked corner
    variable sizer_corners {tt tt.27 ss_hot ss.125 ff_cold ff.-40}

    # predicted and measured loop time constants may differ by this factor either way
    variable tau_factor 2.0

    # figures carried into the study table, by bench
    variable carried {
        selfbias {settle_us settle_from_c1_us sat_margin_v out1_drift_mv in_drift_mv final_out1_v final_out2_v}
        charge {hold_us}
        ac {gain_db gain_held_db f_low_hz}
        noise {input_noise_e in_gross_fa in_net_fa}
        hold {hold1_tau_us hold2_tau_us diode1_read_mv diode2_read_mv diode1_end_mv diode2_end_mv
            balance1_pa balance2_pa}
    }
}

# the figures of one signoff sim run, from its lines "BENCH CORNER balance=V[ vdd=X]: a=1, b=2";
# runs at another supply keep only the supply current, which the supply row reads at 1.32 V
proc study::parse {bench text} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+) (balance=\\S+(?: \[a-z_\]+=\\S+)*): (.*)\$" $line -> corner at figures]} {
            continue
        }
        set keys [dict create]
        foreach pair [split $at " "] {
            lassign [split $pair =] key value
            dict set keys $key $value
        }
        set balance [frame::farads [dict get $keys balance]]
        if {$balance eq ""} {
            error "study: $bench $corner: balance '[dict get $keys balance]' is not a number"
        }
        set values [dict create]
        foreach pair [regexp -all -inline {[^,]+} $figures] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
                error "study: $bench $corner $at: cannot read '[string trim $pair]'"
            }
            dict set values $name $value
        }
        set key [list $corner [format %.6g $balance]]
        if {[dict size $keys] == 1} {
            if {[dict exists $runs $key main]} {
                error "study: $bench $corner $at is printed twice"
            }
            dict set runs $key main $values
        } elseif {[dict keys $keys] eq {balance vdd} && [dict exists $values idd_ua]} {
            dict set runs $key idd_[dict get $keys vdd] [dict get $values idd_ua]
        }
    }
    return $runs
}

# the least of the readings whose names match, with the name that gave it
proc study::least {values pattern} {
    set least {}
    foreach name [lsort [dict keys $values]] {
        if {[string match $pattern $name] && (![llength $least] || [dict get $values $name] < [lindex $least 1])} {
            set least [list $name [dict get $values $name]]
        }
    }
    if {![llength $least]} {
        error "study: no figure matches $pattern"
    }
    return $least
}

# measured over predicted, and whether it lies within the factor either way
proc study::compare {measured predicted factor} {
    if {$measured eq "Inf" && $predicted eq "Inf"} {
        return [list 1.0 1]
    }
    if {$measured eq "Inf" || $predicted eq "Inf"} {
        return [list Inf 0]
    }
    if {$measured <= 0 || $predicted <= 0} {
        error "study: time constants must be above zero, not $measured and $predicted"
    }
    set ratio [expr {double($measured) / $predicted}]
    return [list $ratio [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]]
}

# the sizer's regime and time constants at the delivered balance currents, by node
proc study::predict {corner balance1 balance2 after {sizes ""} {spec ""}} {
    variable sizer_corners
    if {![dict exists $sizer_corners $corner]} {
        error "study: the sizer has no table corner for $corner"
    }
    set table_corner [dict get $sizer_corners $corner]
    if {$sizes eq ""} {
        set sizes [file join $frame::root design pixel_amp.sizes]
    }
    set options {}
    if {$spec ne ""} {
        set options [list --spec $spec]
    }
    set text [exec tclsh [file join $frame::root bin kaypixelsizer] balance $sizes {*}$options \
        --vb1 $balance1 --vb2 $balance2 --after $after]
    set lines [split [string trim $text] \n]
    set names [split [lindex $lines 0] \t]
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $names value [split $line \t] {
            dict set row $name $value
        }
        if {[dict get $row corner] eq $table_corner} {
            dict set found [dict get $row node] $row
        }
    }
    foreach node {vb1 vb2} {
        if {![dict exists $found $node]} {
            error "study: the sizer printed no $node row at $corner"
        }
    }
    return $found
}

proc study::sim {bench corners balances log} {
    set command [list signoff sim signoff/pixel_amp.toml $bench --samples 0 \
        --at balance=[join $balances ,]]
    if {[llength $corners] == 1} {
        lappend command --corner [lindex $corners 0]
    }
    set status [catch {exec {*}$command 2>@1} text]
    spice::write_text $log $text\n

    # signoff sim exits non-zero while a row is missed, so the runs are judged one by one
    return $text
}

# one row of the study table from the five benches' figures at one corner and balance
proc study::row {corner balance runs} {
    variable carried
    set row [dict create corner $corner balance_a $balance]
    set key [list $corner [format %.6g $balance]]
    dict for {bench names} $carried {
        if {![dict exists $runs $bench $key main]} {
            error "study: bench $bench printed nothing at $corner with a balance of $balance A"
        }
        set values [dict get $runs $bench $key main]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "study: bench $bench printed no $name at $corner with a balance of $balance A"
            }
            dict set row $name [dict get $values $name]
        }
    }
    set charge [dict get $runs charge $key main]
    dict set row gain_1us_mv_per_e [lindex [study::least $charge gain_*_1us_mv_per_e] 1]
    dict set row gain_end_mv_per_e [lindex [study::least $charge gain_*_end_mv_per_e] 1]
    dict set row charge_gain_mv_per_e [dict get $charge gain_mv_per_e]
    if {![dict exists $runs selfbias $key idd_1.32]} {
        error "study: no supply current at 1.32 V at $corner with a balance of $balance A"
    }
    dict set row idd_ua [dict get $runs selfbias $key idd_1.32]

    return [study::taus $row $corner]
}

# the sizer's loop time constants at the currents the mirrors delivered, at the hold
# bench's reading, against the hold bench's
proc study::taus {row corner {sizes ""} {spec ""}} {
    variable tau_factor
    set after [expr {$charge::inject_after + $charge::read_after}]
    set predicted [study::predict $corner [expr {[dict get $row balance1_pa] * 1e-12}] \
        [expr {[dict get $row balance2_pa] * 1e-12}] $after $sizes $spec]
    foreach stage {1 2} {
        # a step at OUT2 is seen through the column load's pole as well as the loop
        set sizer [dict get $predicted vb$stage]
        set tau [dict get $sizer tau_after_s]
        set tau_us [expr {$tau eq "Inf" ? "Inf" : ($tau + [dict get $sizer pole_s]) * 1e6}]
        lassign [study::compare [dict get $row hold${stage}_tau_us] $tau_us $tau_factor] ratio inside
        dict set row regime${stage} [dict get $sizer regime]
        dict set row tau${stage}_predicted_us $tau_us
        dict set row tau${stage}_ratio $ratio
        dict set row tau${stage}_within [expr {$inside ? "yes" : "no"}]
    }
    return $row
}

# a path inside the project as the plot's comment should name it
proc study::relative {path} {
    set path [file normalize $path]
    set root [file normalize $frame::root]/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

proc study::number {value} {
    if {[string is double -strict $value] && $value ne "Inf"} {
        return [format %.4g $value]
    }
    return $value
}

proc study::write_table {path rows command} {
    set names [dict keys [lindex $rows 0]]
    lappend lines "# written by benches/study.tcl on the extracted cell; rerun it rather than editing this file"
    lappend lines "# $command"
    lappend lines [join $names \t]
    foreach row $rows {
        lappend lines [join [lmap name $names {study::number [dict get $row $name]}] \t]
    }
    spice::write_text $path.tmp [join $lines \n]\n
    file rename -force $path.tmp $path
}

# the columns of a study table by row, from its header line on
proc study::read_table {path} {
    if {![file readable $path]} {
        error "study: cannot read $path"
    }
    set names {}
    set rows {}
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {![llength $names]} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "study: $path:$number: expected [llength $names] fields, found [llength $fields]"
        }
        set row [dict create]
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "study: $path holds no rows"
    }
    return $rows
}

# the time constants of a study table's hold runs against the sizer of today's tables,
# for the cell that the table was run on
proc study::restate {path sizes spec out} {
    set kept {corner balance_a balance1_pa balance2_pa hold1_tau_us hold2_tau_us}
    set rows {}
    set inside 0
    foreach row [study::read_table $path] {
        foreach name $kept {
            if {![dict exists $row $name]} {
                error "study: $path has no column $name"
            }
        }
        foreach name {balance1_pa balance2_pa} {
            if {![string is double -strict [dict get $row $name]]} {
                error "study: $path: $name is not a number: [dict get $row $name]"
            }
        }
        set columns [concat $kept {regime1 tau1_predicted_us tau1_ratio tau1_within regime2 tau2_predicted_us\
            tau2_ratio tau2_within}]
        set result [dict filter [study::taus $row [dict get $row corner] $sizes $spec] script {name value} {
            expr {$name in $columns}
        }]
        foreach stage {1 2} {
            incr inside [expr {[dict get $result tau${stage}_within] eq "yes"}]
        }
        lappend rows $result
    }
    study::write_table $out $rows "tclsh benches/study.tcl --restate [study::relative $path]\
        --sizes [study::relative $sizes] --spec [study::relative $spec] --out [study::relative $out]"
    return [list $inside [expr {2 * [llength $rows]}]]
}

proc study::run {arguments} {
    variable benches
    variable corners
    variable balances
    set out [file join $frame::root runs selfbias_study.tsv]
    set plot [file join $frame::root doc selfbias_tradeoff.svg]
    set folder [file join $frame::root build study]
    set restate ""
    set sizes ""
    set spec ""
    foreach {option value} $arguments {
        switch -- $option {
            --corners {set corners $value}
            --balances {set balances $value}
            --out {set out $value}
            --plot {set plot $value}
            --restate {set restate $value}
            --sizes {set sizes $value}
            --spec {set spec $value}
            default {error "study: unknown option $option"}
        }
    }
    if {$restate ne ""} {
        if {$sizes eq "" || $spec eq ""} {
            error "study: --restate needs the --sizes and --spec of the cell the table was run on"
        }
        lassign [study::restate $restate $sizes $spec $out] inside count
        puts "study: $inside of $count time constants within a factor of [format %g $study::tau_factor]; wrote $out"
        return
    }
    file mkdir $folder
    set runs [dict create]
    foreach bench $benches {
        puts "study: $bench at [join $corners {, }] for balances [join $balances {, }]"
        set text [study::sim $bench $corners $balances [file join $folder $bench.log]]
        dict set runs $bench [study::parse $bench $text]
    }
    set rows {}
    foreach corner $corners {
        foreach word $balances {
            set balance [frame::farads $word]
            if {$balance eq ""} {
                error "study: balance $word is not a current"
            }
            set row [study::row $corner $balance $runs]
            lappend rows $row
            puts [format "%-8s %-6s settle %8.3g us, gain at the frame end %8.3g mV/e, hold tau %s/%s us\
                against %s/%s us predicted (%s, %s)" $corner $word [dict get $row settle_us] \
                [dict get $row gain_end_mv_per_e] [study::number [dict get $row hold1_tau_us]] \
                [study::number [dict get $row hold2_tau_us]] [study::number [dict get $row tau1_predicted_us]] \
                [study::number [dict get $row tau2_predicted_us]] [dict get $row regime1] [dict get $row regime2]]
        }
    }
    study::write_table $out $rows "tclsh benches/study.tcl --corners {$corners} --balances {$balances}"
    frame::in_folder $frame::root {
        exec tclsh doc/tradeoff_plot.tcl [study::relative $out] signoff/pixel_amp.limits.toml [study::relative $plot]
    }
    puts "study: wrote $out and $plot"
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {study::run $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
