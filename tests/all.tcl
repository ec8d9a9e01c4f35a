# Runs every test of the project's own Tcl code and prints 'N passed, N failed'

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
harness::load_misses [file join $here known_misses.txt]
foreach file [lsort [glob [file join $here test_*.tcl]]] {
    puts "== [file tail $file]"
    source $file
}
exit [harness::summary]
