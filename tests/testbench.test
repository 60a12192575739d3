package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set env_names [array names ::env]
foreach bench {selfbias ac charge noise supply} {
    source [file join $root benches $bench.tcl]
}

set folder [file join $root build unit testbench]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::root tests cases $name]
}

# the kT/C draw depends on the deck's random state, which may differ between the bench's
# deck and the testbench's, so both sides run without a draw, the bench through this
# ktc_noise and the testbench with its totals and rms params set to zero
rename frame::ktc_noise frame::ktc_noise_of_bench
proc frame::ktc_noise {folder cell} {
    return {vb1 {total 0 frozen 0 parts {}} vb2 {total 0 frozen 0 parts {}}}
}

# allowed difference by unit, a share of the bench's value or the floor where that is larger,
# from the first suffix that the name ends in
set tolerances {
    _mv_per_e {0.01 1e-4}
    _uv_per_e {0.01 0.1}
    _db {0 0.2}
    _khz {0.01 0.01}
    _hz {0.01 0.01}
    _us {0.01 0.1}
    _ua {0.01 0.01}
    _fa {0.01 1}
    _uv {0.01 0.5}
    _mv {0.01 0.5}
    _v {0.01 5e-4}
    _e {0.01 0.01}
    step_gain {0.01 1}
}

# figures that a bench prints and its testbench does not
set left_out {
    charge {c_in_out2_af c_in_out1_af c_in_n2_af}
}

proc tolerance {name value} {
    foreach {suffix rule} $::tolerances {
        if {[string match *$suffix $name]} {
            lassign $rule share floor
            return [expr {max($share * abs($value), $floor)}]
        }
    }
    error "testbench: no tolerance for the unit of $name"
}

# each named figure's value from the "name = value" lines of a run's output
proc figures {text names what} {
    set values [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {![llength $lines]} {
            error "testbench: $what prints no $name"
        }
        if {[llength $lines] > 2} {
            error "testbench: $what prints $name more than once"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp $measure::number $value]} {
            error "testbench: $what prints $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# names of the figures that a testbench deck echoes, and that a bench prints
proc echoed {deck} {
    return [lmap {line name} [regexp -all -inline -line {^\s*echo "(\w+) = \$&} $deck] {set name}]
}

proc printed_names {text} {
    return [lmap {line name} [regexp -all -inline -line {^(\w+) = } $text] {set name}]
}

# rows of name, bench value, testbench value, difference and allowed difference
proc compare {bench testbench} {
    set rows {}
    dict for {name value} $bench {
        set other [dict get $testbench $name]
        lappend rows [list $name $value $other [expr {$other - $value}] [tolerance $name $value]]
    }
    return $rows
}

proc outside {rows} {
    set names {}
    foreach row $rows {
        lassign $row name value other difference allowed
        if {abs($difference) > $allowed} {
            lappend names $name
        }
    }
    return $names
}

# stdout while a script runs
namespace eval capture {
    variable text ""
}

proc capture::transform {command handle args} {
    variable text
    switch -- $command {
        initialize {
            return {initialize finalize write}
        }
        write {
            append text [lindex $args 0]
        }
    }
    return ""
}

proc printed {script} {
    set capture::text ""
    flush stdout
    chan push stdout capture::transform
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return $capture::text
}

# the kit's mismatch sections for one sample, as signoff's header draws it
proc mismatch_header {folder seed} {
    set models [file join [sweep::kit_root ihp-sg13g2] libs.tech ngspice models]
    lappend lines "* tt sample $seed"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_typ_mismatch"
    lappend lines ".option seed=$seed reltol=1e-4 gmin=1e-15"
    lappend lines ".temp 27"
    lappend lines ".param vdd=1.2"
    spice::write_text [file join $folder header.spice] [join $lines \n]\n
}

# the command bench at tt on the schematic netlist, once per bench and models
proc bench_run {bench {sample {}}} {
    global root folder
    set key [expr {$sample eq "" ? $bench : "${bench}_sample$sample"}]
    if {[info exists ::bench_output($key)]} {
        return $::bench_output($key)
    }
    set netlist [file join $root build pixel_amp.spice]
    if {![file readable $netlist]} {
        error "testbench: no $netlist; run make netlist"
    }
    set place [file join $folder bench_$key]
    file delete -force $place
    frame::outside_signoff $place $netlist
    if {$sample ne ""} {
        mismatch_header $place $sample
    }
    set ::bench_output($key) [printed {frame::in_folder $place [list ${bench}::run]}]
    return $::bench_output($key)
}

proc read_deck {name} {
    set path [file join $::root build testbenches tb_$name.spice]
    if {![file readable $path]} {
        error "testbench: no $path; run make testbenches"
    }
    return [spice::read_text $path]
}

# a copy of the netlisted deck, run in its own folder, with each change a pattern and its
# replacement that must match once
proc testbench_run {label name changes} {
    global folder
    set deck [read_deck $name]
    lappend changes {(?n)^(\.param vb1_noise=)\S+ (vb2_noise=)\S+$} {\10 \20}
    lappend changes {(?n)^(\.param ktc_vb1_rms=)\S+ (ktc_vb2_rms=)\S+$} {\10 \20}
    foreach {pattern replacement} $changes {
        if {[regsub -all $pattern $deck $replacement deck] != 1} {
            error "testbench: tb_$name.spice has not one match of $pattern"
        }
    }
    set place [file join $folder $label]
    file delete -force $place
    file mkdir $place
    spice::write_text [file join $place tb_$name.spice] $deck
    spice::write_text [file join $place .spiceinit] [sweep::spiceinit ihp-sg13g2]
    set ::env(OMP_NUM_THREADS) 1
    return [list $deck [frame::in_folder $place [list frame::ngspice tb_$name.spice]]]
}

# both runs' figures side by side, with the differences written to the unit folder
proc compared {label name bench {sample {}} {changes {}}} {
    lassign [testbench_run $label $name $changes] deck log
    set output [bench_run $bench $sample]
    set names [echoed $deck]
    set extra {}
    foreach printed [printed_names $output] {
        if {$printed ni $names && !([dict exists $::left_out $bench] && $printed in [dict get $::left_out $bench])} {
            lappend extra $printed
        }
    }
    if {[llength $extra]} {
        error "testbench: tb_$name prints no [join $extra {, }]"
    }
    set rows [compare [figures $output $names "the $bench bench"] [figures $log $names tb_$name]]
    set channel [open [file join $::folder $label.differences] w]
    foreach row $rows {
        lassign $row name value other difference allowed
        puts $channel [format "%s\t%s\t%s\t%.4g\t%.4g" $name $value $other $difference $allowed]
    }
    close $channel
    return $rows
}

# reading figures
test figures-read {} -body {
    figures [spice::read_text [case testbench_log.out]] {out2_step_mv out2_drift_mv} tb_supply
} -result {out2_step_mv -754.415 out2_drift_mv 9.0698}

test figures-meas-line-is-not-a-figure {meas pads its lines, echo does not} -body {
    figures [spice::read_text [case testbench_log.out]] {out2_before} tb_supply
} -returnCodes error -result {testbench: tb_supply prints no out2_before}

test figures-missing {} -body {
    figures [spice::read_text [case testbench_log_missing.out]] {out2_step_mv out2_peak_mv} tb_supply
} -returnCodes error -result {testbench: tb_supply prints no out2_peak_mv}

test figures-garbled {} -body {
    figures [spice::read_text [case testbench_log_garbled.out]] {out2_peak_mv} tb_supply
} -returnCodes error -result {testbench: tb_supply prints out2_peak_mv as '', not a number}

test figures-twice {} -body {
    figures [spice::read_text [case testbench_log_twice.out]] {out2_drift_mv} tb_supply
} -returnCodes error -result {testbench: tb_supply prints out2_drift_mv more than once}

# tolerances
test tolerance-share {} -body {
    format %.4g [tolerance settle_us 71.7]
} -result 0.717

test tolerance-floor {} -body {
    list [tolerance out1_drift_mv 8.0] [tolerance gain_50e_end_mv_per_e 0.003] [tolerance gain_db 61.5]
} -result {0.5 0.0001 0.2}

test tolerance-unknown-unit {} -body {
    tolerance c_in_out2_af 0
} -returnCodes error -result {testbench: no tolerance for the unit of c_in_out2_af}

test compare-outside {} -body {
    outside [compare {gain_db 61.5 settle_us 71.7} {gain_db 61.75 settle_us 72.3}]
} -result gain_db

test compare-missing-figure {} -body {
    compare {gain_db 61.5 settle_us 71.7} {gain_db 61.5}
} -returnCodes error -match glob -result {*settle_us*}

# the testbenches' frame against the benches'
proc deck_params {deck} {
    set values [dict create]
    foreach {line pairs} [regexp -all -inline -line {^\.param (.*)$} $deck] {
        foreach {pair name value} [regexp -all -inline {(\w+)=(\S+)} $pairs] {
            dict set values $name $value
        }
    }
    return $values
}

test params-follow-frame {clock sequence, kT/C window and C_str} -body {
    set off {}
    set spec [spec::load [file join $root design pixel_amp.spec]]
    set expected [dict merge [dict create ktc_width $frame::ktc_width c_str [dict get $spec c_str]] \
        [dict map {name value} $frame::timing {set value}]]
    foreach name {selfbias ac charge noise supply spread} {
        set params [deck_params [read_deck $name]]
        foreach {param source} {t_reset reset t_c1 c1 t_pulse pulse t_gap gap t_frame frame t_edge edge
                ktc_width ktc_width c_str c_str} {
            set value [frame::farads [dict get $params $param]]
            if {$value eq "" || abs($value - [dict get $expected $source]) > 1e-9 * abs($value)} {
                lappend off "tb_$name $param [dict get $params $param]"
            }
        }
    }
    set off
} -result {}

# the node totals against the noise bench's totals, and the rms params of the draws against
# its frozen parts, each within 1 %
proc ktc_params_off {name params rms} {
    set off {}
    foreach node {vb1 vb2} {
        foreach {param part} [list ${node}_noise total ktc_${node}_rms frozen] {
            if {![dict exists $params $param]} {
                error "testbench: tb_$name has no $param"
            }
            set value [frame::farads [dict get $params $param]]
            if {$value eq ""} {
                error "testbench: tb_$name gives $param as '[dict get $params $param]', not a number"
            }
            set expected [dict get $rms $node $part]
            if {abs($value - $expected) > 0.01 * $expected} {
                lappend off "tb_$name $param $value, the noise bench $expected"
            }
        }
    }
    return $off
}

set ktc_example {vb1 {total 100e-6 frozen 10e-6 parts {}} vb2 {total 400e-6 frozen 40e-6 parts {}}}

test ktc-params-inside {} -body {
    ktc_params_off selfbias {vb1_noise 100.99u vb2_noise 396.04u ktc_vb1_rms 9.901u ktc_vb2_rms 40.396u} \
        $ktc_example
} -result {}

test ktc-params-just-past {a total just above and a frozen part just below} -body {
    set off [ktc_params_off selfbias {vb1_noise 101.01u vb2_noise 400u ktc_vb1_rms 10u ktc_vb2_rms 39.596u} \
        $ktc_example]
    lmap line $off {lindex $line 1}
} -result {vb1_noise ktc_vb2_rms}

test ktc-params-missing {} -body {
    ktc_params_off ac {vb1_noise 100u vb2_noise 400u ktc_vb1_rms 10u} $ktc_example
} -returnCodes error -result {testbench: tb_ac has no ktc_vb2_rms}

test ktc-params-garbled {} -body {
    ktc_params_off ac {vb1_noise 100u vb2_noise 4o0u ktc_vb1_rms 10u ktc_vb2_rms 40u} $ktc_example
} -returnCodes error -result {testbench: tb_ac gives vb2_noise as '4o0u', not a number}

test ktc-rms-follows-noise-bench {the totals and rms params are the noise bench's at tt on the schematic} -body {
    set netlist [file join $root build pixel_amp.spice]
    set place [file join $folder ktc_noise]
    file delete -force $place
    frame::outside_signoff $place $netlist
    set rms [frame::in_folder $place {frame::ktc_noise_of_bench $place [frame::read_cell $netlist pixel_amp]}]
    set off {}
    foreach name {selfbias ac charge noise supply spread} {
        lappend off {*}[ktc_params_off $name [deck_params [read_deck $name]] $rms]
    }
    set off
} -result {}

# each testbench at tt against its bench, both on the schematic
test selfbias-agrees {} -body {
    outside [compared tb_selfbias selfbias selfbias]
} -result {}

test ac-agrees {} -body {
    outside [compared tb_ac ac ac]
} -result {}

test charge-agrees {} -body {
    outside [compared tb_charge charge charge]
} -result {}

test noise-agrees {} -body {
    outside [compared tb_noise noise noise]
} -result {}

test supply-agrees {} -body {
    outside [compared tb_supply supply supply]
} -result {}

test spread-agrees {sample 1 of the mismatch draw, the same in both decks} -body {
    outside [compared tb_spread spread ac 1]
} -result {}

test planted-input-capacitance {a CIN of 72 fF lowers the charge gain} -body {
    set missed [outside [compared tb_noise_planted noise noise {} {{(?n)^(CIN in 0 )36f} {\172f}}]]
    list [expr {"noise_gain_mv_per_e" in $missed}] [expr {"input_noise_e" in $missed}]
} -result {1 1}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR OMP_NUM_THREADS} {
    if {$name ni $env_names} {
        unset -nocomplain ::env($name)
    }
}

cleanupTests
