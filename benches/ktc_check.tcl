source [file join [file dirname [info script]] frame.tcl]

namespace eval ktc_check {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# the kT/C deck cut after the VB1 summary, with the diode's operating point at that bias
# and the gain from VB1 to OUT1 with the loop in place. The gain is read with a current
# into VB1 and every other source's ac set to zero, because with VB1 held directly the
# diode no longer closes the loop and the 1 V ac of IN's hold reaches OUT1 too.
proc ktc_check::deck {folder cell} {
    set deck [frame::ktc_deck $folder $cell]
    set lines [split [string trimright [spice::read_text $deck] \n] \n]
    set end [lsearch -exact $lines {echo "ktc vb1 end"}]
    if {$end < 0} {
        error "ktc_check: the kT/C deck has no VB1 summary"
    }
    set diode [lindex [dict get [frame::find_freezers $cell] vb1 MDIO1] 0]
    set lines [lrange $lines 0 $end]
    foreach quantity {gm ids} {
        lappend lines "let diode_$quantity = [frame::psp_vector $diode nmos $quantity]"
        lappend lines "echo \"check diode $quantity \$&diode_$quantity\""
    }
    lappend lines "alter vhold_in acmag = 0"
    lappend lines "alter iktc_vb2 acmag = 0"
    lappend lines "ac lin 1 10 10"
    lappend lines "let gain = mag(v(out1) / v(vb1))"
    lappend lines "echo \"check gain \$&gain\""
    lappend lines ".endc" ".end"
    set path [file join $folder ktc_check.spice]
    frame::write $path $lines
    return $path
}

# one "check NAME VALUE" or "check diode NAME VALUE" line of the log
proc ktc_check::read {log name} {
    if {![regexp -line "^check $name (\\S+)\\s*$" $log -> value] || ![regexp $measure::number $value]} {
        error "ktc_check: the log has no $name"
    }
    return $value
}

# the total against the quadrature sum of every device's part and every resistor's thermal
# part of one printed summary
proc ktc_check::quadrature {log node} {
    set total ""
    set sum 0.0
    set count 0
    dict for {name value} [frame::ktc_summary_figures $log $node "ktc_check"] {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[regexp {^onoise_total_n\..*\.nsg13_lv_[np]mos$} $name]
                || [regexp {^onoise_total_r[\w.]+_thermal$} $name]} {
            if {$value eq ""} {
                error "ktc_check: the $node summary gives two values for $name"
            }
            set sum [expr {$sum + $value ** 2}]
            incr count
        }
    }
    if {$total eq "" || $count == 0} {
        error "ktc_check: the $node summary has no total or no part"
    }
    return [list $total [expr {sqrt($sum)}] $count]
}

# the frozen part of VB1 against sqrt(n kT / (2 C_str (1 + A))), with n from the diode's
# gm/ID at the freeze and A the gain from VB1 to OUT1, and both totals against their parts.
# The loop's single pole f_c = (1 + A) g_m / (2 pi C_str) leaves the share
# 1 - (2 / pi) atan(f_low / f_c) of that variance in the band from f_low.
proc ktc_check::run {folder netlist} {
    variable boltzmann
    variable charge
    frame::outside_signoff $folder $netlist
    set cell [frame::read_cell $netlist pixel_amp]
    frame::note_hold $cell
    set temperature [expr {27 + 273.15}]
    set c_str [dict get [spec::load [file join $frame::root design pixel_amp.spec]] c_str]

    set rms [frame::in_folder $folder {frame::ktc_noise $folder $cell}]
    set log [frame::in_folder $folder {frame::ngspice [ktc_check::deck $folder $cell]}]
    set gm [ktc_check::read $log "diode gm"]
    set current [expr {abs([ktc_check::read $log "diode ids"])}]
    set gain [ktc_check::read $log gain]

    set thermal [expr {$boltzmann * $temperature / $charge}]
    set slope [expr {$current / ($gm * $thermal)}]
    set pi [expr {acos(-1)}]
    set lowest [dict get $rms vb1 lowest]
    set corner [expr {(1 + $gain) * $gm / (2 * $pi * $c_str)}]
    set share [expr {1 - 2 / $pi * atan($lowest / $corner)}]
    set hand [expr {sqrt($slope * $boltzmann * $temperature / (2 * $c_str * (1 + $gain)) * $share)}]
    set result [dict create diode_gm $gm diode_current $current slope $slope gain $gain \
        lowest $lowest corner $corner share $share hand $hand frozen [dict get $rms vb1 frozen] \
        ratio [expr {[dict get $rms vb1 frozen] / $hand}]]
    foreach node {vb1 vb2} {
        lassign [ktc_check::quadrature [spice::read_text [file join $folder ktc_noise.out]] $node] total sum count
        dict set result ${node}_total $total
        dict set result ${node}_quadrature $sum
        dict set result ${node}_parts $count
        dict set result ${node}_devices [dict get $rms $node parts]
    }
    return $result
}

# each node's free time, total and quadrature sum of its parts, and the parts of the
# elements that freeze it, from the log of a kT/C run that has ended, such as one of signoff
proc ktc_check::summary {path cell} {
    set log [spice::read_text $path]
    frame::note_hold $cell
    set found [frame::find_freezers $cell]
    set result [dict create]
    dict for {node sizes} [frame::ktc_parts $log $found "see $path"] {
        set free [frame::ktc_free $log $node "see $path"]
        lassign [ktc_check::quadrature $log $node] total sum count
        dict set result ${node}_free $free
        dict set result ${node}_lowest [frame::ktc_lowest $node $free]
        dict set result ${node}_total $total
        dict set result ${node}_quadrature $sum
        dict set result ${node}_parts $count
        dict set result ${node}_frozen [dict get $sizes frozen]
        dict set result ${node}_devices [dict get $sizes parts]
    }
    return $result
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        if {[lindex $::argv 0] eq "--log"} {
            lassign $::argv - path netlist
            set result [ktc_check::summary $path [frame::read_cell $netlist pixel_amp]]
        } else {
            set netlist [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $frame::root build pixel_amp.spice]}]
            set result [ktc_check::run [file join $frame::root build ktc_check] $netlist]
        }
        dict for {name value} $result {
            puts "$name = $value"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
