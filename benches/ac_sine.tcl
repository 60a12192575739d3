source [file join [file dirname [info script]] ac.tcl]

# the ac bench with its sine reading, at tt on the extracted cell of the last signoff run
set netlist [file join $frame::root build signoff pixel_amp spec ac tt cells.spice]
if {![file exists $netlist]} {
    puts stderr "ac_sine: $netlist is missing; run make signoff first"
    exit 1
}
set folder [file join $frame::root build ac_sine]
file delete -force $folder
frame::outside_signoff $folder $netlist
if {[catch {frame::in_folder $folder {ac::run 1}} message]} {
    puts stderr $message
    exit 1
}
