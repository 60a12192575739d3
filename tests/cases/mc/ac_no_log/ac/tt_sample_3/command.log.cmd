bash -e -o pipefail -c 'tclsh benches/ac.tcl'
