package require Tcl 8.6

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# listed misses
set misses [dict create]
set misses_path [file join $directory misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses.txt:$line_number: expected a test name and a reason"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

proc report {file total passed skipped failed args} {
    dict incr ::counts($file) reports
    foreach name {total passed skipped failed} {
        dict incr ::counts($file) $name [set $name]
    }
}

proc refuse_exit {args} {
    error "test file called exit"
}

# Every file runs in its own interpreter. Skipped tests are named through a
# trace on tcltest::test, because tcltest itself only counts them.
proc run_file {path} {
    global counts misses
    set file [file tail $path]
    set counts($file) [dict create reports 0 total 0 passed 0 skipped 0 failed 0]
    set errors 0
    set here [pwd]
    set child [interp create]
    interp eval $child [list set argv {}]
    interp eval $child [list set argv0 $path]
    interp alias $child exit {} refuse_exit
    interp eval $child {
        package require tcltest
        namespace eval ::unit {
            variable skipped {}
            variable failed {}
            variable passed {}
        }
        proc ::unit::enter {args} {
            variable before [list $::tcltest::numTests(Skipped) $::tcltest::numTests(Failed)]
        }
        proc ::unit::leave {command args} {
            variable before
            variable skipped
            variable failed
            variable passed
            if {$::tcltest::testLevel != 0} {
                return
            }
            lassign $before skipped_before failed_before
            if {$::tcltest::numTests(Skipped) > $skipped_before} {
                lappend skipped [lindex $command 1]
            } elseif {$::tcltest::numTests(Failed) > $failed_before} {
                lappend failed [lindex $command 1]
            } else {
                lappend passed [lindex $command 1]
            }
        }
        trace add execution ::tcltest::test enter ::unit::enter
        trace add execution ::tcltest::test leave ::unit::leave
    }
    interp alias $child ::tcltest::ReportToParent {} report $file

    if {[catch {interp eval $child [list source -encoding utf-8 $path]} message options]} {
        puts "$file: error while sourcing: $message"
        puts [dict get $options -errorinfo]
        set errors 1
    }

    # counts of a file that stopped early or never called cleanupTests
    if {[dict get $counts($file) reports] == 0} {
        catch {interp eval $child ::tcltest::cleanupTests}
    }
    set skipped_names [interp eval $child {set ::unit::skipped}]
    set failed_names [interp eval $child {set ::unit::failed}]
    set passed_names [interp eval $child {set ::unit::passed}]
    interp delete $child
    cd $here

    # nothing is skipped; a listed test runs, its failure is a listed miss, and its
    # pass fails the run until the list is corrected
    dict with counts($file) {}
    foreach name $skipped_names {
        puts "$file: skipped: $name"
    }
    set failed [expr {$failed + $skipped + $errors}]
    set listed 0
    foreach name $failed_names {
        if {[dict exists $misses $name]} {
            puts "$file: listed miss: $name ([dict get $misses $name])"
            incr listed
            incr failed -1
        }
    }
    foreach name $passed_names {
        if {[dict exists $misses $name]} {
            puts "$file: listed in misses.txt but passes now, take it off the list: $name"
            incr failed
            incr passed -1
        }
    }
    puts "$file: $passed passed, $failed failed, $listed listed misses"
    return [list $passed $failed $listed]
}

set paths [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $paths] == 0} {
    puts "no test files in $directory"
    incr failed
}
set listed 0
foreach path $paths {
    lassign [run_file $path] file_passed file_failed file_listed
    incr passed $file_passed
    incr failed $file_failed
    incr listed $file_listed
}

puts "unit: $listed listed misses"
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
