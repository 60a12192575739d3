package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root signoff failed.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases failed $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test failed-lists-what-did-not-pass {every item but the passed ones, in the report's order, with its pending mark} -body {
    failed::lines [case_text report.json]
} -result [list \
    "fail spec sat_margin (pending): -0.114 V (at least 0.05) at ss_hot sample 13" \
    "error spec gain_vtim_shared (not pending): 1 of 12 runs gave no value: at ss_hot cells=32, a case" \
    "fail faults diode_drain_open (pending): caught nothing"]

test failed-cuts-long-texts {a text over the width is cut and marked} -body {
    set long [string repeat x 301]
    set text "{\"checks\": {\"spec\": {\"status\": \"fail\", \"items\": \[{\"name\": \"gain\", \"status\": \"fail\", \"text\": \"$long\"}\]}}}"
    string length [lindex [failed::lines $text] 0]
} -result [string length "fail spec gain (not pending): [string repeat x 300]..."]

test failed-keeps-a-text-at-the-width {a text of exactly the width is printed whole} -body {
    set text "{\"checks\": {\"spec\": {\"status\": \"fail\", \"items\": \[{\"name\": \"gain\", \"status\": \"fail\", \"text\": \"[string repeat x 300]\"}\]}}}"
    string match *... [lindex [failed::lines $text] 0]
} -result 0

test failed-refuses-a-report-without-checks {} -body {
    failed::lines [case_text no_checks.json]
} -returnCodes error -result "failed: the report has no checks"

test failed-refuses-an-item-without-status {} -body {
    failed::lines [case_text no_status.json]
} -returnCodes error -result "failed: an item of check spec has no name or status"

test failed-refuses-a-check-without-items {} -body {
    failed::lines [case_text no_items.json]
} -returnCodes error -result "failed: check lef has no items"

test failed-refuses-an-item-without-name {} -body {
    failed::lines {{"checks": {"spec": {"status": "fail", "items": [{"status": "fail", "text": "50 dB"}]}}}}
} -returnCodes error -result "failed: an item of check spec has no name or status"

test failed-refuses-a-garbled-report {} -body {
    failed::lines [case_text garbled.json]
} -returnCodes error -match glob -result "failed: the report is not JSON: *"

test failed-refuses-a-missing-report {} -body {
    failed::main [list [file join $root tests cases failed none.json]]
} -returnCodes error -match glob -result "failed: no report at *none.json"

test failed-needs-one-report {} -body {
    failed::main {}
} -returnCodes error -result "failed: usage: tclsh signoff/failed.tcl REPORT"

cleanupTests
