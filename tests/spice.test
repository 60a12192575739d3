package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spice.tcl]

# ngspice logs
test log-clean {} -body {
    spice::log_error "Note: Starting dynamic gmin stepping\nWarning: vb1 is floating\nout2_before = 8.4e-01"
} -result {}

test log-error-line {} -body {
    spice::log_error "Doing analysis\nError: RHS \"frame_in\" invalid\nmore"
} -result {Error: RHS "frame_in" invalid}

test log-timestep {} -body {
    spice::log_error "doAnalyses: TRAN:  Timestep too small; time = 1e-05"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-05}

test log-failed-measure {} -body {
    spice::log_error "meas tran out2_after find v(out2) at=6e-05 failed!"
} -result {meas tran out2_after find v(out2) at=6e-05 failed!}

test log-errors-word-inside {} -body {
    spice::log_error "reltol errors are within bounds"
} -result {}

test check-log-clean {} -setup {
    set log [makeFile "Circuit: * deck\nNo. of Data Rows : 67\n" clean.log]
} -body {
    spice::check_log $log
} -cleanup {
    removeFile clean.log
} -match glob -result {Circuit: * deck*No. of Data Rows : 67*}

test check-log-error {} -setup {
    set log [makeFile "ERROR, library file models.lib, section definition mos_xx not found\n" error.log]
} -body {
    spice::check_log $log
} -cleanup {
    removeFile error.log
} -returnCodes error -match glob -result {spice: ngspice reported: ERROR, library file *section definition mos_xx not found (see *error.log)}

test check-log-missing {} -body {
    spice::check_log [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {spice: cannot read the ngspice log *no_such.log*}

cleanupTests
