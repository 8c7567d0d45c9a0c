# ----------------------------------------------------------------------
# heida_cmp.tcl  Strong-ARM comparator drawn from mos_row and rings
# ----------------------------------------------------------------------

namespace eval heida_cmp {
    variable strap_width 0.34
    variable row_gap     0.60
    variable well_gap    1.30
    variable join_pitch  0.65
}
# m3.1 m3.2 via2.4a via3.1 m4.1 m4.2, diff/tap.9 with the well's margin

# ------------------------------------------------------------ heida_cmp
# The input row holds the pair round the tail, so both inputs and the
# tail share one centroid, and gate capacitors K and L on DP and DN, which
# lengthen the integration and so lower the input-referred noise. Above
# it sit the NMOS latch and logic row, then the PMOS row in its n-well
# ring. Those two rows are mirrored about their centres, P side to the
# left, and every row's tracks and buses are ordered so that mirrored
# nets see the same neighbours. Letters of a row name its devices only
# within that row.

dict set heida::params heida_cmp heida_cmp {
    input {
        device   nfet_01v8
        w        2.0
        l        0.5
        pattern  dAACKKKKCBBBBCLLLLCAAd
        devices {
            A {d DP  g INP s T}
            B {d DN  g INN s T}
            C {d T   g CLK s VSS}
            K {d VSS g DP  s VSS}
            L {d VSS g DN  s VSS}
        }
        buses    {INP INN DP DN _ _ CLK VSS}
        matched  {A B}
        tracks   {DP T DN VSS}
        dummy    VSS
        bulk     VSS
    }
    logic {
        device   nfet_01v8
        w        1.0
        l        0.36
        pattern  dPQdAAdVWXYdBBdRSd
        tracks   {OUTP SP XP DP SV1 VSS VALID SV2 DN XN SN OUTN}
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
        dummy    VSS
        bulk     VSS
    }
    pmos {
        device   pfet_01v8
        w        1.0
        l        0.36
        pattern  dHIdCCEEAAdLMdBBFFGGdKJd
        tracks   {OUTP XP DP VDD VALID DN XN OUTN}
        buses    {XP XN OUTP OUTN CLK VDD}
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
        dummy    VDD
        bulk     VDD
    }
    left     {OUTP XP DP VALID DN XN OUTN}
    right    {INP DP XP OUTP CLK OUTN XN DN INN}
    labels   {T SP SN SV1 SV2}
    ports    {VDD VSS INP INN CLK OUTP OUTN VALID}
}

# ================================================================ rows

proc heida_cmp::row_names {} {
    return {input logic pmos}
}

# Rows share the wider pitches that leave room for via2 pads between
# neighbouring tracks and gate stubs.
proc heida_cmp::row {params name} {
    set row [dict get $params $name]
    dict set row track_pitch 0.42
    dict set row bus_pitch 0.42
    return $row
}

# ================================================================ descriptor

proc heida_cmp::describe {cell params} {
    set arrays {}
    set all {}
    set pmos {}
    foreach name [row_names] {
        set groups [mos_row::groups [row $params $name]]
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
    return [dict create cell $cell arrays $arrays \
        rings [list $guard [dict replace $well name well]]]
}

# ================================================================ geometry
# The rows sit right of one met3 strap per left net and left of one per
# right net. Nets on both sides are joined over the rows on met4.

proc heida_cmp::strap_pitch {} {
    variable strap_width
    return [expr {$strap_width + [heida::r m3_space]}]
}

proc heida_cmp::layout {params} {
    variable row_gap
    variable well_gap
    set left [llength [dict get $params left]]
    set origin_x [heida::on_grid [expr {$left * [strap_pitch] + 0.40}]]

    set y 0.0
    set boxes {}
    set origins {}
    set right 0.0
    foreach name [row_names] {
        set box [mos_row::extent [mos_row::geometry [row $params $name]]]
        lassign $box x0 y0 x1 y1
        if {$name eq "pmos"} {
            set y [expr {$y + $well_gap - $row_gap}]
        }
        set origin_y [heida::on_grid [expr {$y - $y0}]]
        dict set origins $name $origin_y
        dict set boxes $name [list $origin_x [expr {$origin_y + $y0}] \
            [expr {$origin_x + $x1}] [expr {$origin_y + $y1}]]
        set right [expr {max($right, $origin_x + $x1)}]
        set y [expr {$origin_y + $y1 + $row_gap}]
    }
    set top [lindex [dict get $boxes pmos] 3]
    set straps_x [heida::on_grid [expr {$right + 0.40}]]
    set count [llength [dict get $params right]]
    set width [expr {$straps_x + $count * [strap_pitch]}]
    return [dict create origin_x $origin_x origins $origins boxes $boxes \
        straps_x $straps_x box [list 0.0 0.0 [heida::on_grid $width] $top]]
}

proc heida_cmp::left_x {params net} {
    variable strap_width
    set k [lsearch [dict get $params left] $net]
    return [expr {$strap_width / 2.0 + $k * [strap_pitch]}]
}

proc heida_cmp::right_x {params layout net} {
    variable strap_width
    set k [lsearch [dict get $params right] $net]
    return [expr {[dict get $layout straps_x] + $strap_width / 2.0 + $k * [strap_pitch]}]
}

# ================================================================ drawing

# A via2 with its met2 pad, centred on the cell's origin and placed on
# the straps by reference
proc heida_cmp::draw_via2 {name} {
    set half [expr {[heida::r via2_size] / 2.0}]
    set ext [heida::r via2_m2_ext]
    heida::new_cell $name
    heida::rect m2 [expr {-$half - $ext}] -$half [expr {$half + $ext}] $half
    heida::rect via2 -$half -$half $half $half
}

proc heida_cmp::via2 {x y} {
    variable via2_cell
    variable via2_count
    heida::place $via2_cell w[incr via2_count] $x $y
}

proc heida_cmp::via3 {x y} {
    set half [expr {[heida::r via3_size] / 2.0}]
    heida::rect via3 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# A via1 from a track onto a ring's met1 band
proc heida_cmp::via1 {x y} {
    set half [expr {[heida::r via1_size] / 2.0}]
    heida::rect via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc heida_cmp::draw {cell params} {
    variable strap_width
    variable join_pitch
    set layout [layout $params]
    set origin_x [dict get $layout origin_x]
    set left_nets [dict get $params left]
    set right_nets [dict get $params right]

    variable via2_cell ${cell}_w
    variable via2_count 0
    draw_via2 $via2_cell
    heida::new_cell $cell
    set stubs [dict create]
    foreach name [row_names] tag {i n p} {
        set tie [expr {$name eq "pmos" ? "VDD" : "VSS"}]
        dict set stubs $name [mos_row::draw_row $cell [row $params $name] \
            $origin_x [dict get $layout origins $name] $tie $tag]
    }
    magic::load $cell

    # ------------------------------------------------ rings
    set well [ring::surround $cell {kind ntap net VDD} [dict get $layout boxes pmos]]
    ring::pin VDD [expr {[lsearch [dict get $params ports] VDD] + 1}]
    lassign [dict get $layout box] x0 y0 x1 y1
    set inner [list $x0 $y0 $x1 [lindex [dict get $well outer] 3]]
    set guard [ring::surround $cell {kind ptap net VSS} $inner]
    ring::pin VSS [expr {[lsearch [dict get $params ports] VSS] + 1}]
    set well_x [dict get $well join_x]
    set guard_x [dict get $guard join_x]

    # ------------------------------------------------ tracks and gate stubs
    # Every track runs the row's whole length, so that mirrored nets
    # see the same wiring.
    set reach [dict create]
    foreach name [row_names] {
        set ring_x [expr {$name eq "pmos" ? $well_x : $guard_x}]
        set row_end [expr {$origin_x + [dict get [mos_row::geometry [row $params $name]] right] \
            + [heida::r via1_size] / 2.0 + [heida::r via1_metal_ext] - [heida::r licon_size] / 2.0 \
            - [heida::r licon_gate_space]}]
        foreach stub [dict get $stubs $name] {
            lassign $stub net layer side y0 y1 x
            if {$side eq "left"} {
                set x [expr {max($x, $row_end)}]
            }
            set cy [expr {($y0 + $y1) / 2.0}]
            if {$layer eq "li"} {
                heida::rect li $ring_x $y0 $x $y1
                continue
            }
            if {$side eq "left"} {
                if {$net in $left_nets} {
                    set sx [left_x $params $net]
                    heida::rect m2 $sx $y0 $x $y1
                    via2 $sx $cy
                    dict lappend reach left/$net $cy
                } elseif {$net in {VDD VSS}} {
                    set reach_x [expr {($y1 - $y0) / 2.0 + [heida::r via1_metal_ext]}]
                    heida::rect m2 [expr {$ring_x - $reach_x}] $y0 $x $y1
                    via1 $ring_x $cy
                } else {
                    heida::rect m2 [expr {$origin_x - 0.10}] $y0 $x $y1
                    if {$net in [dict get $params labels]} {
                        label $net c m2
                    }
                }
            } else {
                set sx [right_x $params $layout $net]
                heida::rect m2 $x $y0 $sx $y1
                via2 $sx $cy
                dict lappend reach right/$net $cy
            }
        }
    }

    # ------------------------------------------------ joins over the rows
    set box [dict get $layout box]
    set join_y [expr {[lindex [dict get $layout boxes pmos] 1] - 0.40}]
    foreach net $left_nets {
        if {$net ni $right_nets} {
            continue
        }
        set lx [left_x $params $net]
        set rx [right_x $params $layout $net]
        set half [expr {[heida::r via3_size] / 2.0 + [heida::r via3_m4_encl]}]
        heida::rect m4 [expr {$lx - $half}] [expr {$join_y - $half}] \
            [expr {$rx + $half}] [expr {$join_y + $half}]
        via3 $lx $join_y
        via3 $rx $join_y
        dict lappend reach left/$net $join_y
        dict lappend reach right/$net $join_y
        set join_y [expr {$join_y - $join_pitch}]
    }

    # ------------------------------------------------ straps and ports
    set half [expr {$strap_width / 2.0}]
    set index 1
    set ports [dict get $params ports]
    dict for {key ys} $reach {
        lassign [split $key /] side net
        set sx [expr {$side eq "left" ? [left_x $params $net] : [right_x $params $layout $net]}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.20}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.20}]
        if {$net in $ports && !($side eq "right" && $net in $left_nets)} {
            set low [expr {[lindex $box 1] + 0.10}]
        }
        heida::rect m3 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
        if {$net in $ports && !($side eq "right" && $net in $left_nets)} {
            heida::pin $net m3 [expr {$sx - $half}] $low [expr {$sx + $half}] \
                [expr {$low + 2 * $half}] [expr {[lsearch $ports $net] + 1}]
        } elseif {$side eq "left"} {
            box_label $net $sx $high
        }
    }
}

proc heida_cmp::box_label {net x y} {
    heida::box_um $x [expr {$y - 0.20}] $x [expr {$y - 0.20}]
    label $net c m3
}
