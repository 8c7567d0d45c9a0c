# ----------------------------------------------------------------------
# views.tcl  writes GDS and LEF of a drawn cell
# ----------------------------------------------------------------------

# Magic writes contact cuts as whole contact areas for cells drawn in the
# same session, so the views are always written from the saved .mag files.

if {[catch {
    set cell $::env(CELL)
    set folder [file normalize $::env(MAGDIR)]
    set gds [file normalize $::env(GDS)]
    set lef [file normalize $::env(LEF)]
    file mkdir [file dirname $gds] [file dirname $lef]
    cd $folder

    units internal
    snap internal
    drc off
    magic::load $cell
    select top cell

    # Magic otherwise writes implant patches into the parent where
    # subcells meet, although the subcells' own implant covers them.
    cif *hier write disable
    cif *array write disable
    gds contacts yes
    gds merge yes
    gds datestamp 0
    gds write $gds
    lef write $lef -hide
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
