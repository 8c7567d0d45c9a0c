# ----------------------------------------------------------------------
# build.tcl  draws one reference instance into Magic cells
# ----------------------------------------------------------------------

# The shared cells are read from their own folder beside the cell's,
# which prim/shared.tcl has drawn first.

if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root prim lib.tcl]
    heida::load_library [file join $root prim]

    set cell $::env(CELL)
    set folder [file normalize $::env(MAGDIR)]
    file mkdir $folder
    cd $folder
    addpath ../shared
    set heida::shared_folder ../shared

    units internal
    snap internal
    drc off
    lassign [heida::cell_params $cell] primitive params
    ${primitive}::draw $cell $params

    magic::load $cell
    cellname delete (UNNAMED)
    heida::save_cells
} message]} {
    puts stderr "magic: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
