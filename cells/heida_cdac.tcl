# ----------------------------------------------------------------------
# heida_cdac.tcl  split CDAC array with its bottom-plate drivers
# ----------------------------------------------------------------------

namespace eval heida_cdac {
    variable height     2.30
    variable row_y      0.65
    variable tap_x      0.20
    variable pfet_x     1.10
    variable band       0.29
}
# The driver pitch keeps npc.2 between the gate pads of stacked drivers.

# ------------------------------------------------------------ heida_cdac
# The array is prim_mim_full's, with short subcell names. The drivers
# sit in two stacks left and right of the bus field. Each driver carries
# its own bottom-plate bus across the field, and each N half's driver
# takes the bus of the opposite P half as its input, so the N halves move
# against the P halves from one control each.

dict set heida::params heida_cdac heida_cdac {
    nfet {
        device   nfet_01v8
        w        1.0
        l        0.2
        pattern  ABA
        devices {
            A {d OUT g IN  s VSS}
            B {d VSS g IN2 s OUT}
        }
        tracks   {OUT VSS}
        buses    {IN IN2}
        dummy    VSS
        bulk     VSS
    }
    pfet {
        device   pfet_01v8
        w        1.0
        l        0.2
        pattern  ABABABAB
        devices {
            A {d OUT g IN  s VDD}
            B {d VDD g IN2 s OUT}
        }
        tracks   {OUT VDD}
        buses    {IN IN2}
        dummy    VDD
        bulk     VDD
    }
    left  {P64A P64B P32A P32B P16A P16B P8A P8B P4A P4B P2A P2B P1 PT PH}
    right {N64B N64A N32B N32A N16B N16A N8B N8A N4B N4A N2B N2A N1 NT NH}
    controls {
        P64A D[17]  P64B D[16]  P32A D[15]  P32B D[14]  P16A D[13]  P16B D[12]
        P8A  D[11]  P8B  D[10]  P4A  D[9]   P4B  D[8]   P2A  D[7]   P2B  D[6]
        P1   D[5]   PT   D[4]   PH   D[3]   N1   D[2]   NT   D[1]   NH   D[0]
    }
    ports {TOPP TOPN D[17] D[16] D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8]
           D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VDD VSS}
}
dict set heida::params heida_cdac heida_cdac array \
    [dict replace [dict get $heida::params mim_array prim_mim_full] prefix cd_]

# ================================================================ descriptor

# The bottom-plate nets have no port, so the descriptor names each bus
# just inside the array's left edge, where only that bus runs on met1.
proc heida_cdac::describe {cell params} {
    set descriptor [mim_array::describe $cell [dict get $params array]]
    set plan [floorplan $params]
    set labels {}
    dict for {net y} [dict get $plan buses] {
        lappend labels [dict create net $net layer met1 \
            x [expr {[dict get $plan array_left] + 0.5}] y $y]
    }
    dict set descriptor labels $labels
    return $descriptor
}

# ================================================================ driver
# One inverter drawn from two mos_rows side by side, the pfet row in the
# n-well next to the VDD tap on the outer side, the nfet row next to the
# VSS tap on the inner side. Both rows split their gate over two buses,
# above and below the diffusion, so that neighbouring fingers keep their
# poly contacts apart at l = 0.2 um. The OUT tracks of both rows lie on
# one line that crosses the VSS tap to a via1 at the inner edge.

# Left to right: the VDD tap, the pfet row, the nfet row with its gate
# join clear of the pfet's gate pads (li.3), the VSS tap clear of the
# nfet's pads, and the output via at the inner edge. The well keeps
# diff/tap.9 to the nfet with room to spare.
proc heida_cdac::columns {params} {
    variable pfet_x
    variable band
    set pad [expr {[mos_row::pad_offset] + [mos_row::pad_width]}]
    set pfet_right [expr {$pfet_x + [dict get [mos_row::geometry [dict get $params pfet]] right]}]
    set nfet_x [heida::on_grid [expr {$pfet_right + $pad + [heida::r li_space] + 0.40}]]
    set nfet_right [expr {$nfet_x + [dict get [mos_row::geometry [dict get $params nfet]] right]}]
    set tie_x [heida::on_grid [expr {$nfet_right + $pad + 0.19}]]
    set landing_x [heida::on_grid [expr {$tie_x + $band + 0.16 + [mos_row::pad_width] / 2.0}]]
    return [dict create pfet_right $pfet_right nfet_x $nfet_x tie_x $tie_x \
        landing_x $landing_x width [expr {$landing_x + [mos_row::pad_width] / 2.0}]]
}

# Left and right x of a row's vias on one net
proc heida_cdac::via_span {params origin net} {
    set geometry [mos_row::geometry $params]
    set columns [lsearch -all -exact [mos_row::diffusion_columns [dict get $geometry fingers]] $net]
    set half [expr {[heida::r via1_size] / 2.0}]
    return [list [expr {$origin + [mos_row::column_centre $geometry [lindex $columns 0]] - $half}] \
                 [expr {$origin + [mos_row::column_centre $geometry [lindex $columns end]] + $half}]]
}

proc heida_cdac::tap {kind x0 x1 y1} {
    set licon [heida::r licon_size]
    set inset [expr {($x1 - $x0 - $licon) / 2.0}]
    heida::rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x0 0 $x1 $y1
    heida::rect li $x0 0 $x1 $y1
    heida::rect m1 $x0 0 $x1 $y1
    heida::rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x0 + $inset}] 0.20 \
        [expr {$x1 - $inset}] [expr {$y1 - 0.20}]
    heida::rect mcon [expr {$x0 + $inset}] 0.20 [expr {$x1 - $inset}] [expr {$y1 - 0.20}]
}

# The gate buses of a row, above and below, joined left of its first
# contact column on local interconnect
proc heida_cdac::join_gates {params origin y} {
    set geometry [mos_row::geometry $params]
    set licon [heida::r licon_size]
    set x0 [expr {$origin - 0.40}]
    set x1 [expr {$origin + [dict get $geometry right]}]
    set low ""
    set high ""
    dict for {net bus} [dict get $geometry buses] {
        lassign $bus side y0
        heida::rect li $x0 [expr {$y + $y0}] $x1 [expr {$y + $y0 + $licon}]
        set low [expr {$low eq "" ? $y + $y0 : min($low, $y + $y0)}]
        set high [expr {$high eq "" ? $y + $y0 + $licon : max($high, $y + $y0 + $licon)}]
    }
    heida::rect li $x0 $low [expr {$x0 + $licon}] $high
}

# Centre of a row's pad stack on the bus of one gate net
proc heida_cdac::pad_centre {params origin y net} {
    lassign [mos_row::pad_centre [mos_row::geometry $params] $net] x offset
    return [list [expr {$origin + $x}] [expr {$y + $offset}]]
}

# The OUT track of both rows, from the driver's origin
proc heida_cdac::output_y {params} {
    variable row_y
    return [expr {$row_y + [dict get [mos_row::geometry [dict get $params nfet]] tracks OUT]}]
}

proc heida_cdac::draw_core {name params} {
    variable height
    variable row_y
    variable tap_x
    variable pfet_x
    variable band
    set placement [columns $params]
    dict with placement {}
    set nfet [dict get $params nfet]
    set pfet [dict get $params pfet]
    set half [expr {[heida::r via1_size] / 2.0}]
    set ext [heida::r via1_metal_ext]
    set track [dict get [mos_row::geometry $nfet] tracks]

    heida::new_cell $name
    mos_row::draw_row $name $pfet $pfet_x $row_y "" p
    mos_row::draw_row $name $nfet $nfet_x $row_y "" n

    # ------------------------------------------------ wells and taps
    # The well overlaps its neighbours', so that it still holds the n-tap
    # by diff/tap.10 at the ends of a stack.
    set well 0.18
    heida::rect nwell 0 -$well [expr {$pfet_right + $well}] [expr {$height + $well}]
    tap n $tap_x [expr {$tap_x + $band}] $height
    tap p $tie_x [expr {$tie_x + $band}] $height

    # ------------------------------------------------ gates
    join_gates $pfet $pfet_x $row_y
    join_gates $nfet $nfet_x $row_y
    lassign [pad_centre $pfet $pfet_x $row_y IN] px py
    lassign [pad_centre $nfet $nfet_x $row_y IN] nx ny
    heida::rect m2 [expr {$px - $half - $ext}] [expr {min($py, $ny) - $half}] \
        [expr {$nx + $half + $ext}] [expr {max($py, $ny) + $half}]

    foreach row [list [list $pfet $pfet_x] [list $nfet $nfet_x]] {
        lassign [pad_centre [lindex $row 0] [lindex $row 1] $row_y IN2] x y
        heida::rect m2 [expr {$x - $half - $ext}] [expr {$y - $half}] \
            [expr {$x + $half + $ext}] [expr {$y + $half}]
    }

    # ------------------------------------------------ supplies
    set y [expr {$row_y + [dict get $track VSS]}]
    lassign [via_span $pfet $pfet_x VDD] x0 x1
    heida::rect m2 [expr {$tap_x + $band / 2.0 - $half - $ext}] [expr {$y - $half}] \
        [expr {$x1 + $ext}] [expr {$y + $half}]
    heida::place [mos_row::via_cell] vdd [expr {$tap_x + $band / 2.0}] $y
    lassign [via_span $nfet $nfet_x VSS] x0 x1
    heida::rect m2 [expr {$x0 - $ext}] [expr {$y - $half}] \
        [expr {$tie_x + $band / 2.0 + $half + $ext}] [expr {$y + $half}]
    heida::place [mos_row::via_cell] vss [expr {$tie_x + $band / 2.0}] $y

    # ------------------------------------------------ output
    set y [output_y $params]
    lassign [via_span $pfet $pfet_x OUT] x0 x1
    heida::rect m2 [expr {$x0 - $ext}] [expr {$y - $half}] [expr {$landing_x + $half}] [expr {$y + $half}]
    heida::place cd_v out $landing_x $y
}

# A driver with its bus. The left stack's drivers take their control at
# the outer edge. The N halves' drivers take the opposite P half's bus at
# the inner edge, where it ends.
proc heida_cdac::draw_driver {name core params kind length} {
    variable row_y
    variable pfet_x
    set placement [columns $params]
    dict with placement {}
    set nfet [dict get $params nfet]
    set pfet [dict get $params pfet]
    set half [expr {[heida::r via1_size] / 2.0}]
    set ext [heida::r via1_metal_ext]
    set bus [expr {$half + $ext}]
    set y [output_y $params]

    heida::new_cell $name
    heida::place $core c 0 0
    heida::rect m1 [expr {$landing_x - $bus}] [expr {$y - $bus}] [expr {$width + $length}] [expr {$y + $bus}]
    if {$kind eq "outer"} {
        lassign [pad_centre $pfet $pfet_x $row_y IN] px py
        heida::rect m2 0 [expr {$py - $half}] [expr {$px + $half + $ext}] [expr {$py + $half}]
    } else {
        lassign [pad_centre $nfet $nfet_x $row_y IN] nx ny
        heida::rect m2 [expr {$nx - $half - $ext}] [expr {$ny - $half}] [expr {$landing_x + $half}] \
            [expr {$ny + $half}]
        heida::place cd_v in $landing_x $ny
        heida::rect m1 [expr {$landing_x - $bus}] [expr {$ny - $bus}] $width [expr {$ny + $bus}]
    }
}

# ================================================================ block

proc heida_cdac::input_y {params} {
    variable row_y
    return [lindex [pad_centre [dict get $params nfet] [dict get [columns $params] nfet_x] $row_y IN] 1]
}

# The array's pitch box starts at its own origin less the ring's margin.
# The stacks' inner edges meet the array's sides, and the first bus lies
# 0.6 um below the array. Each right-stack driver sits lower than its
# left partner by the step from its output to its input.
proc heida_cdac::floorplan {params} {
    variable height
    variable row_y
    set aparams [dict get $params array]
    set geometry [mim_array::geometry $aparams]
    set width [dict get [columns $params] width]
    set out_y [output_y $params]
    set shift [expr {[input_y $params] - $out_y}]
    lassign [dict get $geometry box] box_x0 box_y0 box_x1 box_y1
    lassign [dict get $aparams core] cols rows
    set array_left $box_x0
    set array_right [expr {($cols + 1) * [dict get $geometry pitch_x] + $box_x1}]
    set top_y [heida::on_grid [expr {$box_y0 - 0.6 - [dict get $geometry bus_width] / 2.0 - $out_y}]]
    set buses [dict create]
    set k 0
    foreach p [dict get $params left] n [dict get $params right] {
        dict set buses $p [expr {$top_y - $k * $height + $out_y}]
        dict set buses $n [expr {$top_y - $shift - $k * $height + $out_y}]
        incr k
    }
    return [dict create array_left $array_left array_right $array_right \
        left_x [expr {$array_left - $width}] length [expr {$array_right - $array_left}] \
        top_y $top_y shift $shift buses $buses]
}

proc heida_cdac::draw {cell params} {
    variable height
    variable row_y
    variable tap_x
    variable pfet_x
    variable band
    set placement [columns $params]
    dict with placement {}
    set aparams [dict get $params array]
    set geometry [mim_array::geometry $aparams]
    set left_nets [dict get $params left]
    set right_nets [dict get $params right]
    set count [llength $left_nets]
    set half [expr {[heida::r via1_size] / 2.0}]
    set plan [floorplan $params]
    dict with plan {}

    # ------------------------------------------------ drivers
    mim_array::draw_via1 cd_v
    draw_core cd_i $params
    draw_driver cd_l cd_i $params outer $length
    draw_driver cd_r cd_i $params inner $length

    # ------------------------------------------------ array
    heida::new_cell $cell
    set array [mim_array::draw_array $cell $aparams $buses]

    # ------------------------------------------------ stacks
    set singles 0
    foreach net $right_nets {
        if {![string match *\[AB\] $net]} {
            incr singles
        }
    }
    set halves [expr {$count - $singles}]
    set bottom_left [expr {$top_y - ($count - 1) * $height}]
    set bottom_right [expr {$bottom_left - $shift}]
    heida::place_array cd_l l $left_x $bottom_left 1 $count 1.0 $height
    # Magic flips a cell in place, so a flipped driver is placed with its
    # bus's far end at the left stack's inner edge.
    set flipped_x [expr {$array_right - $length}]
    heida::place_column_flipped cd_r r $flipped_x [expr {$bottom_right + $singles * $height}] \
        $halves $height
    heida::place_column_flipped cd_l s $flipped_x $bottom_right $singles $height

    # ------------------------------------------------ supplies
    # Each stack's taps form two rails. The VSS rails meet on a met1 strap
    # below the stacks and the VDD rails on a met2 strap below that. The
    # left VSS rail rises to a met3 stub on the plate of the ring's corner
    # dummy, which ties the array's shield to VSS.
    set outer_right [expr {$array_right + $width}]
    set vdd_left [expr {$left_x + $tap_x}]
    set vss_left [expr {$left_x + $tie_x}]
    set vdd_right [expr {$outer_right - $tap_x - $band}]
    set vss_right [expr {$outer_right - $tie_x - $band}]
    set vss_y [expr {$bottom_right - 0.6}]
    set vdd_y [expr {$vss_y - 0.9}]
    set strap 0.40
    heida::rect m1 $vss_left [expr {$vss_y - $strap}] [expr {$vss_right + $band}] $vss_y
    heida::rect m1 $vss_left [expr {$vss_y - $strap}] [expr {$vss_left + $band}] $bottom_left
    heida::rect m1 $vss_right [expr {$vss_y - $strap}] [expr {$vss_right + $band}] $bottom_right
    heida::rect m2 $vdd_left [expr {$vdd_y - $strap}] [expr {$vdd_right + $band}] $vdd_y
    heida::rect m1 $vdd_left [expr {$vdd_y - $strap}] [expr {$vdd_left + $band}] $bottom_left
    heida::rect m1 $vdd_right [expr {$vdd_y - $strap}] [expr {$vdd_right + $band}] $bottom_right
    foreach x [list $vdd_left $vdd_right] {
        heida::place cd_v t$x [expr {$x + $band / 2.0}] [expr {$vdd_y - $strap / 2.0}]
    }

    set tie_y 1.30
    set via2_x [expr {$vss_left + $band / 2.0 + 0.60}]
    heida::rect m1 $vss_left [expr {$top_y + $height}] [expr {$vss_left + $band}] [expr {$tie_y + 0.16}]
    heida::place cd_v tie [expr {$vss_left + $band / 2.0}] $tie_y
    heida::rect m2 [expr {$vss_left + $band / 2.0}] [expr {$tie_y - $half}] $via2_x [expr {$tie_y + $half}]
    heida::place cd_w tie2 $via2_x $tie_y
    heida::rect m3 [expr {$via2_x - 0.25}] [expr {$tie_y - 0.20}] 0.30 [expr {$tie_y + 0.20}]

    # ------------------------------------------------ pins
    set index 1
    foreach plate [dict get $array plates] {
        lassign $plate net layer y0 y1
        heida::pin $net $layer $array_left $y0 [expr {$array_left + ($y1 - $y0)}] $y1 $index
        incr index
    }
    set controls [dict get $params controls]
    set pins [dict create]
    set pad_y [lindex [pad_centre [dict get $params pfet] $pfet_x $row_y IN] 1]
    set k 0
    foreach net $left_nets {
        set y [expr {$top_y - $k * $height + $pad_y}]
        dict set pins [dict get $controls $net] [list $left_x $y]
        incr k
    }
    set k 0
    foreach net $right_nets {
        if {[dict exists $controls $net]} {
            set y [expr {$top_y - $shift - $k * $height + $pad_y}]
            dict set pins [dict get $controls $net] [list [expr {$outer_right - 2 * $half}] $y]
        }
        incr k
    }
    foreach port [dict get $params ports] {
        if {![dict exists $pins $port]} {
            continue
        }
        lassign [dict get $pins $port] x y
        heida::port_label $port m2 $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}] $index
        incr index
    }
    heida::pin VDD m2 $vdd_left [expr {$vdd_y - $strap}] [expr {$vdd_left + $strap}] $vdd_y $index
    heida::pin VSS m1 $vss_left [expr {$vss_y - $strap}] [expr {$vss_left + $strap}] $vss_y [incr index]
}
