# The items of a signoff report that did not pass, one line each, with the pending row's
# mark where signoff/pending holds one. CI prints them after the pending list, so that the
# last lines of its output name what failed. This repeats the report and judges nothing.
#
#   tclsh signoff/failed.tcl REPORT
#
# A missing, garbled or incomplete report exits 1.
package require Tcl 8.6
package require json

namespace eval failed {
    # longest text printed of an item
    variable width 300
}

# one line for each item whose status is not pass, in the report's order
proc failed::lines {text} {
    variable width
    if {[catch {json::json2dict $text} report]} {
        error "failed: the report is not JSON: $report"
    }
    if {[catch {dict get $report checks} checks]} {
        error "failed: the report has no checks"
    }
    set lines {}
    dict for {check body} $checks {
        if {[catch {dict get $body items} items]} {
            error "failed: check $check has no items"
        }
        foreach item $items {
            if {[catch {dict get $item status} status] || [catch {dict get $item name} name]} {
                error "failed: an item of check $check has no name or status"
            }
            if {$status eq "pass"} {
                continue
            }
            set said [expr {[dict exists $item text] ? [dict get $item text] : ""}]
            if {[string length $said] > $width} {
                set said "[string range $said 0 [expr {$width - 1}]]..."
            }
            set mark [expr {[dict exists $item pending] ? "pending" : "not pending"}]
            lappend lines "$status $check $name ($mark): $said"
        }
    }
    return $lines
}

proc failed::main {argv} {
    if {[llength $argv] != 1} {
        error "failed: usage: tclsh signoff/failed.tcl REPORT"
    }
    set path [lindex $argv 0]
    if {[catch {open $path r} channel]} {
        error "failed: no report at $path"
    }
    set text [read $channel]
    close $channel
    set lines [failed::lines $text]
    puts "signoff report, items not passed: [llength $lines]"
    foreach line $lines {
        puts "  $line"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {failed::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
