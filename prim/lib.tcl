# ----------------------------------------------------------------------
# lib.tcl  shared drawing helpers and layout rules
# ----------------------------------------------------------------------

namespace eval heida {
    variable grid 0.005
    variable rule
    variable params [dict create]

    # ------------------------------------------------------------ rules
    # Contact sizes are Magic contact areas (cut plus its metal overlap),
    # so the spacings to capm below are measured from those areas.
    array set rule {
        capm_width       1.000
        capm_m3_encl     0.140
        capm_cc_encl     0.080
        capm_via3_space  0.080
        capm_via2_space  0.100
        capm_m3_space    1.340
        plate_space      1.200

        via1_size        0.260
        via1_metal_ext   0.030
        via2_size        0.280
        via2_m2_ext      0.045
        via2_m3_encl     0.025
        via3_size        0.320
        via3_m4_encl     0.005
        mimcc_size       0.320
        via4_size        1.180
        via4_m5_encl     0.120

        m1_width         0.140
        m1_space         0.140
        m2_width         0.140
        m2_space         0.140
        m3_width         0.300
        m3_space         0.300
        m4_width         0.300
        m4_space         0.300
        m5_width         1.600
        m5_space         1.600

        licon_size       0.170
        licon_gate_space 0.055
        diff_licon_encl  0.060
        poly_endcap      0.130
        poly_space       0.210
        poly_pc_encl     0.050
        poly_pc_end      0.080
        npc_licon_encl   0.100
        npc_space        0.270
        li_width         0.170
        li_space         0.170
        li_licon_ext     0.080
        mcon_size        0.170
        m1_mcon_end      0.060
    }
    # capm.1 capm.3 capm.4 capm.5 capm.8 capm.11 capm.2b
    # via.1a/via.4a via2.1a/via2.4a/met3.4 via3.1/met4.3 via4.1/met5.3
    # met1.1/2 met2.1/2 met3.1 met4.1/2 met5.1/2
    # licon.1 licon.11 licon.5c poly.8 poly.2 licon.14 licon.8 licon.8a
    # li.1 li.3 li.5 ct.1 m1.5 npc.1 npc.2
}

# ---------------------------------------------------------------- numbers

proc heida::r {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "heida: no rule named $name"
    }
    return $rule($name)
}

proc heida::on_grid {x} {
    variable grid
    return [expr {round($x / $grid) * $grid}]
}

proc heida::internal {x} {
    variable grid
    return [expr {round($x / $grid)}]
}

# Magic centres contact cuts in their area, so an area that is an odd
# number of grid steps puts the cuts off grid.
proc heida::cut_span {length} {
    variable grid
    return [expr {floor($length / (2 * $grid) + 1e-9) * 2 * $grid}]
}

proc heida::field {values key default} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

proc heida::fmt {x} {
    return [format %.3f [on_grid $x]]
}

# ---------------------------------------------------------------- parameters

# Every Tcl file in prim/ but this one and the drivers is a primitive,
# and every Tcl file in cells/ is a block drawn from them.
proc heida::load_library {folder} {
    variable params
    foreach file [lsort [glob -directory $folder *.tcl]] {
        if {[file tail $file] ni {lib.tcl build.tcl shared.tcl views.tcl netlist.tcl describe.tcl}} {
            uplevel #0 [list source $file]
        }
    }
    foreach file [lsort [glob -directory [file join $folder params] *.tcl]] {
        uplevel #0 [list source $file]
    }
    set cells [file join [file dirname $folder] cells]
    foreach file [lsort [glob -nocomplain -directory $cells *.tcl]] {
        uplevel #0 [list source $file]
    }
    return $params
}

proc heida::cell_params {cell} {
    variable params
    foreach primitive [dict keys $params] {
        if {[dict exists $params $primitive $cell]} {
            return [list $primitive [dict get $params $primitive $cell]]
        }
    }
    error "heida: no reference instance named $cell"
}

# ---------------------------------------------------------------- drawing
# These procedures run inside Magic and take micrometres.

proc heida::box_um {x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
}

proc heida::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# A cell of that name already on disk is loaded, so its paint and its
# instances are both cleared.
proc heida::new_cell {name} {
    magic::load $name -quiet
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc heida::place {cell instance x y {orient ""}} {
    box_um $x $y $x $y
    getcell $cell child 0 0
    identify $instance
    if {$orient ne ""} {
        $orient
    }
    select clear
}

proc heida::place_array {cell instance x y columns rows pitch_x pitch_y} {
    place $cell $instance $x $y
    select cell $instance
    box_um $x $y [expr {$x + $pitch_x}] [expr {$y + $pitch_y}]
    array $columns $rows
    select clear
}

# A column of cells flipped left to right. Magic flips a cell in place,
# so the flipped cells keep the box that unflipped ones would take.
proc heida::place_column_flipped {cell instance x y rows pitch_y} {
    place $cell $instance $x $y sideways
    select cell $instance
    box_um $x $y [expr {$x + 1.0}] [expr {$y + $pitch_y}]
    array 1 $rows
    select clear
}

proc heida::pin {name layer x0 y0 x1 y1 index {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class inout
    port use $use
}

# A port on metal that a subcell already draws. Only the label and its
# pin rectangle are written, which saves the top cell a metal rectangle.
proc heida::port_label {name layer x0 y0 x1 y1 index {use signal}} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class inout
    port use $use
}

# A copy flipped left to right about the vertical line at x, which the
# child's own origin is mapped onto
proc heida::place_flipped {cell instance x y} {
    box_um $x $y $x $y
    getcell $cell h child 0 0
    identify $instance
    select clear
}

# A bare contact cut, centred on the cell's origin, placed by reference
proc heida::cut_cell {name layer size} {
    new_cell $name
    set half [expr {$size / 2.0}]
    rect $layer -$half -$half $half $half
}

# ---------------------------------------------------------------- shared cells
# A cell without a net is named by its kind and a digest of what sets
# its geometry, so that every row and block that needs it places the same
# structure, and two libraries merged into one chip agree on each name.

namespace eval heida {
    variable shared [dict create]
    variable shared_folder ""
}

# FNV-1a, 32 bits
proc heida::digest {text} {
    set hash 0x811c9dc5
    foreach char [split $text ""] {
        scan $char %c code
        set hash [expr {(($hash ^ $code) * 0x01000193) & 0xffffffff}]
    }
    return [format %08x $hash]
}

# The cell's name, and whether the caller must still draw it in this
# session. A digest met again under another key is an error. Once the
# shared cells have been drawn into their own folder, every block reads
# them from there, so each is one file for every block on the search path.
proc heida::shared_cell {kind key} {
    variable shared
    variable shared_folder
    set name hd$kind[digest "$kind $key"]
    if {[dict exists $shared $name]} {
        if {[dict get $shared $name] ne $key} {
            error "heida: shared cell $name stands for both [dict get $shared $name] and $key"
        }
        return [list $name 0]
    }
    dict set shared $name $key
    if {$shared_folder eq ""} {
        return [list $name 1]
    }
    if {![file exists [file join $shared_folder $name.mag]]} {
        error "heida: shared cell $name ($kind $key) is not in $shared_folder"
    }
    return [list $name 0]
}

# The shared cell's name. When this session has not drawn it yet, the
# command draws it with the name as its first argument.
proc heida::shared_drawn {kind key command} {
    lassign [shared_cell $kind $key] name fresh
    if {$fresh} {
        {*}[linsert $command 1 $name]
    }
    return $name
}

# Every cell in memory but the shared ones, which stay in their folder.
# Magic marks a cell that it reads from there as changed, because it
# scales the cell on reading, so a plain writeall would write it again.
proc heida::save_cells {} {
    variable shared
    set names {}
    foreach name [cellname list allcells] {
        if {$name ne "(UNNAMED)" && ![dict exists $shared $name]} {
            lappend names $name
        }
    }
    writeall force {*}$names
}
