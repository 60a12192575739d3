# the kit's xschemrc picks its files by PDK, which another kit's setup may have left set
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells and device sizes
set project_xschem [file dirname [file normalize [info script]]]
set project_root [file dirname $project_xschem]
append XSCHEM_LIBRARY_PATH :$project_xschem
source [file join $project_root sizer sizes.tcl]

# xschem carries on after an error in this file and writes w=? into the netlist, so exit here
if {[catch {sizes::load [file join $project_root design pixel_amp.sizes]} message]} {
    puts stderr $message
    exit 1
}
