source [file join [file dirname [info script]] frame.tcl]

namespace eval selfbias {}

proc selfbias::run {} {
    lassign [frame::start] folder cell
    set amplifiers [frame::find_amplifiers $cell]
    set edges [frame::edges]
    set end [dict get $edges end]

    # saved vectors
    set vectors [concat {v(in) v(out1) v(out2) i(vcell)} [frame::ktc_vectors]]
    dict for {device instances} $amplifiers {
        set type [frame::amplifier_type $device]
        foreach instance $instances {
            lappend vectors [frame::psp_vector $instance $type vds] [frame::psp_vector $instance $type vdss]
        }
    }

    set rms [frame::ktc_noise $folder $cell]
    set lines [frame::deck_head "* pixel_amp selfbias bench" $cell]
    lappend lines {*}[frame::ktc_draw $rms]
    set data [frame::transient [file join $folder selfbias.spice] $lines $vectors]
    set times [measure::column $data time]
    set out1 [measure::column $data v(out1)]
    set out2 [measure::column $data v(out2)]
    set c2_fall [dict get $edges c2_fall]

    # final levels and settling
    set final_out1 [measure::value_at $times $out1 $end]
    set final_out2 [measure::value_at $times $out2 $end]
    set settle [measure::settle_time $times $out2 $c2_fall $final_out2 5e-3]
    set from_c1 [expr {$settle + $c2_fall - [dict get $edges c1_release]}]

    # OUT1 movement after the last bias clock
    set start_out1 [measure::value_at $times $out1 $c2_fall]
    set highest [measure::greatest_over $times $out1 $c2_fall $end]
    set lowest [measure::least_over $times $out1 $c2_fall $end]
    set drift [expr {max($highest - $start_out1, $start_out1 - $lowest)}]

    # IN floats after reset, so its movement over the frame is its net leakage
    set input [measure::column $data v(in)]
    set in_drift [expr {[measure::value_at $times $input $end] - [measure::value_at $times $input $c2_fall]}]

    # supply current over the last 10 us of the frame
    set current [measure::column $data i(vcell)]
    set idd [expr {-[measure::mean_over $times $current [expr {$end - 10e-6}] $end]}]

    # least VDS - VDSAT over the frame, from 2 us after the last clock
    set margins [dict create]
    dict for {device instances} $amplifiers {
        set type [frame::amplifier_type $device]
        set least {}
        foreach instance $instances {
            set vds [measure::column $data [frame::psp_vector $instance $type vds]]
            set vdss [measure::column $data [frame::psp_vector $instance $type vdss]]
            set margin [lmap a $vds b $vdss {expr {$a - $b}}]
            set value [measure::least_over $times $margin [expr {$c2_fall + 2e-6}] $end]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        dict set margins $device $least
    }
    lassign [measure::worst_device $margins] worst margin

    frame::figure sat_margin_v $margin
    dict for {device value} $margins {
        frame::figure sat_[string tolower $device]_v $value
    }
    frame::figure settle_us [expr {$settle * 1e6}]
    frame::figure settle_from_c1_us [expr {$from_c1 * 1e6}]
    frame::figure idd_ua [expr {$idd * 1e6}]
    frame::figure out1_drift_mv [expr {$drift * 1e3}]
    frame::figure in_drift_mv [expr {$in_drift * 1e3}]
    frame::figure final_out1_v $final_out1
    frame::figure final_out2_v $final_out2
    frame::ktc_figures $rms $data
    puts "worst device: $worst"
}

# run only when started as a command, so the tests can load the procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {selfbias::run} message]} {
        puts stderr $message
        exit 1
    }
}
