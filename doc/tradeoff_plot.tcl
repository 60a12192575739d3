package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. sizer spec.tcl]

namespace eval tradeoff {
    # plain decimals only, because [string is double] also takes nan, inf and hex
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # a frame-end charge gain under this (mV/e) is drawn on it with an open marker
    variable floor 1e-4

    variable columns {corner balance_a settle_us gain_end_mv_per_e}

    # page and plot area (px)
    variable width 640
    variable height 480
    variable left 72
    variable right 470
    variable top 28
    variable bottom 416

    variable colours {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b #e377c2 #17becf}
}

proc tradeoff::read_text {path} {
    if {![file exists $path]} {
        error "tradeoff: $path does not exist"
    }
    if {[catch {
        set channel [open $path r]
        try {
            fconfigure $channel -encoding utf-8
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "tradeoff: cannot read $path: $message"
    }
    return $text
}

proc tradeoff::Value {path line_number name text} {
    variable number
    if {$text eq ""} {
        error "tradeoff: $path:$line_number: column $name is empty"
    }
    if {![regexp $number $text]} {
        error "tradeoff: $path:$line_number: column $name is not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value in {Inf -Inf}} {
        error "tradeoff: $path:$line_number: column $name is out of range: $text"
    }
    return $value
}

# runs of the study as a dict of corner to {balance settle gain} triples, corners in
# the order they first appear and each corner's runs in order of rising balance
proc tradeoff::read_study {path} {
    variable columns
    set text [read_text $path]

    set header {}
    set runs [dict create]
    set first_line [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]

        # header
        if {![llength $header]} {
            set header $fields
            foreach name $columns {
                set found [lsearch -exact -all $header $name]
                if {![llength $found]} {
                    error "tradeoff: $path:$line_number: the header has no column $name"
                }
                if {[llength $found] > 1} {
                    error "tradeoff: $path:$line_number: the header has column $name [llength $found] times"
                }
                set position($name) [lindex $found 0]
            }
            continue
        }

        # run
        if {[llength $fields] != [llength $header]} {
            error "tradeoff: $path:$line_number: expected [llength $header] fields, found [llength $fields]"
        }
        set corner [string trim [lindex $fields $position(corner)]]
        if {$corner eq ""} {
            error "tradeoff: $path:$line_number: column corner is empty"
        }
        foreach name {balance_a settle_us gain_end_mv_per_e} {
            set value($name) [Value $path $line_number $name [string trim [lindex $fields $position($name)]]]
        }
        set balance $value(balance_a)
        if {$balance < 0} {
            error "tradeoff: $path:$line_number: column balance_a is negative: [lindex $fields $position(balance_a)]"
        }
        if {$value(settle_us) <= 0} {
            error "tradeoff: $path:$line_number: column settle_us is not above zero: [lindex $fields $position(settle_us)]"
        }
        set key [list $corner [expr {$balance + 0.0}]]
        if {[dict exists $first_line $key]} {
            error "tradeoff: $path:$line_number: column balance_a repeats\
                [lindex $fields $position(balance_a)] for corner $corner, first given at line [dict get $first_line $key]"
        }
        dict set first_line $key $line_number
        dict lappend runs $corner [list $balance $value(settle_us) $value(gain_end_mv_per_e)]
    }

    if {![llength $header]} {
        error "tradeoff: $path has no header line"
    }
    if {![dict size $runs]} {
        error "tradeoff: $path has a header but no runs"
    }
    return [dict map {corner points} $runs {lsort -real -index 0 $points}]
}

# the settle max (us) and charge_gain min (mV/e) of the [[spec]] rows of a limits file
proc tradeoff::read_limits {path} {
    set limits [dict create]
    foreach {row bound unit} {settle max us charge_gain min mV/e} {
        set value [spec::limit $path $row $bound]
        if {$value <= 0 || $value == Inf} {
            error "tradeoff: the $bound of the $row row of $path cannot be drawn on a logarithmic axis: $value"
        }

        # the axes are drawn in us and mV/e, so a row in other units would be misplaced
        lassign [spec::limit_entry $path $row unit] line_number text
        if {![regexp {^"([^"\\]*)"$} $text -> given] || $given ne $unit} {
            error "tradeoff: $path:$line_number: the $row row gives unit $text, the plot is drawn in $unit"
        }
        dict set limits ${row}_$bound [expr {double($value)}]
    }
    return $limits
}

# power of ten of the decade that holds a positive value
proc tradeoff::exponent {value} {
    set power [expr {int(floor(log10($value)))}]
    if {10.0 ** ($power + 1) <= $value} {
        incr power
    }
    if {10.0 ** $power > $value} {
        incr power -1
    }
    return $power
}

# a charge gain as drawn and whether its marker is open
proc tradeoff::clamp {gain} {
    variable floor
    if {$gain < $floor} {
        return [list $floor 1]
    }
    return [list $gain 0]
}

# first and last power of ten of an axis. A greatest value that sits exactly on a decade
# gets the decade above it, so a limit of 1 mV/e is not drawn on the plot edge.
proc tradeoff::decades {values} {
    if {![llength $values]} {
        error "tradeoff: no values to place on an axis"
    }
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "tradeoff: $value cannot be placed on a logarithmic axis"
        }
    }
    set sorted [lsort -real $values]
    return [list [exponent [lindex $sorted 0]] [expr {[exponent [lindex $sorted end]] + 1}]]
}

# pixel of a value on an axis of decades low to high drawn from pixel start to end
proc tradeoff::place {value low high start end} {
    expr {$start + (log10($value) - $low) / double($high - $low) * ($end - $start)}
}

proc tradeoff::pixel {value} {
    format %.2f $value
}

proc tradeoff::decade_label {power} {
    if {$power >= 0} {
        return 1[string repeat 0 $power]
    }
    return 0.[string repeat 0 [expr {-$power - 1}]]1
}

# a current in amperes as "3.3 nA", and a balance of 0 as "none"
proc tradeoff::engineering {value} {
    if {$value == 0} {
        return none
    }
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {}}
    set group [expr {max(-15, min(0, 3 * int(floor([exponent $value] / 3.0))))}]
    set mantissa [format %.3g [expr {$value / 10.0 ** $group}]]
    if {$mantissa >= 1000 && $group < 0} {
        incr group 3
        set mantissa [format %.3g [expr {$value / 10.0 ** $group}]]
    }
    return "$mantissa [dict get $prefixes $group]A"
}

proc tradeoff::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc tradeoff::svg {study_path runs limits} {
    variable floor
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colours
    if {[string first -- $study_path] >= 0 || [string index $study_path end] eq "-"} {
        error "tradeoff: the study path $study_path cannot be written into an XML comment"
    }
    set settle_max [dict get $limits settle_max]
    set gain_min [dict get $limits charge_gain_min]

    # axis ranges
    set gains [list $gain_min]
    set settles [list $settle_max]
    dict for {corner points} $runs {
        foreach point $points {
            lassign $point balance settle gain
            lappend gains [lindex [clamp $gain] 0]
            lappend settles $settle
        }
    }
    lassign [decades $gains] x_low x_high
    lassign [decades $settles] y_low y_high
    set plot_width [expr {$right - $left}]
    set plot_height [expr {$bottom - $top}]

    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- written by doc/tradeoff_plot.tcl from $study_path; rerun it rather than editing this file -->"
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # passing region
    set x_gain [pixel [place $gain_min $x_low $x_high $left $right]]
    set y_settle [pixel [place $settle_max $y_low $y_high $bottom $top]]
    lappend lines "<rect id=\"passing-region\" x=\"$x_gain\" y=\"$y_settle\"\
        width=\"[pixel [expr {$right - $x_gain}]]\" height=\"[pixel [expr {$bottom - $y_settle}]]\" fill=\"#e3f2e1\"/>"

    # x axis
    lappend lines {<g id="x-axis" stroke="black">}
    for {set power $x_low} {$power <= $x_high} {incr power} {
        set x [pixel [place 1e$power $x_low $x_high $left $right]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 6}]\"/>"
        lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 20}]\" text-anchor=\"middle\"\
            stroke=\"none\">[decade_label $power]</text>"
        if {$power == $x_high} {
            continue
        }
        foreach step {2 3 4 5 6 7 8 9} {
            set x [pixel [place ${step}e$power $x_low $x_high $left $right]]
            lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 3}]\"/>"
        }
    }
    lappend lines "<text x=\"[pixel [expr {($left + $right) / 2.0}]]\" y=\"[expr {$bottom + 42}]\"\
        text-anchor=\"middle\" stroke=\"none\">charge gain at the frame end (mV/e)</text>"
    lappend lines </g>

    # y axis
    lappend lines {<g id="y-axis" stroke="black">}
    for {set power $y_low} {$power <= $y_high} {incr power} {
        set y [pixel [place 1e$power $y_low $y_high $bottom $top]]
        lappend lines "<line x1=\"[expr {$left - 6}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
        lappend lines "<text x=\"[expr {$left - 9}]\" y=\"[pixel [expr {$y + 4}]]\" text-anchor=\"end\"\
            stroke=\"none\">[decade_label $power]</text>"
        if {$power == $y_high} {
            continue
        }
        foreach step {2 3 4 5 6 7 8 9} {
            set y [pixel [place ${step}e$power $y_low $y_high $bottom $top]]
            lappend lines "<line x1=\"[expr {$left - 3}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
        }
    }
    set middle [pixel [expr {($top + $bottom) / 2.0}]]
    lappend lines "<text x=\"20\" y=\"$middle\" text-anchor=\"middle\" stroke=\"none\"\
        transform=\"rotate(-90 20 $middle)\">settle_us (us)</text>"
    lappend lines </g>
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$plot_height\"\
        fill=\"none\" stroke=\"black\"/>"

    # limits
    lappend lines "<line id=\"settle-limit\" x1=\"$left\" y1=\"$y_settle\" x2=\"$right\" y2=\"$y_settle\"\
        stroke=\"#555555\" stroke-dasharray=\"6 4\"/>"
    lappend lines "<text x=\"[expr {$right - 4}]\" y=\"[pixel [expr {$y_settle - 4}]]\" text-anchor=\"end\"\
        fill=\"#555555\">settle row [format %g $settle_max] us</text>"
    lappend lines "<line id=\"charge-gain-limit\" x1=\"$x_gain\" y1=\"$top\" x2=\"$x_gain\" y2=\"$bottom\"\
        stroke=\"#555555\" stroke-dasharray=\"6 4\"/>"

    # the gain label runs up the line, because the line can sit close to the legend
    set x [pixel [expr {$x_gain + 14}]]
    set y [expr {$top + 6}]
    lappend lines "<text x=\"$x\" y=\"$y\" text-anchor=\"end\" transform=\"rotate(-90 $x $y)\"\
        fill=\"#555555\">charge_gain row [format %g $gain_min] mV/e</text>"

    # corners
    set index 0
    set legend {}
    dict for {corner points} $runs {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set coordinates {}
        set markers {}
        set clamped 0
        foreach point $points {
            lassign $point balance settle gain
            lassign [clamp $gain] gain open
            if {$open} {
                set clamped 1
            }
            set x [pixel [place $gain $x_low $x_high $left $right]]
            set y [pixel [place $settle $y_low $y_high $bottom $top]]
            lappend coordinates $x,$y
            set fill [expr {$open ? "white" : $colour}]
            lappend markers "<circle cx=\"$x\" cy=\"$y\" r=\"3.5\" fill=\"$fill\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
            lappend markers "<text x=\"[pixel [expr {$x + 6}]]\" y=\"[pixel [expr {$y - 6}]]\" font-size=\"10\"\
                fill=\"$colour\">[engineering $balance]</text>"
        }
        lappend lines "<g class=\"corner\">"
        lappend lines "<polyline points=\"[join $coordinates { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        lappend lines {*}$markers
        lappend lines </g>
        lappend legend $corner $colour $clamped
        incr index
    }

    # legend
    lappend lines {<g id="legend">}
    set y [expr {$top + 14}]
    foreach {corner colour clamped} $legend {
        lappend lines "<circle cx=\"[expr {$right + 20}]\" cy=\"[expr {$y - 4}]\" r=\"3.5\" fill=\"$colour\"\
            stroke=\"$colour\" stroke-width=\"1.5\"/>"
        lappend lines "<text x=\"[expr {$right + 30}]\" y=\"$y\">[escape $corner]</text>"
        if {$clamped} {
            incr y 14
            lappend lines "<text x=\"[expr {$right + 30}]\" y=\"$y\" font-size=\"10\"\
                fill=\"$colour\">open: under [format %g $floor] mV/e</text>"
        }
        incr y 20
    }
    lappend lines </g>
    lappend lines </svg>
    return [join $lines \n]\n
}

proc tradeoff::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh doc/tradeoff_plot.tcl STUDY.tsv LIMITS.toml OUT.svg"
    }
    lassign $arguments study_path limits_path out_path
    set text [svg $study_path [read_study $study_path] [read_limits $limits_path]]

    # the plot appears under its own name only once it is complete
    set temporary $out_path.tmp
    if {[catch {
        set channel [open $temporary w]
        try {
            fconfigure $channel -encoding utf-8 -translation lf
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $temporary $out_path
    } message]} {
        file delete $temporary
        error "tradeoff: cannot write $out_path: $message"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {tradeoff::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
