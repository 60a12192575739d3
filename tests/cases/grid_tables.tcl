# writes grid_*.tsv beside this script: a 32-point table whose figures follow
# simple formulas, and damaged copies of it for the reader's tests
#   tclsh tests/cases/grid_tables.tcl

set folder [file dirname [file normalize [info script]]]

proc row {length vgs vds vsb} {
    set gm_id [expr {$vgs == 0 ? 40.0 : 30.0 - 50.0 * $vgs}]
    if {$length > 0.2} {
        set gm_id [expr {$gm_id + 2.0}]
    }
    set gm_gds [expr {100.0 * ($length / 0.13) * (1.0 + $vds)}]
    set density [expr {1e-9 * pow(10.0, 10.0 * $vgs) * 0.13 / $length}]
    return [list $length $vgs $vds $vsb \
        [format %g $gm_id] \
        [format %g $gm_gds] \
        [format %g $density] \
        [format %g [expr {1e-15 * (1.0 + $vgs)}]] \
        [format %g [expr {0.05 + 0.5 * $vgs}]] \
        [format %g [expr {0.3 + 0.1 * $vsb - 0.05 * $vds}]] \
        [format %.6g [expr {$gm_id * $density / $gm_gds}]] \
        {*}[concat {*}[lmap width {0.15 0.4 1.2 5} {
            list [format %g [expr {$density * (1.0 + 0.1 / $width)}]] \
                [format %g [expr {1e-16 * (1.0 + $vds)}]] \
                [format %g [expr {(-1e-17 + 1e-16 * $vgs) * (1.0 + 0.15 / $width)}]]
        }]]]
}

set head {
# generator: tests/cases/grid_tables.tcl
# device: sg13_lv_nmos
# figures: gm/ID 30 - 50 VGS (40 at VGS 0), plus 2 at L 0.52; gm/gds 100 (L / 0.13) (1 + VDS);
# figures: ID/W 1e-9 10^(10 VGS) 0.13 / L; vth 0.3 + 0.1 VSB - 0.05 VDS;
# figures: gds/W gm/ID ID/W / gm/gds; at each drawn width W, ID/W@W ID/W (1 + 0.1 / W),
# figures: il/W@W 1e-16 (1 + VDS), ig/W@W (-1e-17 + 1e-16 VGS) (1 + 0.15 / W)
L	VGS	VDS	VSB	gm/ID	gm/gds	ID/W	Cgg/W	vdsat	vth	gds/W	ID/W@0.15	il/W@0.15	ig/W@0.15	ID/W@0.4	il/W@0.4	ig/W@0.4	ID/W@1.2	il/W@1.2	ig/W@1.2	ID/W@5	il/W@5	ig/W@5}

set rows {}
foreach length {0.13 0.52} {
    foreach vgs {0 0.1 0.2 0.3} {
        foreach vds {0.1 0.5} {
            foreach vsb {0 0.4} {
                lappend rows [join [row $length $vgs $vds $vsb] \t]
            }
        }
    }
}

# a gm/ID peak inside the branch, at VGS 0.2 for L 0.13 and at VGS 0.1 for L 0.52
set peak_head [string map [list "gm/ID 30 - 50 VGS (40 at VGS 0), plus 2 at L 0.52" \
    "gm/ID 20 24 28 22 16 over VGS at L 0.13, 20 28 24 22 16 at L 0.52"] $head]
set peak_rows {}
foreach length {0.13 0.52} values {{20 24 28 22 16} {20 28 24 22 16}} {
    foreach vgs {0 0.1 0.2 0.3 0.4} gm_id $values {
        foreach vds {0.1 0.5} {
            foreach vsb {0 0.4} {
                lappend peak_rows [join [lreplace [row $length $vgs $vds $vsb] 4 4 $gm_id] \t]
            }
        }
    }
}

proc write {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

set header_line [lindex [split [string trim $head] \n] end]
write grid_table.tsv "[string trimleft $head]\n[join $rows \n]\n"
write grid_peak.tsv "[string trimleft $peak_head]\n[join $peak_rows \n]\n"
write grid_empty.tsv ""
write grid_no_vth.tsv [string map [list "\tvth\t" "\tvt\t"] "[string trimleft $head]\n[join $rows \n]\n"]
write grid_short_row.tsv "[string trimleft $head]\n[join [lreplace $rows 5 5 [join [lrange [split [lindex $rows 5] \t] 0 end-1] \t]] \n]\n"
write grid_garbled.tsv "[string trimleft $head]\n[join [lreplace $rows 7 7 [string map {0.3 0.3x} [lindex $rows 7]]] \n]\n"
write grid_nan.tsv "[string trimleft $head]\n[join [lreplace $rows 9 9 [regsub {\t[^\t]+$} [lindex $rows 9] "\tnan"]] \n]\n"
write grid_missing_point.tsv "[string trimleft $head]\n[join [lreplace $rows 12 12] \n]\n"
write grid_repeated_point.tsv "[string trimleft $head]\n[join [lreplace $rows 12 12 [lindex $rows 11]] \n]\n"
write grid_no_device.tsv "[string map {"# device: sg13_lv_nmos\n" ""} [string trimleft $head]]\n[join $rows \n]\n"
