# ----------------------------------------------------------------------
# netlist.tcl  writes a reference instance's SPICE subcircuit
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim lib.tcl]
foreach file [glob -directory [file join $root prim] *.tcl] {
    if {[file tail $file] ni {lib.tcl netlist.tcl build.tcl views.tcl}} {
        source $file
    }
}
heida::load_params [file join $root prim params]

lassign $argv cell output
lassign [heida::cell_params $cell] primitive params
set text [${primitive}::netlist $cell $params]
set channel [open $output w]
puts -nonewline $channel $text
close $channel
