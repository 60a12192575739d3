namespace eval spice {}

proc spice::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc spice::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# the first line of an ngspice log that voids the run, or nothing
proc spice::log_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# the log's text, or an error naming its first voiding line
proc spice::check_log {log} {
    if {[catch {spice::read_text $log} text]} {
        error "spice: cannot read the ngspice log $log: $text"
    }
    set first [spice::log_error $text]
    if {$first ne ""} {
        error "spice: ngspice reported: $first (see $log)"
    }
    return $text
}

# runs

namespace eval spice {
    variable runs
    array set runs {}
}

# ngspice -b deck.spice in each run folder, which holds the deck and its .spiceinit, at
# most jobs at a time with one thread each. Each log goes to ngspice.log in its folder, and
# the command prefix finished, where given, is called with the folder, the exit status and
# the message as each run ends. After an error no new run starts, and the first is raised
# once the runs under way have ended
proc spice::run_folders {folders jobs {finished {}}} {
    variable runs
    array unset runs
    array set runs [list queue $folders running 0 error "" done 0 jobs $jobs finished $finished]
    spice::Fill
    while {$runs(running) > 0} {
        vwait ::spice::runs(done)
    }
    if {$runs(error) ne ""} {
        error $runs(error)
    }
}

proc spice::Fill {} {
    variable runs
    while {$runs(running) < $runs(jobs) && [llength $runs(queue)] && $runs(error) eq ""} {
        set runs(queue) [lassign $runs(queue) folder]

        # ngspice reads .spiceinit from its working folder
        set here [pwd]
        cd $folder
        try {
            set pipe [open |[list env OMP_NUM_THREADS=1 ngspice -b deck.spice 2>@1] r]
        } on error message {
            set runs(error) "spice: cannot start ngspice in $folder: $message"
            return
        } finally {
            cd $here
        }
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list spice::Ended $pipe $folder]
        set runs(log,$pipe) ""
        incr runs(running)
    }
}

proc spice::Ended {pipe folder} {
    variable runs
    append runs(log,$pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    spice::write_text [file join $folder ngspice.log] $runs(log,$pipe)
    unset runs(log,$pipe)
    incr runs(running) -1
    if {[llength $runs(finished)] && [catch {{*}$runs(finished) $folder $status $message} problem]
            && $runs(error) eq ""} {
        set runs(error) $problem
    }
    spice::Fill
    set runs(done) 1
}
