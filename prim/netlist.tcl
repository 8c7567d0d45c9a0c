# ----------------------------------------------------------------------
# netlist.tcl  writes a reference instance's SPICE subcircuit
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prim lib.tcl]
heida::load_library [file join $root prim]

lassign $argv cell output
lassign [heida::cell_params $cell] primitive params
set text [${primitive}::netlist $cell $params]
set channel [open $output w]
puts -nonewline $channel $text
close $channel
