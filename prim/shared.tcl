# ----------------------------------------------------------------------
# shared.tcl  draws the cells without a net that blocks share
# ----------------------------------------------------------------------

# Every reference instance is drawn once in a scratch folder, and only
# the shared cells that the drawings asked for are saved.

if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root prim lib.tcl]
    heida::load_library [file join $root prim]

    set folder [file normalize $::env(MAGDIR)]
    set scratch [file join $folder scratch]
    file mkdir $scratch
    cd $scratch

    units internal
    snap internal
    drc off
    foreach cell $::env(CELLS) {
        lassign [heida::cell_params $cell] primitive params
        ${primitive}::draw $cell $params
    }

    cd $folder
    foreach name [dict keys $heida::shared] {
        magic::load $name
        save $name
    }
    file delete -force $scratch
} message]} {
    puts stderr "magic: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
