# ----------------------------------------------------------------------
# heida_cmp.tcl  Strong-ARM comparator drawn from mos_row and rings
# ----------------------------------------------------------------------

namespace eval heida_cmp {
    variable strap_width 0.34
    variable strap_gap   0.40
    variable row_gap     0.60
    variable well_gap    2.20
    variable cross_pitch 0.42
}
# m3.1 m3.2 via2.4a, m2.2 between crossings, diff/tap.9 with the well's margin

# ------------------------------------------------------------ heida_cmp
# Every row is mirrored about the cell's centre line, and the three left
# halves with their straps form one cell that is placed twice, the second
# copy flipped. The input row holds the pair round the tail, so both
# inputs and the tail share one centroid, and gate capacitors K and L on
# DP and DN, which lengthen the integration and so lower the input-
# referred noise. The input row maps every net to itself. Its tail takes
# CLK on a bus above the row and on one below (CLKB, joined to CLK at the
# strap), so that DP and DN each lie between an input and a clock bus.
# The NMOS latch
# and logic row and the PMOS row in its n-well ring map each P net to its
# N partner. Letters of a row name its devices only within that row.

dict set heida::params heida_cmp heida_cmp {
    input {
        device   nfet_01v8
        w        2.0
        l        0.5
        pattern  dAACKKLLDBBBBDLLKKCAAd
        devices {
            A {d DP  g INP  s T}
            B {d DN  g INN  s T}
            C {d T   g CLK  s VSS}
            D {d T   g CLKB s VSS}
            K {d VSS g DP   s VSS}
            L {d VSS g DN   s VSS}
        }
        tracks   {VSS _ _ DP T DN _ _ _}
        buses    {INP INN DP DN CLK CLKB VSS}
        through  {INP INN DP DN CLK CLKB}
        joined   {CLKB CLK}
        matched  {A B}
        mirror   {}
        dummy    VSS
        bulk     VSS
    }
    logic {
        device   nfet_01v8
        w        1.0
        l        0.36
        pattern  dPQdAAdVWXYdBBdRSd
        tracks   {VSS OUTP XP DP VALID}
        buses    {XP OUTN XN VSS}
        devices {
            A {d XP    g XN   s DP}
            B {d XN    g XP   s DN}
            P {d OUTP  g OUTN s SP}
            Q {d SP    g XP   s VSS}
            R {d SN    g XN   s VSS}
            S {d OUTN  g OUTP s SN}
            V {d VALID g XP   s SV1}
            W {d SV1   g XN   s VSS}
            X {d SV2   g XP   s VSS}
            Y {d VALID g XN   s SV2}
        }
        matched  {}
        mirror   {XP XN DP DN OUTP OUTN SP SN SV1 SV2}
        local    {SP SV1}
        dummy    VSS
        bulk     VSS
    }
    pmos {
        device   pfet_01v8
        w        1.0
        l        0.36
        pattern  dHIdCCEEAAdLMdBBFFGGdKJd
        tracks   {VALID XP DP OUTP VDD}
        buses    {XP CLK OUTN XN VDD}
        devices {
            C {d DP    g CLK  s VDD}
            E {d XP    g CLK  s VDD}
            A {d XP    g XN   s VDD}
            B {d XN    g XP   s VDD}
            F {d XN    g CLK  s VDD}
            G {d DN    g CLK  s VDD}
            H {d OUTP  g XP   s VDD}
            J {d OUTN  g XN   s VDD}
            K {d OUTN  g OUTP s VDD}
            I {d OUTP  g OUTN s VDD}
            L {d VALID g XP   s VDD}
            M {d VALID g XN   s VDD}
        }
        matched  {}
        mirror   {XP XN DP DN OUTP OUTN}
        dummy    VDD
        bulk     VDD
    }
    straps   {DP CLK VALID OUTP XP XN OUTN}
    crossing {OUTP XP XN OUTN}
    labels   {T DP DN XP SP SV1}
    ports    {VDD VSS INP INN CLK OUTP OUTN VALID}
}

# ================================================================ rows

proc heida_cmp::row_names {} {
    return {input logic pmos}
}

# The N partner of a P net and the other way round, as the latch rows
# map them
proc heida_cmp::partner {params net} {
    foreach {first second} [dict get $params logic mirror] {
        if {$net eq $first} {
            return $second
        }
        if {$net eq $second} {
            return $first
        }
    }
    return $net
}

# Rows share the wider pitches that leave room for via2 pads between
# neighbouring tracks and gate buses, and leave every bus to the cell.
proc heida_cmp::row {params name} {
    set row [dict get $params $name]
    dict set row track_pitch 0.42
    dict set row bus_pitch 0.42
    dict set row pads 0
    dict set row lattice 1
    return $row
}

# ================================================================ layout
# The left half is laid out here, in the cell's coordinates. Straps on
# met3 stand left of the rows, one per net in the order given from the
# rows outwards. The n-well ring holds the PMOS row and the straps beside
# it, so that gate buses reach their straps on li inside the well.

proc heida_cmp::strap_pitch {} {
    variable strap_width
    return [expr {$strap_width + [heida::r m3_space]}]
}

proc heida_cmp::layout {params} {
    variable strap_gap
    variable row_gap
    variable well_gap
    variable cross_pitch
    set straps [dict get $params straps]

    # ------------------------------------------------ rows about the centre
    set half_width 0.0
    foreach name [row_names] {
        set geometry [mos_row::geometry [row $params $name]]
        dict set geometries $name $geometry
        set half_width [expr {max($half_width, [dict get $geometry centre])}]
    }
    set ring_room [expr {$::ring::margin + $::ring::band + $::ring::well_encl}]
    set rows_left [expr {[mos_row::pad_offset] + [mos_row::pad_width] + $strap_gap \
        + [llength $straps] * [strap_pitch] + $ring_room}]
    set centre [heida::on_grid [expr {$rows_left + $half_width}]]

    set strap_x [dict create]
    set k 0
    foreach net $straps {
        dict set strap_x $net [expr {$centre - $half_width - [mos_row::pad_offset] - [mos_row::pad_width] \
            - $strap_gap - [strap_pitch] * $k - [strap_pitch] / 2.0}]
        incr k
    }
    set pad_x [expr {$centre - $half_width - [mos_row::pad_offset] - [mos_row::pad_width] / 2.0}]

    set y 0.0
    set origins {}
    set boxes {}
    foreach name [row_names] {
        set geometry [dict get $geometries $name]
        lassign [mos_row::extent $geometry] x0 y0 x1 y1
        if {$name eq "pmos"} {
            set y [expr {$y + $well_gap - $row_gap}]
        }
        set origin_y [heida::on_grid [expr {$y - $y0}]]
        set origin_x [heida::on_grid [expr {$centre - [dict get $geometry centre]}]]
        dict set origins $name [list $origin_x $origin_y]
        dict set boxes $name [list $origin_x [expr {$origin_y + $y0}] \
            [expr {$origin_x + [dict get $geometry right]}] [expr {$origin_y + $y1}]]
        set y [expr {$origin_y + $y1 + $row_gap}]
    }

    # ------------------------------------------------ crossings and rings
    set logic_top [lindex [dict get $boxes logic] 3]
    set crossings [dict create]
    set k 0
    foreach net [dict get $params crossing] {
        dict set crossings $net [heida::on_grid [expr {$logic_top + 0.45 + $k * $cross_pitch}]]
        incr k
    }
    set last_strap [expr {[dict get $strap_x [lindex $straps end]] - [strap_pitch] / 2.0}]
    lassign [dict get $boxes pmos] x0 y0 x1 y1
    set well [list [heida::on_grid $last_strap] $y0 [heida::on_grid [expr {2 * $centre - $last_strap}]] $y1]
    set well_outer [ring::grow $well $ring_room]
    set guard [list [lindex $well_outer 0] 0.0 [lindex $well_outer 2] [lindex $well_outer 3]]

    return [dict create centre $centre geometries $geometries origins $origins boxes $boxes \
        strap_x $strap_x pad_x $pad_x crossings $crossings well $well guard $guard \
        ring_room $ring_room]
}

# ================================================================ descriptor
# The internal nets are named at a point of their own metal, so the
# layout check can name the devices on them without labels in the GDS.

# A net joined to another outside the row is that net to the layout
# check, and groups that then agree in every net are one group.
proc heida_cmp::joined_groups {groups joined} {
    set merged {}
    set index [dict create]
    foreach group $groups {
        set nets [dict get $group nets]
        dict for {terminal net} $nets {
            if {[dict exists $joined $net]} {
                dict set nets $terminal [dict get $joined $net]
            }
        }
        dict set group nets $nets
        set key [list [dict get $group device] $nets [dict get $group w] [dict get $group l] \
            [dict get $group matched]]
        if {[dict exists $index $key]} {
            set k [dict get $index $key]
            set other [lindex $merged $k]
            dict set other units [expr {[dict get $other units] + [dict get $group units]}]
            lset merged $k $other
            continue
        }
        dict set index $key [llength $merged]
        lappend merged $group
    }
    return $merged
}

proc heida_cmp::describe {cell params} {
    set layout [layout $params]
    set arrays {}
    set all {}
    set pmos {}
    foreach name [row_names] {
        set groups [joined_groups [mos_row::groups [row $params $name]] \
            [heida::field [dict get $params $name] joined {}]]
        lappend arrays [dict create name $name kind mos groups $groups]
        foreach group $groups {
            if {[string match dummy* [dict get $group name]]} {
                continue
            }
            lappend all $name.[dict get $group name]
            if {$name eq "pmos"} {
                lappend pmos $name.[dict get $group name]
            }
        }
    }
    set guard [lindex [ring::describe_rings {kind ptap net VSS} $all] 0]
    set well [lindex [ring::describe_rings {kind ntap net VDD} $pmos] 0]

    set labels {}
    set centre [dict get $layout centre]
    foreach net [dict get $params labels] {
        foreach name [row_names] {
            set geometry [dict get $layout geometries $name]
            lassign [dict get $layout origins $name] x y
            set columns [mos_row::diffusion_columns [dict get $geometry fingers]]
            set index [lsearch -exact $columns $net]
            if {$index < 0} {
                continue
            }
            set lx [expr {$x + [mos_row::column_centre $geometry $index]}]
            set ly [expr {$y + [dict get $geometry w] / 2.0}]
            lappend labels [dict create net $net layer met1 x $lx y $ly]
            set image [mos_row::mapped [dict get $geometry map] $net]
            if {$image ne $net} {
                lappend labels [dict create net $image layer met1 x [expr {2 * $centre - $lx}] y $ly]
            }
            break
        }
    }
    return [dict create cell $cell arrays $arrays labels $labels \
        rings [list $guard [dict replace $well name well]]]
}

# ================================================================ drawing

# The three left halves and their straps, drawn into the cell named by
# core. Returns the y of every strap's ends and of every stub by row,
# layer and net.
proc heida_cmp::draw_core {core params layout cells} {
    variable strap_width
    set strap_x [dict get $layout strap_x]
    set half [expr {[heida::r via1_size] / 2.0}]
    set pad2 [expr {[heida::r via2_size] / 2.0 + [heida::r via2_m2_ext]}]
    set via1 [mos_row::via_cell]
    set stack [mos_row::stack_cell]
    set via2 [mos_row::via2_cell]
    set tower [mos_row::tower_cell]
    set well_band [expr {[lindex [dict get $layout well] 0] - $::ring::margin - $::ring::band / 2.0}]
    set guard_band [expr {[lindex [dict get $layout guard] 0] - $::ring::margin - $::ring::band / 2.0}]

    heida::new_cell $core
    set ends [dict create]
    set at_y [dict create]
    set row_joined [dict create]
    foreach name [row_names] {
        dict set row_joined $name [heida::field [dict get $params $name] joined {}]
    }
    foreach name [row_names] tag {i n p} {
        lassign [dict get $layout origins $name] x y
        set stubs [mos_row::place_row [row $params $name] [dict get $layout geometries $name] \
            [dict get $cells $name] $x $y "" $tag]
        set supply [expr {$name eq "pmos" ? "VDD" : "VSS"}]
        set band [expr {$name eq "pmos" ? $well_band : $guard_band}]
        foreach stub $stubs {
            lassign $stub net layer side y0 y1 at
            if {$side ne "left"} {
                continue
            }
            set cy [expr {($y0 + $y1) / 2.0}]

            # the supply's track and the dummies' bus go to the ring
            if {$net eq $supply} {
                if {$layer eq "li"} {
                    heida::rect li $band $y0 $at $y1
                } else {
                    heida::rect m2 [expr {$band - $half - [heida::r via1_metal_ext]}] $y0 $at $y1
                    heida::place $via1 ${tag}r $band $cy
                }
                continue
            }

            # the pair's inputs take a pad at the row's end
            if {$net in {INP INN}} {
                set px [dict get $layout pad_x]
                heida::rect li [expr {$px - [mos_row::pad_width] / 2.0}] $y0 $at $y1
                heida::place $stack ${tag}$net $px $cy
                dict set at_y $name/$layer/$net $cy
                continue
            }

            # The input row's DP and DN reach the DP strap, and the cell
            # joins each to its own side's strap.
            set target $net
            if {$name eq "input" && $net in {DP DN}} {
                set target DP
            }
            if {[dict exists $row_joined $name $net]} {
                set target [dict get $row_joined $name $net]
            }
            if {![dict exists $strap_x $target]} {
                continue
            }
            set sx [dict get $strap_x $target]
            if {$layer eq "li"} {
                heida::rect li [expr {$sx - [mos_row::pad_width] / 2.0}] $y0 $at $y1
                if {$name ne "input" || $target eq "CLK"} {
                    heida::place $tower ${tag}t$net $sx $cy
                }
            } else {
                heida::rect m2 [expr {$sx - $pad2}] $y0 $at $y1
                if {$name ne "input"} {
                    heida::place $via2 ${tag}w$net $sx $cy
                }
            }
            dict lappend ends $target $cy
            dict set at_y $name/$layer/$net $cy
        }
    }

    # ------------------------------------------------ straps
    # A strap also spans the crossings that land on its copy.
    foreach net [dict get $params crossing] {
        dict lappend ends $net [dict get $layout crossings $net]
        dict lappend ends [partner $params $net] [dict get $layout crossings $net]
    }
    set width [expr {$strap_width / 2.0}]
    foreach net [dict get $params straps] {
        set ys [dict get $ends $net]
        set sx [dict get $strap_x $net]
        heida::rect m3 [expr {$sx - $width}] [expr {[tcl::mathfunc::min {*}$ys] - 0.20}] \
            [expr {$sx + $width}] [expr {[tcl::mathfunc::max {*}$ys] + 0.20}]
    }
    return [dict create ends $ends at_y $at_y]
}

proc heida_cmp::draw {cell params} {
    variable strap_width
    set layout [layout $params]
    set centre [dict get $layout centre]
    set strap_x [dict get $layout strap_x]
    set half [expr {[heida::r via1_size] / 2.0}]
    set pad2 [expr {[heida::r via2_size] / 2.0 + [heida::r via2_m2_ext]}]
    set width [expr {$strap_width / 2.0}]

    # ------------------------------------------------ shared cells
    set cells [dict create]
    foreach name [row_names] {
        dict set cells $name [mos_row::cells [row $params $name] [dict get $layout geometries $name]]
    }
    set via2 [mos_row::via2_cell]
    set tower [mos_row::tower_cell]

    set core ${cell}_h
    set drawn [draw_core $core $params $layout $cells]
    set ends [dict get $drawn ends]
    set at_y [dict get $drawn at_y]

    # ------------------------------------------------ top
    heida::new_cell $cell
    heida::place $core h 0 0
    heida::place_flipped $core m [expr {2 * $centre}] 0

    # rings
    set well [ring::surround $cell {kind ntap net VDD} [dict get $layout well]]
    ring::pin VDD [expr {[lsearch [dict get $params ports] VDD] + 1}]
    set guard [ring::surround $cell {kind ptap net VSS} [dict get $layout guard]]
    ring::pin VSS [expr {[lsearch [dict get $params ports] VSS] + 1}]

    # the input row's DP and DN, each on its own side's strap
    set sx [dict get $strap_x DP]
    heida::place $via2 wp $sx [dict get $at_y input/m2/DP]
    heida::place $tower tp $sx [dict get $at_y input/li/DP]
    heida::place $via2 wn [expr {2 * $centre - $sx}] [dict get $at_y input/m2/DN]
    heida::place $tower tn [expr {2 * $centre - $sx}] [dict get $at_y input/li/DN]

    # Each latch output crosses on met2 from its own strap to the other
    # half's strap of its gates.
    foreach net [dict get $params crossing] {
        set y [dict get $layout crossings $net]
        set x0 [dict get $strap_x $net]
        set x1 [expr {2 * $centre - [dict get $strap_x [partner $params $net]]}]
        heida::rect m2 [expr {min($x0, $x1) - $pad2}] [expr {$y - $half}] \
            [expr {max($x0, $x1) + $pad2}] [expr {$y + $half}]
        heida::place $via2 c${net}0 $x0 $y
        heida::place $via2 c${net}1 $x1 $y
    }

    # ports
    set ports [dict get $params ports]
    foreach net {OUTP VALID CLK} {
        set sx [dict get $strap_x $net]
        set y [lindex [dict get $ends $net] 0]
        heida::port_label $net m3 [expr {$sx - $width}] [expr {$y - $width}] [expr {$sx + $width}] \
            [expr {$y + $width}] [expr {[lsearch $ports $net] + 1}]
    }
    set sx [expr {2 * $centre - [dict get $strap_x OUTP]}]
    set y [lindex [dict get $ends OUTP] 0]
    heida::port_label OUTN m3 [expr {$sx - $width}] [expr {$y - $width}] [expr {$sx + $width}] \
        [expr {$y + $width}] [expr {[lsearch $ports OUTN] + 1}]
    set px [dict get $layout pad_x]
    foreach net {INP INN} {
        set y [dict get $at_y input/li/$net]
        heida::port_label $net m2 [expr {$px - $half}] [expr {$y - $half}] [expr {$px + $half}] \
            [expr {$y + $half}] [expr {[lsearch $ports $net] + 1}]
    }
}
