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

# what a background ngspice has printed, kept in the named variable; once it has
# exited, its log is written and its exit status and message are returned
proc spice::read_pipe {pipe name log} {
    upvar #0 $name text
    append text [read $pipe]
    if {![eof $pipe]} {
        return {}
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    spice::write_text $log $text
    return [list $status $message]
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
