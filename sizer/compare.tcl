namespace eval compare {}

# a finite number, as Tcl's own test also takes nan and inf
proc compare::number {text} {
    return [regexp -nocase {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?\s*$} $text]
}

# each figure of a check against its simulation, held to a limit where the figure is
# gated; a miss is excused where the pending list names it under the prefix, and a
# listed key that is met or unknown fails. Returns the report lines and the failures.
proc compare::figures {expected simulated listed limit gated prefix} {
    set check [string trimright [lindex [split $prefix :] end-1] :]
    set lines {}
    set failures {}
    set corners {}
    foreach key [dict keys $expected] {
        if {[regexp {^([^:]+):} $key -> corner] && $corner ni $corners} {
            lappend corners $corner
        }
    }
    foreach key [dict keys $expected] {
        if {![dict exists $simulated $key]} {
            error "$check: the simulation gives no $key"
        }
        set value [dict get $expected $key]
        set reference [dict get $simulated $key]
        set figure [lindex [split $key .] end]
        if {![compare::number $value] || ![compare::number $reference]} {
            error "$check: $key is not a number: predicted $value, simulated $reference"
        }
        if {$reference == 0} {
            error "$check: the simulation gives zero for $key"
        }
        set error [expr {($value - $reference) / abs($reference)}]
        set text [format "%-20s predicted %-11.4g simulated %-11.4g %+6.1f %%" $key $value $reference \
            [expr {$error * 100}]]
        if {$figure ni $gated} {
            lappend lines "$text   printed"
            continue
        }
        set missed [expr {abs($error) > $limit}]
        set known [expr {$key in $listed}]
        if {$missed && $known} {
            lappend lines "$text   listed miss"
        } elseif {$missed} {
            lappend lines "$text   MISS"
            lappend failures "$check: unlisted miss $key: predicted [format %.4g $value],\
                simulated [format %.4g $reference] ([format %+.1f [expr {$error * 100}]] %)"
        } elseif {$known} {
            lappend lines "$text   met, but listed"
            lappend failures "$check: listed miss $key is met now ([format %+.1f [expr {$error * 100}]] %);\
                take $prefix$key off signoff/pending"
        } else {
            lappend lines "$text   met"
        }
    }
    foreach key $listed {
        if {[dict exists $expected $key]} {
            continue
        }
        if {![llength $corners]} {
            lappend failures "$check: signoff/pending lists $prefix$key, which is not a figure of the check"
        } elseif {![regexp {^([^:]+):} $key -> corner]} {
            lappend failures "$check: signoff/pending lists $prefix$key, which names no corner\
                (${prefix}CORNER:DEVICE.FIGURE)"
        } elseif {$corner ni $corners} {
            lappend failures "$check: signoff/pending lists $prefix$key, at corner $corner,\
                which the check does not run ([join $corners {, }])"
        } else {
            lappend failures "$check: signoff/pending lists $prefix$key, which is not a figure of the check"
        }
    }
    return [list $lines $failures]
}
