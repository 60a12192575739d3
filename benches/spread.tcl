source [file join [file dirname [info script]] frame.tcl]

namespace eval spread {
    variable samples 40
    variable workers 2
    variable bench [file join $frame::root benches ac.tcl]

    # model sections that have a mismatch section beside them; the diode models have none
    variable mismatched {mos res cap hbt}
}

# the header of one mismatch sample, derived from the nominal header as signoff derives
# its own, so that sample N here is signoff's sample N of the ac bench
proc spread::sample_header {text seed} {
    variable mismatched
    set lines [split [string trimright $text \n] \n]
    set title [lindex $lines 0]
    if {![regexp {^\* (\S.*)$} $title -> where] || [string match "* sample *" $title]} {
        error "spread: the header does not begin with the plain corner line: $title"
    }
    set result [list "* $where sample $seed"]
    set sections 0
    set seeds 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.lib\s+(\S+)\s+(\S+)\s*$} $line -> path section]} {
            if {[string match *_mismatch $section]} {
                error "spread: the header already holds the mismatch section $section"
            }
            if {[regexp {^([a-z]+)_} $section -> kind] && $kind in $mismatched} {
                set line ".lib $path ${section}_mismatch"
                incr sections
            }
        } elseif {[regexp {^\.option\M} $line]} {
            set count [regsub {(^|\s)seed=1(\s|$)} $line "\\1seed=$seed\\2" line]
            if {$count == 0 && [regexp {(^|\s)seed=} $line]} {
                error "spread: the header is not the nominal one: $line"
            }
            incr seeds $count
        }
        lappend result $line
    }
    if {$sections == 0} {
        error "spread: the header loads no model section with a mismatch counterpart"
    }
    if {$seeds != 1} {
        error "spread: the header sets seed=1 $seeds times, not once"
    }
    return [join $result \n]\n
}

# one printed figure of a log, or nothing if it was not printed
proc spread::figure_in {text name where} {
    set found [regexp -all -inline -line "^$name = (.*)$" $text]
    if {![llength $found]} {
        return ""
    }
    if {[llength $found] > 2} {
        error "spread: $where printed $name [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp $measure::number $value] || [catch {expr {double($value)}} number]} {
        error "spread: $where printed a garbled $name: $value"
    }
    return $number
}

# one figure of every sample 1..count, from outcomes of sample -> {exit_code output}
proc spread::collect {outcomes name count} {
    set gains [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $outcomes $sample]} {
            error "spread: sample $sample was not run"
        }
        lassign [dict get $outcomes $sample] code text
        if {$code != 0} {
            error "spread: sample $sample failed: [lindex [split [string trim $text] \n] end]"
        }
        set value [spread::figure_in $text $name "sample $sample"]
        if {$value eq ""} {
            error "spread: sample $sample printed no $name"
        }
        dict set gains $sample $value
    }
    if {[dict size $outcomes] != $count} {
        error "spread: [dict size $outcomes] samples were run, not $count"
    }
    return $gains
}

# (max - min) / mean in percent over every sample, with mean, least and greatest.
# The row is about the two-stage gain |v(out2) / v(in)|, so the spread is taken on the
# linear gain 10^(dB / 20), and the mean in dB is that of the mean linear gain.
proc spread::figures {gains count} {
    if {[dict size $gains] != $count} {
        error "spread: [dict size $gains] samples gave a gain, not $count"
    }
    set sum 0.0
    set least ""
    set greatest ""
    dict for {sample decibels} $gains {
        if {![regexp $measure::number $decibels]} {
            error "spread: sample $sample has no gain: $decibels"
        }
        set linear [expr {10 ** ($decibels / 20.0)}]
        set sum [expr {$sum + $linear}]
        if {$least eq "" || $linear < [lindex $least 1]} {
            set least [list $sample $linear $decibels]
        }
        if {$greatest eq "" || $linear > [lindex $greatest 1]} {
            set greatest [list $sample $linear $decibels]
        }
    }
    set mean [expr {$sum / $count}]
    return [dict create \
        spread_pct [expr {100 * ([lindex $greatest 1] - [lindex $least 1]) / $mean}] \
        mean_db [expr {20 * log10($mean)}] \
        min_db [lindex $least 2] min_sample [lindex $least 0] \
        max_db [lindex $greatest 2] max_sample [lindex $greatest 0]]
}

# rms over the samples of each drawn kT/C value over the rms it was drawn with
proc spread::draw_ratio {draws targets count} {
    if {[dict size $draws] != $count || [dict size $targets] != $count} {
        error "spread: [dict size $draws] draws and [dict size $targets] targets, not $count"
    }
    set sum 0.0
    dict for {sample draw} $draws {
        set target [dict get $targets $sample]
        if {$target <= 0} {
            error "spread: sample $sample was drawn with an rms of $target"
        }
        set sum [expr {$sum + ($draw / $target) ** 2}]
    }
    return [expr {sqrt($sum / $count)}]
}

# every sample of the ac bench in a folder of its own, at most workers at a time;
# returns sample -> {exit_code output}
proc spread::run_samples {folder header count} {
    variable workers
    variable running 0
    variable outcomes [dict create]
    set pending {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set place [file join $folder sample_$sample]
        file delete -force $place
        file mkdir $place
        spice::write_text [file join $place header.spice] [spread::sample_header $header $sample]
        lappend pending $sample $place
    }
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $workers} {
            spread::launch {*}[lrange $pending 0 1]
            set pending [lrange $pending 2 end]
        }
        vwait [namespace current]::running
    }
    return $outcomes
}

proc spread::launch {sample place} {
    variable bench
    variable running
    variable output
    set settings [dict create SIGNOFF_HEADER [file join $place header.spice] SIGNOFF_DIR $place \
        SIGNOFF_SEED $sample OMP_NUM_THREADS 1]
    set command [list [info nameofexecutable] $bench 2> [file join $place ac.err]]
    set channel [spread::with_env $settings {open |$command r}]
    fconfigure $channel -blocking 0
    set output($sample) ""
    fileevent $channel readable [list spread::Read $sample $place $channel]
    incr running
}

# variables for one child, put back once it has started
proc spread::with_env {settings script} {
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
}

proc spread::Read {sample place channel} {
    variable output
    variable outcomes
    variable running
    append output($sample) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    spice::write_text [file join $place ac.log] $output($sample)
    set text $output($sample)
    if {$code != 0} {
        set text [string trim [spice::read_text [file join $place ac.err]]]
        if {$text eq ""} {
            set text $message
        }
    }
    dict set outcomes $sample [list $code $text]
    unset output($sample)
    incr running -1
}

proc spread::run {} {
    variable samples
    set folder [frame::env SIGNOFF_DIR]

    # the samples read the netlist themselves
    frame::env SIGNOFF_NETLIST
    set header [spice::read_text [frame::env SIGNOFF_HEADER]]
    set outcomes [spread::run_samples $folder $header $samples]

    set gains [spread::collect $outcomes gain_db $samples]
    set held [spread::collect $outcomes gain_held_db $samples]
    set loop [spread::figures $gains $samples]
    set open [spread::figures $held $samples]

    frame::figure gain_spread_pct [dict get $loop spread_pct]
    frame::figure gain_mean_db [dict get $loop mean_db]
    puts [format "gain_min_db = %.6g at seed %d" [dict get $loop min_db] [dict get $loop min_sample]]
    puts [format "gain_max_db = %.6g at seed %d" [dict get $loop max_db] [dict get $loop max_sample]]
    frame::figure gain_held_spread_pct [dict get $open spread_pct]
    frame::figure gain_held_mean_db [dict get $open mean_db]
    foreach node {vb1 vb2} {
        frame::figure ktc_${node}_ratio [spread::draw_ratio [spread::collect $outcomes ktc_${node}_uv $samples] \
            [spread::collect $outcomes ktc_${node}_rms_uv $samples] $samples]
    }
    dict for {sample decibels} $gains {
        puts [format "sample %d gain %.6g dB held %.6g dB" $sample $decibels [dict get $held $sample]]
    }
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {spread::run} message]} {
        puts stderr $message
        exit 1
    }
}
