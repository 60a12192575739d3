source [file join [file dirname [info script]] charge.tcl]

namespace eval hold {
    # a charge at IN2 that moves it about 2 mV, small enough for stage 2 to stay linear
    variable in2_electrons 400

    # each fit starts at the peak of its stage's response within this time of the injection
    variable peak_within 10e-6
}

proc hold::run {} {
    variable in2_electrons
    variable peak_within
    lassign [frame::start] folder cell
    set edges [frame::edges]
    set end [dict get $edges end]
    set inject [expr {[dict get $edges c2_fall] + $charge::inject_after}]
    set read [expr {$inject + $charge::inject_width + $charge::read_after}]
    set count [lindex $charge::counts end]

    set rms [frame::ktc_noise $folder $cell]
    set lines [frame::deck_head "* pixel_amp hold bench" $cell {"" _in _in2}]
    lappend lines {*}[frame::ktc_draw $rms {"" _in _in2}]

    # electrons leave IN, and the same kind of pulse takes charge off IN2
    foreach {node electrons} [list in_in $count in2_in2 $in2_electrons] {
        set current [expr {$electrons * $charge::electron / $charge::inject_width}]
        lappend lines "IINJ_$node $node 0 pulse(0 $current $inject 1n 1n [expr {$charge::inject_width - 1e-9}] 1)"
    }

    set vectors [concat [frame::ktc_vectors] {v(out1) v(out2) v(out1_in) v(out2_in2)}]
    set balanced [expr {[frame::balance_current] > 0}]
    if {$balanced} {
        lappend vectors i(vbal1) i(vbal2)
    }
    set data [frame::transient [file join $folder hold.spice] $lines $vectors]
    set times [measure::column $data time]

    # each stage's step against the cell without one
    set taus [dict create]
    foreach {stage node} {1 out1_in 2 out2_in2} {
        set reference [measure::column $data v([lindex [split $node _] 0])]
        set difference [lmap a [measure::column $data v($node)] b $reference {expr {$a - $b}}]
        set peak [measure::peak_time $times $difference $inject [expr {$inject + $peak_within}]]
        dict set taus $stage [measure::decay_constant $times $difference $peak]
    }

    # voltage across each diode in its forward sense
    set vb1 [measure::column $data v(vb1)]
    set out1 [measure::column $data v(out1)]
    set vb2 [measure::column $data v(vb2)]
    set out2 [measure::column $data v(out2)]
    foreach {name at} [list read $read end $end] {
        dict set diodes 1 $name [expr {[measure::value_at $times $vb1 $at] - [measure::value_at $times $out1 $at]}]
        dict set diodes 2 $name [expr {[measure::value_at $times $out2 $at] - [measure::value_at $times $vb2 $at]}]
    }

    foreach stage {1 2} {
        frame::figure hold${stage}_tau_us [expr {[dict get $taus $stage] * 1e6}]
        frame::figure diode${stage}_read_mv [expr {[dict get $diodes $stage read] * 1e3}]
        frame::figure diode${stage}_end_mv [expr {[dict get $diodes $stage end] * 1e3}]
        set delivered 0.0
        if {$balanced} {
            set delivered [measure::value_at $times [measure::column $data i(vbal$stage)] $end]
        }
        frame::figure balance${stage}_pa [expr {$delivered * 1e12}]
    }
    frame::ktc_figures $rms $data
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {hold::run} message]} {
        puts stderr $message
        exit 1
    }
}
