package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches prototype.tcl]

set base [split {* pixel_amp
.subckt pixel_amp IN OUT1 OUT2 VB1 VB2 VDD VSS
XMIN1 N1 IN VDD VDD sg13_lv_pmos w=6.15u l=0.13u ng=1 m=1
XMLD1 OUT1 VB1 VSS VSS sg13_lv_nmos w=0.825u l=2.5u ng=1 m=1
XMSW1 VB1 PHI_C1_N VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMDIO1 VB1 VB1 OUT1 VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XCSTR1 VB1 VSS cap_cmim w=11.0u l=21.06u m=1
XMSW2 VB2 PHI_C2 VSS VSS sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMDIO2 VB2 VB2 OUT2 VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
.ends
XOTHER a b c d sg13_lv_nmos w=1u l=1u ng=1 m=1} \n]

# the rewritten cell
test variant-resize {} -body {
    set lines [prototype::variant $base {resize {MIN1 {0.5 0.13}} hold 0 add {}}]
    lsearch -inline $lines XMIN1*
} -result {XMIN1 N1 IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1}

test variant-keeps-only-the-cell {} -body {
    set lines [prototype::variant $base {resize {} hold 0 add {}}]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {9 {.subckt pixel_amp IN OUT1 OUT2 VB1 VB2 VDD VSS} .ends}

test variant-hold-moves-switch-and-diode {} -body {
    set lines [prototype::variant $base {resize {} hold 1 add {MHD1 nmos {VB1 H1N VX1 VSS} {0.15 1}}}]
    list [lindex $lines 0] [lsearch -inline $lines XMSW1*] [lsearch -inline $lines XMDIO1*] \
        [lsearch -inline $lines XMDIO2*] [lsearch -inline $lines XCSTR1*] [lindex $lines end-1]
} -result {{.subckt pixel_amp IN OUT1 OUT2 VB1 VB2 VDD VSS VTIM} {XMSW1 VX1 PHI_C1_N VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1} {XMDIO1 VX1 VX1 OUT1 VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1} {XMDIO2 VX2 VX2 OUT2 VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1} {XCSTR1 VB1 VSS cap_cmim w=11.0u l=21.06u m=1} {XMHD1 VB1 H1N VX1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1}}

test variant-load-drain {a cascoded load takes MLD1's drain off OUT1} -body {
    set lines [prototype::variant $base {resize {} hold 0 add {MCL1 nmos {OUT1 VCASN NL1 VSS} {2 0.5}} drains {MLD1 NL1}}]
    list [lsearch -inline $lines XMLD1*] [lsearch -inline $lines XMCL1*]
} -result {{XMLD1 NL1 VB1 VSS VSS sg13_lv_nmos w=0.825u l=2.5u ng=1 m=1} {XMCL1 OUT1 VCASN NL1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1}}

test variant-missing-device {} -body {
    prototype::variant $base {resize {MCAS9 {1 1}} hold 0 add {}}
} -returnCodes error -result {prototype: the netlist has no MCAS9 to resize}

test variant-no-cell {} -body {
    prototype::variant {{* empty}} {resize {MIN1 {0.5 0.13}} hold 0 add {}}
} -returnCodes error -result {prototype: the netlist has no MIN1 to resize}

test device-line-cap {} -body {
    prototype::device_line CT1 cap {T1 VSS} {4.2 4.2}
} -result {XCT1 T1 VSS cap_cmim w=4.2u l=4.2u m=1}

test device-line-bad-type {} -body {
    prototype::device_line MX1 jfet {a b c d} {1 1}
} -returnCodes error -result {prototype: MX1 needs nmos, pmos or cap and four nets, not 'jfet' with 'a b c d'}

test device-line-three-nets {} -body {
    prototype::device_line MX1 nmos {a b c} {1 1}
} -returnCodes error -result {prototype: MX1 needs nmos, pmos or cap and four nets, not 'nmos' with 'a b c'}

# the attempts and the replica
test attempt-unknown {} -body {
    prototype::attempt 9
} -returnCodes error -result {prototype: no attempt '9'; the attempts are 1 2 3 4}

test attempts-name-their-devices {every added device has a type, four nets or two for a capacitor, and a size} -body {
    set bad {}
    dict for {number attempt} $prototype::attempts {
        foreach {name type nets size} [dict get $attempt add] {
            if {[catch {prototype::device_line $name $type $nets $size}] && !($type eq "cap" && [llength $nets] == 2)} {
                lappend bad $number.$name
            }
        }
    }
    set bad
} -result {}

test replica-follows-min1 {} -body {
    prototype::replica {{.param w_min1=6.15u l_min1=0.13u m_min1=1} {.param w_min2=0.41u}} {resize {MIN1 {0.5 0.13}}}
} -result {{.param w_min1=0.5u l_min1=0.13u m_min1=1} {.param w_min2=0.41u}}

test run-garbled-attempt {} -setup {
    set ::env(SIGNOFF_ATTEMPT) three
} -body {
    prototype::run
} -cleanup {
    unset ::env(SIGNOFF_ATTEMPT)
} -returnCodes error -result {prototype: the attempt 'three' is not a whole number}

test run-fractional-attempt {} -setup {
    set ::env(SIGNOFF_ATTEMPT) 2.5
} -body {
    prototype::run
} -cleanup {
    unset ::env(SIGNOFF_ATTEMPT)
} -returnCodes error -result {prototype: the attempt '2.5' is not a whole number}

test run-without-signoff {} -body {
    prototype::run
} -returnCodes error -result {frame: SIGNOFF_ATTEMPT is not set; run this bench from signoff}

test read-missing-netlist {} -body {
    prototype::read_lines /nonexistent/cell.spice
} -returnCodes error -result {prototype: cannot read netlist /nonexistent/cell.spice}

# hold edges
test crossing-rise {} -body {
    prototype::crossing {0 1 2 3} {0 0 1 1} 0 0.5 rise
} -result 1.5

test crossing-fall {} -body {
    prototype::crossing {0 1 2 3} {1 1 0 0} 0 0.25 fall
} -result 1.75

test crossing-after-from {an earlier crossing is passed over} -body {
    prototype::crossing {0 1 2 3 4} {0 1 0 0 1} 1.5 0.5 rise
} -result 3.5

test crossing-none {} -body {
    prototype::crossing {0 1 2} {1 1 1} 0 0.5 fall
} -returnCodes error -result {prototype: the waveform does not fall through 0.5 after 0 s}

test crossing-bad-direction {} -body {
    prototype::crossing {0 1} {0 1} 0 0.5 up
} -returnCodes error -result {prototype: a crossing rises or falls, not 'up'}

test hold-gates {} -body {
    list [prototype::hold_gates [prototype::attempt 3]] [prototype::hold_gates [prototype::attempt 4]] \
        [prototype::hold_gates [prototype::attempt 1]]
} -result {{MHD1 H1 rise MHD2 H2 fall} {MHD1 H1N fall MHD2 H2 fall} {}}

cleanupTests
