namespace eval frame {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # clock sequence, in seconds
    variable timing [dict create \
        reset 1e-6 \
        c1 1.5e-6 \
        pulse 0.5e-6 \
        gap 4e-6 \
        frame 100e-6 \
        edge 10e-9]

    # the longest gap from PHI_C1_N release to PHI_C2 that any bench may use
    variable max_gap 4e-6

    # amplifier transistors held to the saturation row: type, drain, gate, source
    variable amplifiers {
        MIN1  pmos N1   IN    VDD
        MCAS1 pmos OUT1 VCASP N1
        MLD1  nmos OUT1 VB1   VSS
        MIN2  nmos N2   IN2   VSS
        MCAS2 nmos OUT2 VCASN N2
        MLD2  pmos OUT2 VB2   VDD
    }

    # elements that set each bias node once its loop slows or opens, and whose noise the
    # node keeps at the freeze: the stage's shut-off diode and bias switch
    variable freezers {
        vb1 {MDIO1 nmos VB1 VB1 OUT1  MSW1 pmos VB1 PHI_C1_N VDD}
        vb2 {MDIO2 pmos VB2 VB2 OUT2  MSW2 nmos VB2 PHI_C2 VSS}
    }

    # with the delayed hold the bias switch and the diode sit on VX behind the hold (on VB1 an
    # NMOS and a PMOS side by side), and together they set the node until the hold opens
    variable freezers_hold {
        vb1 {MHD1 nmos VB1 H1N VX1  MHP1 pmos VB1 H1 VX1  MDIO1 nmos VX1 VX1 OUT1  MSW1 pmos VX1 PHI_C1_N VDD}
        vb2 {MHD2 nmos VB2 H2 VX2  MDIO2 pmos VX2 VX2 OUT2  MSW2 nmos VX2 PHI_C2 VSS}
    }

    # A cell with the delayed hold freezes each bias node when its timer runs out, 2 us to
    # 3.5 us after the stage's clock is released. Its .noise is taken while the hold still
    # conducts, and its draw is applied once the hold is open.
    variable hold 0
    variable hold_noise {vb1 1.8e-6 vb2 1.8e-6}
    variable hold_draw 4.5e-6

    # The kT/C deck runs at least this long after each clock release, so that it still
    # finds a hold that a mismatch sample opens past the timer's window.
    variable hold_search 8e-6

    # the timer bias follows MTS1 and the timer current of the sizes file
    variable timer_from_sizes 1

    # the sizes file of the cell and the bench's bias lines
    variable sizes_path [file join $root design pixel_amp.sizes]

    # A hold of 1 TOhm would move these nodes by volts under picoampere leakage, so each
    # node has two holds switched down from 1e30 Ohm after the transient. The direct hold
    # (1 Ohm) fixes the node at every frequency. The DC hold runs through 1e13 H, so the
    # node is fixed for the operating point and free above a fraction of a hertz; its
    # resistor is 1 MOhm, because through 1 Ohm the few picoamperes of DC current are lost
    # in ngspice's voltage tolerance and a later transient starts out of balance.
    variable held {in vb1 vb2 in2}
    variable henry 1e13
    variable ohm [dict create direct 1 dc 1e6]

    # the frozen kT/C draw of each bias node: its .noise is taken at the frozen bias of the
    # instant it is applied, VB1 just before PHI_C2 rises and VB2 at the end of its 2 us
    # settling window, and its charge is delivered over one short window
    variable ktc_nodes {vb1 vb2}
    variable ktc_before 200e-9
    variable ktc_settle 2e-6
    variable ktc_width 20e-9
    variable noise_sweep {dec 20 1 1e9}

    # Noise slower than the time a node has been free since its clock released it has not
    # built up on it, so its .noise starts at 1 / (2 pi t). The free time t runs from that
    # edge to the draw, or with the hold to the hold's opening, after which the node floats.
    variable ktc_release {vb1 c1_release vb2 c2_fall}
    variable hold_devices {vb1 MHD1 vb2 MHD2}

    # mirror devices of the designed balance, W and L in um
    variable balance_size {0.5u 5u}

    # ports that each cell of a bench has to itself
    variable own_ports {IN OUT1 OUT2 VB1 VB2 IN2}

    # bench nets for the cell's ports
    variable port_nets [dict create \
        IN in OUT1 out1 OUT2 out2 PHI_RST_N phi_rst_n PHI_C1_N phi_c1_n \
        PHI_C2 phi_c2 VRST vrst VRST2 vrst2 VCASP vcasp VCASN vcasn VTIM vtim \
        VB1 vb1 VB2 vb2 IN2 in2 VDD vdd_cell VSS 0]
}

source [file join $frame::root sizer sizes.tcl]
source [file join $frame::root sizer measure.tcl]
source [file join $frame::root sizer spice.tcl]
source [file join $frame::root sizer sweep.tcl]
source [file join $frame::root sizer spec.tcl]

proc frame::time {name} {
    variable timing
    return [dict get $timing $name]
}

# edges derived from the sequence
proc frame::edges {} {
    set c1_release [expr {[frame::time c1] + [frame::time pulse]}]
    set c2 [expr {$c1_release + [frame::time gap]}]
    set c2_fall [expr {$c2 + [frame::time pulse]}]
    set end [expr {$c2_fall + [frame::time frame]}]
    return [dict create c1_release $c1_release c2 $c2 c2_fall $c2_fall end $end]
}

proc frame::check_gap {} {
    variable max_gap
    if {[frame::time gap] > $max_gap * 1.000001} {
        error "frame: the gap of [frame::time gap] s exceeds the longest allowed, $max_gap s"
    }
}

# the run folder and the cell under test, once the clock sequence is checked
proc frame::start {} {
    frame::check_gap
    set cell [frame::read_cell [frame::env SIGNOFF_NETLIST] pixel_amp]
    frame::note_hold $cell
    return [list [frame::env SIGNOFF_DIR] $cell]
}

# a cell with the timer bias port has the delayed hold
proc frame::has_hold {cell} {
    return [expr {"VTIM" in [dict get $cell ports]}]
}

# the kT/C times follow the cell the bench runs
proc frame::note_hold {cell} {
    variable hold
    set hold [frame::has_hold $cell]
    return $hold
}

proc frame::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "frame: $name is not set; run this bench from signoff"
    }
    return $::env($name)
}

# the netlist as logical lines, with continuations joined
proc frame::logical_lines {path} {
    if {![file readable $path]} {
        error "frame: cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ports, kit transistors and capacitors of one subcircuit in a flat netlist
proc frame::read_cell {path cell} {
    set ports {}
    set devices {}
    set capacitors {}
    set inside 0
    set found 0
    set number 0
    foreach line [frame::logical_lines $path] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [string toupper $word]
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "c"} {
            if {[llength $words] < 4} {
                error "frame: $path:$number: a capacitor needs two nets and a value: $line"
            }
            set value [frame::farads [lindex $words 3]]
            if {$value eq ""} {
                error "frame: $path:$number: cannot read the value [lindex $words 3]"
            }
            lappend capacitors [dict create \
                nets [lmap net [lrange $words 1 2] {frame::base_net $net}] value $value]
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sg13_lv_(nmos|pmos)$}]
        if {$model eq ""} {
            continue
        }
        set position [lsearch -exact $words $model]
        if {$position != 5} {
            error "frame: $path:$number: a transistor line needs four nets before its model: $line"
        }
        lappend devices [dict create name $first model $model \
            nets [lmap net [lrange $words 1 4] {frame::base_net $net}] pins [lrange $words 1 4]]
    }
    if {!$found} {
        error "frame: $path has no subcircuit $cell"
    }
    if {$inside} {
        error "frame: $path: subcircuit $cell has no .ends"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

# a SPICE value with an optional scale suffix, or nothing if it is not one
proc frame::farads {word} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    if {[string match meg* $suffix]} {
        return [expr {$number * 1e6}]
    }
    set letter [string index $suffix 0]
    if {![dict exists $scales $letter]} {
        return ""
    }
    return [expr {$number * [dict get $scales $letter]}]
}

# extraction with resistance splits a net into pieces named NET__PIECE
proc frame::base_net {net} {
    regsub {__.*$} [string toupper $net] {} net
    return $net
}

# each amplifier transistor's instances, found by drain, gate and source
proc frame::find_amplifiers {cell} {
    variable amplifiers
    return [frame::find_devices $cell $amplifiers]
}

# device -> instances for a table of device, type, drain, gate and source; drain and
# source may be swapped, as extraction names them by position
proc frame::find_devices {cell table} {
    set found [dict create]
    foreach {device type drain gate source} $table {
        set matches {}
        foreach instance [dict get $cell devices] {
            lassign [dict get $instance nets] d g s
            if {[dict get $instance model] ne "sg13_lv_$type" || $g ne $gate} {
                continue
            }
            if {[lsort [list $d $s]] eq [lsort [list $drain $source]]} {
                lappend matches [dict get $instance name]
            }
        }
        if {![llength $matches]} {
            error "frame: no $type transistor with drain $drain, gate $gate and source $source for $device"
        }
        dict set found $device $matches
    }
    return $found
}

# the vector of one PSP instance inside the bench's xdut
proc frame::psp_vector {instance type quantity} {
    return "@n.xdut.$instance.nsg13_lv_$type\[$quantity\]"
}

proc frame::amplifier_type {device} {
    variable amplifiers
    set position [lsearch -exact $amplifiers $device]
    return [lindex $amplifiers [expr {$position + 1}]]
}

# title, models, cell, bias frame, clocks and one cell for each suffix, each with its
# own detector capacitance and column line, and as many further cells as copies gives,
# drawn as copies of the last one's current on every line that the cells share
proc frame::deck_head {title cell {suffixes {""}} {copies 0}} {
    variable port_nets
    variable own_ports
    sizes::load $frame::sizes_path
    set edges [frame::edges]
    set reset [frame::time reset]
    set c1 [frame::time c1]
    set pulse [frame::time pulse]
    set edge [frame::time edge]
    set c2 [dict get $edges c2]

    lappend lines $title
    lappend lines ".include \"[frame::env SIGNOFF_HEADER]\""
    lappend lines ".include \"[frame::env SIGNOFF_NETLIST]\""
    foreach {name device} {min1 MIN1 min2 MIN2 casp MBCASP casn MBCASN} {
        lappend lines ".param w_$name=[sizes::um $device w] l_$name=[sizes::um $device l]\
            m_$name=[sizes::get $device m]"
    }
    lappend lines ".param i_stage1=[sizes::current stage1] i_stage2=[sizes::current stage2]"
    lappend lines ".include \"[file join $frame::root benches frame.spice]\""
    if {[frame::has_hold $cell] && $frame::timer_from_sizes} {
        lappend lines ".param w_tim=[sizes::um MTS1 w] l_tim=[sizes::um MTS1 l] m_tim=[sizes::get MTS1 m]\
            i_timer=[sizes::current timer]"
        lappend lines "XTIMER vdd_bias 0 vtim timer_bias"
    }
    lappend lines ""
    lappend lines "VPHIRST phi_rst_n vdd_step pwl(0 0 $reset 0 [expr {$reset + $edge}] {vdd})"
    lappend lines "VPHIC1 phi_c1_n vdd_step pwl(0 {vdd} $c1 {vdd} [expr {$c1 + $edge}] 0\
        [expr {$c1 + $pulse}] 0 [expr {$c1 + $pulse + $edge}] {vdd})"
    lappend lines "VPHIC2 phi_c2 0 pwl(0 0 $c2 0 [expr {$c2 + $edge}] {vdd}\
        [expr {$c2 + $pulse}] {vdd} [expr {$c2 + $pulse + $edge}] 0)"
    lappend lines ""

    if {$copies > 0 && [llength $suffixes] < 2} {
        error "frame: copies of a further cell need a further cell"
    }
    set copied [expr {$copies > 0 ? [lindex $suffixes end] : ""}]
    set metered {}
    foreach suffix $suffixes {
        set nets {}
        foreach port [dict get $cell ports] {
            if {![dict exists $port_nets $port]} {
                error "frame: the bench has no net for port $port"
            }
            set net [dict get $port_nets $port]
            if {$port in $own_ports} {
                set net $net$suffix
            } elseif {$copied ne "" && $suffix eq $copied && $net ne "0"} {
                lappend metered $net
                set net ${net}_copied
            }
            lappend nets $net
        }
        lappend lines "XDUT$suffix $nets pixel_amp"
        lappend lines "CIN$suffix in$suffix 0 36f"
        lappend lines "CCOL$suffix out2$suffix 0 2p"
    }
    lappend lines {*}[frame::copy_lines $metered $copies]
    lappend lines {*}[frame::balance_lines $suffixes]
    return $lines
}

# the copies: a meter between each shared line and the copied cell's port, and a source
# that draws the metered current again from the line once for each copy. With the
# mismatch off every cell but the measured one sees the same nets and draws the same
# currents, so the copies stand for cells simulated one by one
proc frame::copy_lines {nets copies} {
    if {$copies == 0} {
        return {}
    }
    set lines [list "" "* $copies further cells as copies of the last one's current on each shared line"]
    foreach net $nets {
        lappend lines "VCOPY_$net $net ${net}_copied 0"
        lappend lines "FCOPY_$net $net 0 VCOPY_$net $copies"
    }
    return $lines
}

# the count of cells whose timers share VTIM, given as the bench parameter cells (one
# when unset)
proc frame::shared_count {} {
    if {![info exists ::env(SIGNOFF_CELLS)]} {
        return 1
    }
    # signoff passes the count as a number such as 3.0
    set word $::env(SIGNOFF_CELLS)
    if {![string is double -strict $word] || $word < 1 || $word != floor($word)} {
        error "frame: the cells parameter '$word' is not a count of one or more"
    }
    return [expr {int($word)}]
}

# the cells simulated one by one: the measured cell, with the bench's own nets, and with
# more than one cell a neighbour with its own IN, OUT2 and bias nodes
proc frame::shared_cells {} {
    return [expr {[frame::shared_count] > 1 ? [list "" _cell2] : [list ""]}]
}

# the cells beyond the two simulated, drawn as copies of the neighbour
proc frame::shared_copies {} {
    return [expr {max([frame::shared_count] - 2, 0)}]
}

# the designed balance of the selfbias study, given as the bench parameter balance (in
# A, zero for none): a PMOS mirror output pulls VB1 up and an NMOS one pulls VB2 down,
# each fed from a diode on the bias side, with a meter in series to read what it delivers
proc frame::balance_current {} {
    if {![info exists ::env(SIGNOFF_BALANCE)]} {
        return 0.0
    }
    set current [frame::farads $::env(SIGNOFF_BALANCE)]
    if {$current eq "" || $current < 0} {
        error "frame: the balance parameter '$::env(SIGNOFF_BALANCE)' is not a current of zero or more"
    }
    return $current
}

proc frame::balance_lines {suffixes} {
    variable balance_size
    set current [frame::balance_current]
    if {$current == 0} {
        return {}
    }
    lassign $balance_size w l
    set device "w=$w l=$l ng=1 m=1"
    lappend lines ""
    lappend lines "XBALP bal_p bal_p vdd_bias vdd_bias sg13_lv_pmos $device"
    lappend lines "IBALP bal_p 0 $current"
    lappend lines "XBALN bal_n bal_n 0 0 sg13_lv_nmos $device"
    lappend lines "IBALN vdd_bias bal_n $current"
    foreach suffix $suffixes {
        lappend lines "XBAL1$suffix bal1$suffix bal_p vdd_cell vdd_cell sg13_lv_pmos $device"
        lappend lines "VBAL1$suffix bal1$suffix vb1$suffix 0"
        lappend lines "XBAL2$suffix bal2$suffix bal_n 0 0 sg13_lv_nmos $device"
        lappend lines "VBAL2$suffix vb2$suffix bal2$suffix 0"
    }
    return $lines
}

# one transient of the frame: the deck's lines, the saved vectors, any control lines to
# run first, and the table of the vectors that ngspice wrote
proc frame::transient {deck lines vectors {before {}}} {
    set table [file rootname $deck].txt
    lappend lines ".save [join $vectors]"
    lappend lines ".tran 20n [dict get [frame::edges] end]"
    lappend lines ".control"
    lappend lines {*}$before
    lappend lines "run"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines "wrdata $table [join $vectors]"
    lappend lines ".endc"
    lappend lines ".end"
    frame::write $deck $lines
    frame::ngspice $deck
    return [measure::read_table $table]
}

# hold elements on IN, VB1, VB2 and IN2, open during the transient; the source on IN
# carries the .ac stimulus and a pulse that a later step run can alter
proc frame::holds {{suffixes {""}}} {
    variable held
    variable henry
    set lines {}
    foreach suffix $suffixes {
        foreach bare $held {
            set node $bare$suffix
            set stimulus [expr {$node eq "in" ? " ac 1 pulse(0 0 0 1n 1n 1 2)" : ""}]
            lappend lines "RHOLD_$node $node hold_v_$node 1e30"
            lappend lines "RDC_$node $node hold_l_$node 1e30"
            lappend lines "LDC_$node hold_l_$node hold_v_$node $henry"
            lappend lines "VHOLD_$node hold_v_$node 0 0$stimulus"
        }
    }
    return $lines
}

# control lines after the transient: the held nodes and the others named are echoed at
# the frame end (or at the time given), the clocks stay at those levels for every later
# analysis, and each node's hold closes on its level, direct or for DC only as modes says;
# the cells of further suffixes are held alike
proc frame::freeze {modes {others {}} {at {}} {suffixes {""}}} {
    variable held
    foreach node $held {
        if {![dict exists $modes $node] || [dict get $modes $node] ni {direct dc}} {
            error "frame: the hold of $node must be direct or dc"
        }
    }
    set lines {}
    if {$at eq ""} {
        lappend lines "let last = length(time) - 1"
    }
    set cells {}
    foreach suffix $suffixes {
        foreach node $held {
            dict set cells $node$suffix [dict get $modes $node]
        }
    }
    set nodes [concat [dict keys $cells] $others]
    set clocks {vphirst phi_rst_n vphic1 phi_c1_n vphic2 phi_c2}
    set levels {}
    foreach node $nodes {
        lappend levels frame_$node $node
    }
    foreach {source node} $clocks {
        lappend levels clock_$node $node
    }
    foreach {vector node} $levels {
        if {$at eq ""} {
            lappend lines "let $vector = v($node)\[last\]"
        } else {
            lappend lines "meas tran $vector find v($node) at=$at"
        }
    }
    foreach node $nodes {
        lappend lines "echo \"frame $node \$&frame_$node\""
    }
    foreach {source node} $clocks {
        lappend lines "alter @$source\[pwl\] \[ 0 \$&clock_$node 1 \$&clock_$node \]"
    }
    dict for {node mode} $cells {
        lappend lines "alter vhold_$node dc = frame_$node"
        lappend lines {*}[frame::close_hold $node $mode]
    }
    return $lines
}

# the control lines that set both holds of one node, the one of the mode closed and the
# other open, so that nothing of an earlier freeze carries over
proc frame::close_hold {node mode} {
    variable ohm
    set elements [dict create direct rhold dc rdc]
    set lines {}
    dict for {each element} $elements {
        set value 1e30
        if {$each eq $mode} {
            set value [dict get $ohm $each]
        }
        lappend lines "alter ${element}_$node resistance = $value"
    }
    return $lines
}

# times at which the kT/C draws are applied
proc frame::ktc_times {} {
    variable ktc_before
    variable ktc_settle
    variable hold
    variable hold_draw
    set edges [frame::edges]
    return [dict create \
        vb1 [expr {[dict get $edges c2] - $ktc_before}] \
        vb2 [expr {[dict get $edges c2_fall] + ($hold ? $hold_draw : $ktc_settle)}]]
}

# times at which the .noise of each bias node is taken: at its draw, or with the hold
# while the hold still conducts
proc frame::ktc_noise_times {} {
    variable hold
    variable hold_noise
    if {!$hold} {
        return [frame::ktc_times]
    }
    set edges [frame::edges]
    return [dict create \
        vb1 [expr {[dict get $edges c1_release] + [dict get $hold_noise vb1]}] \
        vb2 [expr {[dict get $edges c2_fall] + [dict get $hold_noise vb2]}]]
}

# the .noise of VB1 and VB2, each at the frozen bias of the instant its draw is applied,
# with every held node free above a fraction of a hertz; returns for each node its total,
# the part of the elements that freeze it and that part device by device, all in the band
# from the node's lowest frequency, and its free time and that frequency
proc frame::ktc_noise {folder cell} {
    set deck [frame::ktc_deck $folder $cell]
    set log [frame::ngspice $deck]
    set where "see [file rootname $deck].out"
    set result [frame::ktc_parts $log [frame::find_freezers $cell] $where]
    foreach node [dict keys $result] {
        set free [frame::ktc_free $log $node $where]
        dict set result $node free $free
        dict set result $node lowest [frame::ktc_lowest $node $free]
    }
    return $result
}

# the clock edge that releases each bias node
proc frame::ktc_edges {} {
    variable ktc_release
    set edges [frame::edges]
    return [dict map {node edge} $ktc_release {dict get $edges $edge}]
}

# node -> the gate net of its hold as the netlist names it, and the sense of the gate's
# edge that opens the hold
proc frame::hold_gates {cell} {
    variable freezers_hold
    variable hold_devices
    set gates [dict create]
    dict for {node device} $hold_devices {
        set table [dict get $freezers_hold $node]
        set first [lsearch -exact $table $device]
        set row [lrange $table $first [expr {$first + 4}]]
        set instance [lindex [dict get [frame::find_devices $cell $row] $device] 0]
        foreach each [dict get $cell devices] {
            if {[dict get $each name] eq $instance} {
                set net [string tolower [lindex [dict get $each pins] 1]]
            }
        }
        dict set gates $node [list $net [expr {[lindex $row 1] eq "nmos" ? "fall" : "rise"}]]
    }
    return $gates
}

# control lines after the transient: each node's free time ktc_free_NODE, to the hold's
# opening at half the cell supply but at most to the draw, or without the hold to the
# draw, its lowest frequency ktc_from_NODE, and the free time echoed for frame::ktc_free;
# with the hold the time to the opening is echoed as well
proc frame::ktc_free_lines {cell} {
    variable hold
    set lines {}
    if {$hold} {
        set gates [frame::hold_gates $cell]
        lappend lines "let ktc_half = v(vdd_cell)\[0\] / 2"
    }
    set draws [frame::ktc_times]
    dict for {node edge} [frame::ktc_edges] {
        set edge [format %.6g $edge]
        if {$hold} {
            # a slow timer may open the hold after the draw, and the node is free until then
            lassign [dict get $gates $node] net sense
            set most [format %.6g [expr {[dict get $draws $node] - $edge}]]
            lappend lines "meas tran ktc_open_$node when v(xdut.$net)=\$&ktc_half $sense=1 td=$edge"
            lappend lines "let ktc_free_$node = ktc_open_$node - $edge"
            lappend lines "echo \"ktc $node opens \$&ktc_free_$node\""
            lappend lines "if ktc_free_$node > $most" "let ktc_free_$node = $most" "end"
        } else {
            lappend lines "let ktc_free_$node = [format %.6g [expr {[dict get $draws $node] - $edge}]]"
        }
        lappend lines "let ktc_from_$node = 1 / (2 * pi * ktc_free_$node)"
        lappend lines "echo \"ktc $node free \$&ktc_free_$node\""
    }
    return $lines
}

# the free time that the kT/C run printed for one node
proc frame::ktc_free {log node where} {
    if {![regexp -line "^ktc $node free (\\S+)\\s*\$" $log -> value]} {
        error "frame: the kT/C noise run printed no free time for $node; $where"
    }
    return $value
}

# the lowest frequency of a node's .noise, 1 / (2 pi t). The free time t ends by the draw,
# and with the hold after the .noise instant, which is taken while the hold conducts.
proc frame::ktc_lowest {node free} {
    variable hold
    set edge [dict get [frame::ktc_edges] $node]
    set most [expr {[dict get [frame::ktc_times] $node] - $edge}]
    set least [expr {$hold ? [dict get [frame::ktc_noise_times] $node] - $edge : 0.0}]
    if {![regexp $measure::number $free] || $free <= $least || $free > $most * 1.000001} {
        error "frame: the free time of $node, '$free' s, is not over [format %.6g $least] s\
            and at most [format %.6g $most] s"
    }
    return [expr {1.0 / (2 * acos(-1) * $free)}]
}

# node -> device -> instances of the elements that freeze each node
proc frame::find_freezers {cell} {
    variable freezers
    variable freezers_hold
    set tables [expr {[frame::has_hold $cell] ? $freezers_hold : $freezers}]
    dict map {node table} $tables {frame::find_devices $cell $table}
}

proc frame::ktc_deck {folder cell} {
    variable ktc_nodes
    variable noise_sweep
    frame::note_hold $cell
    set times [frame::ktc_noise_times]
    lassign $noise_sweep kind points - stop
    set deck [file join $folder ktc_noise.spice]
    set lines [frame::deck_head "* pixel_amp kT/C noise of the bias nodes" $cell]
    lappend lines {*}[frame::holds]
    foreach node $ktc_nodes {
        lappend lines "IKTC_$node 0 $node dc 0 ac 1"
    }

    # IN is held, because its reset level is absorbed into VB1 and a free IN would count
    # the random walk of its gate current; stage 2 is not yet biased when VB1's
    # draw falls, so it is held for that .noise too
    set modes [dict create \
        vb1 {in direct vb1 dc vb2 direct in2 direct} \
        vb2 {in direct vb1 dc vb2 dc in2 dc}]
    lappend lines ".control"
    set end [tcl::mathfunc::max {*}[dict values $times] {*}[dict values [frame::ktc_times]]]
    if {$frame::hold} {
        set edges [frame::edges]
        foreach release {c1_release c2_fall} {
            set end [expr {max($end, [dict get $edges $release] + $frame::hold_search)}]
        }
    }
    lappend lines "tran 20n $end"
    lappend lines {*}[frame::ktc_free_lines $cell]
    set plot 0
    foreach node $ktc_nodes {
        lappend lines "setplot tran1"
        lappend lines {*}[frame::freeze [dict get $modes $node] {} [dict get $times $node]]

        # the last argument asks for the per-device summary, which ngspice names by the
        # instance path; those names hold dots that its expressions cannot take, so the
        # whole summary is printed between markers
        lappend lines "noise v($node) iktc_$node $kind $points \$&ktc_from_$node $stop 1"
        incr plot 2
        lappend lines "setplot noise$plot"
        lappend lines "echo \"ktc $node begin\""
        lappend lines "print all"
        lappend lines "echo \"ktc $node end\""
    }
    lappend lines ".endc"
    lappend lines ".end"
    frame::write $deck $lines
    return $deck
}

# each node's total, frozen part and per-device parts from the printed summaries; a
# missing summary, device or value, or a line that is not a figure, is an error
proc frame::ktc_parts {log found where} {
    set result [dict create]
    dict for {node devices} $found {
        set figures [frame::ktc_summary_figures $log $node $where]
        if {![dict exists $figures onoise_total] || [dict get $figures onoise_total] eq ""} {
            error "frame: the $node noise summary has no total; $where"
        }
        set parts [dict create]
        set sum 0.0
        dict for {device instances} $devices {
            set type [frame::freezer_type $node $device]
            set squares 0.0
            foreach instance $instances {
                set name onoise_total_n.xdut.$instance.nsg13_lv_$type
                if {![dict exists $figures $name]} {
                    error "frame: the $node noise summary has no part of $device ($instance); $where"
                }
                if {[dict get $figures $name] eq ""} {
                    error "frame: the $node noise summary gives two values for $device ($instance); $where"
                }
                set squares [expr {$squares + [dict get $figures $name] ** 2}]
            }
            dict set parts $device [expr {sqrt($squares)}]
            set sum [expr {$sum + $squares}]
        }
        dict set result $node [dict create total [expr {double([dict get $figures onoise_total])}] \
            frozen [expr {sqrt($sum)}] parts $parts]
    }
    return $result
}

# name -> value of one node's printed summary; a missing summary or a line that is not a
# figure is an error
proc frame::ktc_summary_figures {log node where} {
    set text [frame::ktc_summary $log $node]
    if {$text eq ""} {
        error "frame: the kT/C noise run printed no summary for $node; $where"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![regexp $measure::number $value]} {
            error "frame: a garbled line in the $node noise summary: $line; $where"
        }

        # the PSP summary names two flicker parts alike, so a name printed twice with two
        # values is kept out, and fails only where it is read
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            set value ""
        }
        dict set figures $name $value
    }
    return $figures
}

# the lines between one node's markers, or nothing; found by string search, because a
# non-greedy regexp over the whole log takes seconds
proc frame::ktc_summary {log node} {
    set begin "\nktc $node begin\n"
    set end "\nktc $node end\n"
    set text \n$log\n
    set first [string first $begin $text]
    if {$first < 0} {
        return ""
    }
    set from [expr {$first + [string length $begin]}]
    set last [string first $end $text [expr {$from - 1}]]
    if {$last < 0} {
        return ""
    }
    return [string range $text $from $last]
}

proc frame::freezer_type {node device} {
    variable freezers
    variable freezers_hold
    foreach tables [list $freezers $freezers_hold] {
        set table [dict get $tables $node]
        set position [lsearch -exact $table $device]
        if {$position >= 0} {
            return [lindex $table $position+1]
        }
    }
    error "frame: $device does not freeze $node"
}

# one random source per bias node, holding a single draw of its frozen part over the frame,
# delivered at the node's instant as a charge C_str times the draw into the node of every
# cell named; it is a trrandom source because ngspice's trnoise draws anew on every run
# whatever the seed
proc frame::ktc_draw {rms {suffixes {""}}} {
    variable ktc_nodes
    variable ktc_width
    set c_str [dict get [spec::load [file join $frame::root design pixel_amp.spec]] c_str]
    set times [frame::ktc_times]
    set lines {}
    foreach node $ktc_nodes {
        set at [dict get $times $node]
        set edge 1e-9
        lappend lines "VKTC_$node ktc_$node 0 trrandom(2 1 0 [dict get $rms $node frozen] 0)"
        lappend lines "VKTCW_$node ktc_window_$node 0 pwl(0 0 $at 0 [expr {$at + $edge}] 1\
            [expr {$at + $ktc_width}] 1 [expr {$at + $ktc_width + $edge}] 0)"
        foreach suffix $suffixes {
            lappend lines "BKTC_$node$suffix 0 $node$suffix\
                i = [expr {$c_str / $ktc_width}] * v(ktc_$node) * v(ktc_window_$node)"
        }
    }
    return $lines
}

# control lines that keep each draw's window shut, for a run that starts from the frame
# end
proc frame::ktc_off {} {
    variable ktc_nodes
    return [lmap node $ktc_nodes {string cat "alter @vktcw_$node\[pwl\] \[ 0 0 1 0 \]"}]
}

# vectors a transient saves for frame::ktc_figures
proc frame::ktc_vectors {} {
    variable ktc_nodes
    return [concat [lmap node $ktc_nodes {string cat v($node)}] [lmap node $ktc_nodes {string cat v(ktc_$node)}]]
}

# each drawn value as delivered, the step it put on its node, and the rms of the node
proc frame::ktc_figures {rms data} {
    variable ktc_width
    set times [measure::column $data time]
    dict for {node at} [frame::ktc_times] {
        set drawn [measure::value_at $times [measure::column $data v(ktc_$node)] [expr {$at + $ktc_width / 2}]]
        set step [frame::ktc_step $times [measure::column $data v($node)] $at]
        frame::figure ktc_${node}_uv [expr {$drawn * 1e6}]
        frame::figure ktc_${node}_step_uv [expr {$step * 1e6}]
    }
    frame::ktc_rms_figures $rms
}

# the .noise total of each bias node and the frozen part that its draw is sized from
proc frame::ktc_rms_figures {rms} {
    dict for {node sizes} $rms {
        frame::figure ${node}_noise_uv [expr {[dict get $sizes total] * 1e6}]
        frame::figure ktc_${node}_rms_uv [expr {[dict get $sizes frozen] * 1e6}]
    }
}

# the step that the draw put on a node, less the node's own slope before it
proc frame::ktc_step {times values at} {
    variable ktc_width
    set before [expr {$at - 10e-9}]
    set after [expr {$at + $ktc_width + 30e-9}]
    set earlier [expr {$before - 200e-9}]
    set v_before [measure::value_at $times $values $before]
    set slope [expr {($v_before - [measure::value_at $times $values $earlier]) / ($before - $earlier)}]
    return [expr {[measure::value_at $times $values $after] - $v_before - $slope * ($after - $before)}]
}

# a run folder for a bench run outside signoff: its header, a .spiceinit that sets one
# thread and loads the PSP model, and the variables a bench reads. The corner is a dict
# of name, process, temp, vdd and cap as signoff's corner tables give them, tt, 27 C and
# 1.2 V unless given.
proc frame::outside_signoff {folder netlist {corner {}}} {
    set corner [dict merge {name tt process tt temp 27 vdd 1.2 cap typ} $corner]
    set models [file join [sweep::kit_root ihp-sg13g2] libs.tech ngspice models]
    lappend lines "* [dict get $corner name]"
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]"
    lappend lines ".option seed=1 reltol=1e-4 gmin=1e-15"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    file mkdir $folder
    spice::write_text [file join $folder header.spice] [join $lines \n]\n
    spice::write_text [file join $folder .spiceinit] [sweep::spiceinit ihp-sg13g2]
    set ::env(SIGNOFF_HEADER) [file normalize [file join $folder header.spice]]
    set ::env(SIGNOFF_NETLIST) [file normalize $netlist]
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set ::env(OMP_NUM_THREADS) 1
}

# ngspice reads .spiceinit from its working folder
proc frame::in_folder {folder script} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

proc frame::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ngspice in batch; any error line in either stream voids the run. The streams go to two
# files, because stderr notes written into one file can land inside a printed line.
proc frame::ngspice {deck} {
    set log [file rootname $deck].out
    set errors [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $errors}]} {
        error "frame: ngspice failed on $deck; see $log and $errors"
    }
    spice::check_log $errors
    return [spice::check_log $log]
}

proc frame::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
