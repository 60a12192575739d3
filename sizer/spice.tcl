namespace eval spice {}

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
    if {[catch {
        set channel [open $log r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "spice: cannot read the ngspice log $log: $message"
    }
    set first [spice::log_error $text]
    if {$first ne ""} {
        error "spice: ngspice reported: $first (see $log)"
    }
    return $text
}
