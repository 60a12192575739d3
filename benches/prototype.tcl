source [file join [file dirname [info script]] frame.tcl]
source [file join [file dirname [info script]] charge.tcl]
namespace eval prototype {
    variable electron 1.602176634e-19
    variable inject_after 20e-6
    variable inject_width 10e-9
    variable count 100

    # the sizes of the paper's figure 3 cell before the hold was built, which the study
    # configuration also takes its netlist from
    variable paper_sizes [file join [file dirname [file dirname [file normalize [info script]]]] runs paper_cell pixel_amp.sizes]

    # timer bias of the array, a diode like the sinks fed by an ideal reference
    variable timer_bias {w 1.5 l 12 current 6e-9}

    # the study's attempts on the schematic: devices resized (W L in um), devices added
    # with their nets, and the bias clock switch and diode of each stage moved off VB
    # onto the node that the hold joins to VB
    variable attempts [dict create \
        1 {name lean resize {MIN1 {0.5 0.13}} add {} hold 0} \
        2 {name lean_cascoded_load resize {MIN1 {0.5 0.13} MLD1 {0.6 0.5}} hold 0 add {
            MCL1 nmos {OUT1 VCASN NL1 VSS} {2 0.5}
        } drains {MLD1 NL1} amplifiers {
            MIN1  pmos N1   IN    VDD
            MCAS1 pmos OUT1 VCASP N1
            MCL1  nmos OUT1 VCASN NL1
            MLD1  nmos NL1  VB1   VSS
            MIN2  nmos N2   IN2   VSS
            MCAS2 nmos OUT2 VCASN N2
            MLD2  pmos OUT2 VB2   VDD
        }} \
        3 {name hold resize {MIN1 {0.5 0.13}} hold 1 add {
            MHD1 pmos {VB1 H1 VX1 VDD} {0.15 0.13}
            MRT1 pmos {T1 PHI_C1_N VDD VDD} {0.15 0.13}
            MTS1 nmos {T1 VTIM VSS VSS} {1.5 12}
            CT1 cap {T1 VSS} {4.2 4.2}
            MTP1 pmos {H1 T1 VDD VDD} {0.15 0.5}
            MTN1 nmos {H1 T1 VSS VSS} {0.15 0.5}
            MHD2 nmos {VB2 H2 VX2 VSS} {0.15 0.13}
            MCP2 pmos {C2N PHI_C2 VDD VDD} {0.15 0.13}
            MCN2 nmos {C2N PHI_C2 VSS VSS} {0.15 0.13}
            MRT2 pmos {T2 C2N VDD VDD} {0.15 0.13}
            MTS2 nmos {T2 VTIM VSS VSS} {1.5 12}
            CT2 cap {T2 VSS} {4.2 4.2}
            MTP2 pmos {G2 T2 VDD VDD} {0.15 0.5}
            MTN2 nmos {G2 T2 VSS VSS} {0.15 0.5}
            MTP3 pmos {H2 G2 VDD VDD} {0.15 0.13}
            MTN3 nmos {H2 G2 VSS VSS} {0.15 0.13}
        }} \
        4 {name hold_nmos resize {MIN1 {0.5 0.13} MDIO2 {0.3 1.0}} hold 1 add {
            MHD1 nmos {VB1 H1N VX1 VSS} {0.15 1}
            MRT1 pmos {T1 PHI_C1_N VDD VDD} {0.15 0.13}
            MTS1 nmos {T1 VTIM VSS VSS} {1.5 12}
            CT1 cap {T1 VSS} {4.2 4.2}
            MTP1 pmos {H1 T1 VDD VDD} {0.15 0.5}
            MTN1 nmos {H1 T1 VSS VSS} {0.15 0.5}
            MTP4 pmos {H1N H1 VDD VDD} {0.15 0.13}
            MTN4 nmos {H1N H1 VSS VSS} {0.15 0.13}
            MHD2 nmos {VB2 H2 VX2 VSS} {0.15 1}
            MCP2 pmos {C2N PHI_C2 VDD VDD} {0.15 0.13}
            MCN2 nmos {C2N PHI_C2 VSS VSS} {0.15 0.13}
            MRT2 pmos {T2 C2N VDD VDD} {0.15 0.13}
            MTS2 nmos {T2 VTIM VSS VSS} {0.5 12}
            CT2 cap {T2 VSS} {4.2 4.2}
            MTP2 pmos {G2 T2 VDD VDD} {0.15 0.5}
            MTN2 nmos {G2 T2 VSS VSS} {0.15 0.5}
            MTP3 pmos {H2 G2 VDD VDD} {0.15 0.13}
            MTN3 nmos {H2 G2 VSS VSS} {0.15 0.13}
        }}]
}

proc prototype::attempt {number} {
    variable attempts
    if {![dict exists $attempts $number]} {
        error "prototype: no attempt '$number'; the attempts are [dict keys $attempts]"
    }
    return [dict get $attempts $number]
}

# the pixel_amp subcircuit of a schematic netlist, rewritten for one attempt
proc prototype::variant {lines attempt} {
    set resize [dict get $attempt resize]
    set drains [expr {[dict exists $attempt drains] ? [dict get $attempt drains] : {}}]
    set hold [dict get $attempt hold]
    set moved {XMSW1 VB1 VX1 XMDIO1 VB1 VX1 XMSW2 VB2 VX2 XMDIO2 VB2 VX2}
    set found {}
    set out {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT" && [string equal -nocase [lindex $words 1] pixel_amp]} {
            set inside 1
            lappend out "$line[expr {$hold ? " VTIM" : ""}]"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .ENDS* $first]} {
            foreach {name type nets size} [dict get $attempt add] {
                lappend out [prototype::device_line $name $type $nets $size]
            }
            lappend out $line
            set inside 0
            continue
        }
        set device [string range $first 1 end]
        if {[dict exists $resize $device]} {
            lassign [dict get $resize $device] w l
            regsub {w=\S+} $line "w=${w}u" line
            regsub {l=\S+} $line "l=${l}u" line
            lappend found $device
        }
        if {[dict exists $drains $device]} {
            set words [regexp -all -inline {\S+} $line]
            lset words 1 [dict get $drains $device]
            set line [join $words]
        }
        if {$hold} {
            foreach {instance from to} $moved {
                if {$first eq $instance} {
                    set words [regexp -all -inline {\S+} $line]
                    set words [lmap word $words {expr {$word eq $from ? $to : $word}}]
                    set line [join $words]
                }
            }
        }
        lappend out $line
    }
    foreach device [dict keys $resize] {
        if {$device ni $found} {
            error "prototype: the netlist has no $device to resize"
        }
    }
    return $out
}

proc prototype::device_line {name type nets size} {
    lassign $size w l
    if {$type eq "cap"} {
        return "X$name [join $nets] cap_cmim w=${w}u l=${l}u m=1"
    }
    if {$type ni {nmos pmos} || [llength $nets] != 4} {
        error "prototype: $name needs nmos, pmos or cap and four nets, not '$type' with '$nets'"
    }
    return "X$name [join $nets] sg13_lv_$type w=${w}u l=${l}u ng=1 m=1"
}

# first time after from at which the values pass the level going up (rise) or down
proc prototype::crossing {times values from level direction} {
    if {$direction ni {rise fall}} {
        error "prototype: a crossing rises or falls, not '$direction'"
    }
    set previous {}
    foreach t $times value $values {
        if {$t < $from} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($direction eq "rise" && $v0 < $level && $value >= $level) ||
                ($direction eq "fall" && $v0 > $level && $value <= $level)} {
                return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $t $value]
    }
    error "prototype: the waveform does not $direction through $level after $from s"
}

# the gate net of each stage's hold and the sense in which it opens the hold
proc prototype::hold_gates {attempt} {
    set gates {}
    foreach {name type nets size} [dict get $attempt add] {
        if {$name in {MHD1 MHD2}} {
            lappend gates $name [lindex $nets 1] [expr {$type eq "nmos" ? "fall" : "rise"}]
        }
    }
    return $gates
}

proc prototype::read_lines {path} {
    if {![file readable $path]} {
        error "prototype: cannot read netlist $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# the input replica follows MIN1's new size, so VRST still sets about the reference current
proc prototype::replica {lines attempt} {
    set resize [dict get $attempt resize]
    if {![dict exists $resize MIN1]} {
        return $lines
    }
    lassign [dict get $resize MIN1] w l
    return [lmap line $lines {
        expr {[string match {.param w_min1=*} $line] ? ".param w_min1=${w}u l_min1=${l}u m_min1=1" : $line}
    }]
}

proc prototype::run {} {
    variable electron
    variable inject_after
    variable inject_width
    variable count
    variable timer_bias
    set number [frame::farads [frame::env SIGNOFF_ATTEMPT]]
    if {$number eq "" || $number != round($number)} {
        error "prototype: the attempt '$::env(SIGNOFF_ATTEMPT)' is not a whole number"
    }
    set number [expr {round($number)}]
    set attempt [prototype::attempt $number]
    frame::check_gap
    set folder [frame::env SIGNOFF_DIR]
    set netlist [file join $folder variant.spice]
    frame::write $netlist [prototype::variant [prototype::read_lines [frame::env SIGNOFF_NETLIST]] $attempt]
    set cell [frame::read_cell $netlist pixel_amp]
    set ::env(SIGNOFF_NETLIST) $netlist
    set frame::sizes_path $prototype::paper_sizes
    set frame::timer_from_sizes 0

    set edges [frame::edges]
    set end [dict get $edges end]
    set c2_fall [dict get $edges c2_fall]
    set inject [expr {$c2_fall + $inject_after}]
    set read [expr {$inject + $inject_width + 1e-6}]
    set lines [prototype::replica [frame::deck_head "* pixel_amp selfbias study prototype" $cell [list "" _$count]] $attempt]
    if {[dict get $attempt hold]} {
        lappend lines "XTIMER vtim vtim 0 0 sg13_lv_nmos w=[dict get $timer_bias w]u\
            l=[dict get $timer_bias l]u ng=1 m=1"
        lappend lines "ITIMER vdd_bias vtim [dict get $timer_bias current]"
    }
    set current [expr {$count * $electron / $inject_width}]
    lappend lines "IINJ in_$count 0 pulse(0 $current $inject 1n 1n [expr {$inject_width - 1e-9}] 1)"

    if {[dict exists $attempt amplifiers]} {
        set frame::amplifiers [dict get $attempt amplifiers]
    }
    set amplifiers [frame::find_amplifiers $cell]
    set vectors {v(in) v(out1) v(out2) i(vcell) v(vb1) v(vb2)}
    lappend vectors v(out2_$count)
    foreach {name gate direction} [prototype::hold_gates $attempt] {
        lappend vectors v(xdut.[string tolower $gate])
    }
    dict for {device instances} $amplifiers {
        set type [frame::amplifier_type $device]
        foreach instance $instances {
            lappend vectors [frame::psp_vector $instance $type vds] [frame::psp_vector $instance $type vdss]
        }
    }
    set data [frame::transient [file join $folder prototype.spice] $lines $vectors]
    set times [measure::column $data time]
    set out2 [measure::column $data v(out2)]
    set final [measure::value_at $times $out2 $end]
    set settle [measure::settle_time $times $out2 $c2_fall $final 5e-3]
    set difference [lmap a [measure::column $data v(out2_$count)] b $out2 {expr {$a - $b}}]
    set gains [dict merge \
        [charge::gains [list $count] [list [measure::value_at $times $difference $read]] 1us] \
        [charge::gains [list $count] [list [measure::value_at $times $difference $end]] end]]

    set margins [dict create]
    dict for {device instances} $amplifiers {
        set type [frame::amplifier_type $device]
        set least {}
        foreach instance $instances {
            set margin [lmap a [measure::column $data [frame::psp_vector $instance $type vds]] \
                b [measure::column $data [frame::psp_vector $instance $type vdss]] {expr {$a - $b}}]
            set value [measure::least_over $times $margin [expr {$c2_fall + 2e-6}] $end]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        dict set margins $device $least
    }
    lassign [measure::worst_device $margins] worst margin
    set idd [expr {-[measure::mean_over $times [measure::column $data i(vcell)] [expr {$end - 10e-6}] $end]}]

    frame::figure attempt $number
    frame::figure sat_margin_v $margin
    frame::figure settle_us [expr {$settle * 1e6}]
    frame::figure gain_1us_mv_per_e [dict get $gains ${count}e_1us]
    frame::figure gain_end_mv_per_e [dict get $gains ${count}e_end]
    frame::figure out2_start_v [measure::value_at $times $out2 [expr {$c2_fall + 2e-6}]]
    frame::figure out2_end_v $final
    # both cells share the supply source, so each draws half
    frame::figure idd_ua [expr {$idd / 2 * 1e6}]

    # hold edges from each stage's own clock release, at half the supply
    set half [expr {[frame::env SIGNOFF_VDD] / 2.0}]
    set releases [dict create MHD1 [dict get $edges c1_release] MHD2 $c2_fall]
    foreach {name gate direction} [prototype::hold_gates $attempt] {
        set from [dict get $releases $name]
        set edge [prototype::crossing $times [measure::column $data v(xdut.[string tolower $gate])] \
            $from $half $direction]
        frame::figure [string tolower $name]_open_us [expr {($edge - $from) * 1e6}]
    }
    puts "worst device: $worst, attempt [dict get $attempt name]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {prototype::run} message]} {
        puts stderr $message
        exit 1
    }
}
