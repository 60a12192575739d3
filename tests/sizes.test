package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizes.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

test load-count {} -body {
    sizes::load [case sizes_ok.sizes]
} -result 1

test get-value {} -body {
    sizes::load [case sizes_ok.sizes]
    list [sizes::get MIN1 w] [sizes::um MIN1 l]
} -result {3.0 0.5u}

test get-unknown-device {} -body {
    sizes::load [case sizes_ok.sizes]
    sizes::get MNOPE w
} -returnCodes error -result {sizes: no w for MNOPE}

test load-missing-file {} -body {
    sizes::load [case no_such.sizes]
} -returnCodes error -match glob -result {sizes: cannot read *}

test load-no-m-column {} -body {
    sizes::load [case sizes_no_m.sizes]
} -returnCodes error -match glob -result {*:1: header has no column m}

test load-short-row {} -body {
    sizes::load [case sizes_short_row.sizes]
} -returnCodes error -match glob -result {*:2: expected 4 fields, found 3}

test load-garbled {} -body {
    sizes::load [case sizes_garbled.sizes]
} -returnCodes error -match glob -result {*:2: MIN1 l is not a positive number: half}

test load-fraction-m {} -body {
    sizes::load [case sizes_fraction_m.sizes]
} -returnCodes error -match glob -result {*MIN1 m is not a whole number: 1.5}

test load-empty {} -body {
    sizes::load [case sizes_empty.sizes]
} -returnCodes error -match glob -result {*holds no devices}

test load-project-sizes {} -body {
    sizes::load [file join $root design pixel_amp.sizes]
} -result 36

test load-predicted {the prediction table adds figures, and current lines give the references} -body {
    list [sizes::load [case sizes_predicted.sizes]] [sizes::get MIN1 gm] [sizes::current stage1]
} -result {2 58.8 6e-06}

test load-no-prediction {a device without a prediction row has no predicted figure} -body {
    sizes::load [case sizes_predicted.sizes]
    sizes::get MSW1 id
} -returnCodes error -result {sizes: no id for MSW1}

test load-garbled-prediction {} -body {
    sizes::load [case sizes_garbled_prediction.sizes]
} -returnCodes error -match glob -result {*:5: MIN1 gm is not a number: lots}

test load-orphan-prediction {} -body {
    sizes::load [case sizes_orphan_prediction.sizes]
} -returnCodes error -match glob -result {*:5: MIN2 has a prediction but no size}

test load-prediction-size-column {the prediction table cannot change a size} -body {
    sizes::load [case sizes_prediction_size_column.sizes]
} -returnCodes error -match glob -result {*:4: the prediction table repeats the size column l}

test load-dash-width {a size column never holds -} -body {
    sizes::load [case sizes_dash_width.sizes]
} -returnCodes error -match glob -result {*:2: MIN1 w is not a positive number: -}

test load-corners {each corner line opens a prediction table of its own} -body {
    sizes::load [case sizes_corners.sizes]
    list [sizes::corners] [sizes::corner ss_hot] [sizes::predicted tt MIN1 gm] [sizes::predicted ss_hot MIN1 gm]
} -result {{tt ss_hot} {table ss.125 vdd 1.08} 58.8 51.2}

test load-corners-no-unnamed {a corner's figures are not the size table's} -body {
    sizes::load [case sizes_corners.sizes]
    sizes::get MIN1 gm
} -returnCodes error -result {sizes: no gm for MIN1}

test predicted-missing-corner {} -body {
    sizes::load [case sizes_corners.sizes]
    sizes::predicted ff_cold MIN1 gm
} -returnCodes error -result {sizes: no gm for MIN1 at ff_cold}

test corner-unknown {} -body {
    sizes::load [case sizes_corners.sizes]
    sizes::corner ff_cold
} -returnCodes error -result {sizes: no corner ff_cold}

test load-corner-garbled {a garbled figure in a corner's table} -body {
    sizes::load [case sizes_corner_garbled.sizes]
} -returnCodes error -match glob -result {*:10: MIN1 gm at ss_hot is not a number: lots}

test load-corner-line-garbled {} -body {
    sizes::load [case sizes_corner_line_garbled.sizes]
} -returnCodes error -match glob -result {*:4: a corner line is corner NAME TABLE VDD, such as corner ss_hot ss.125 1.08: corner ss_hot ss125 1.08}

test load-corner-twice {} -body {
    sizes::load [case sizes_corner_twice.sizes]
} -returnCodes error -match glob -result {*:8: corner tt is given twice}

test load-corner-no-table {} -body {
    sizes::load [case sizes_corner_no_table.sizes]
} -returnCodes error -match glob -result {*: corner ss_hot has no table}

test load-corner-no-header {} -body {
    sizes::load [case sizes_corner_no_header.sizes]
} -returnCodes error -match glob -result {*:5: corner tt is not followed by a device header}

test load-unnamed-after-corner {} -body {
    sizes::load [case sizes_unnamed_after_corner.sizes]
} -returnCodes error -match glob -result {*:8: a prediction table needs a corner line before it}

test load-project-corners {the committed file predicts the three locked corners} -body {
    sizes::load [file join $root design pixel_amp.sizes]
    lmap name [sizes::corners] {list $name {*}[dict values [sizes::corner $name]]}
} -result {{tt tt.27 1.2} {ss_hot ss.125 1.08} {ff_cold ff.-40 1.32}}

test load-bad-current {} -body {
    sizes::load [case sizes_bad_current.sizes]
} -returnCodes error -match glob -result {*:3: a current line is current NAME AMPERES: *}

test current-unknown {} -body {
    sizes::load [case sizes_ok.sizes]
    sizes::current stage1
} -returnCodes error -result {sizes: no current stage1}

cleanupTests
