# ----------------------------------------------------------------------
# mim_array.tcl  common-centroid cap_mim_m3_1 array with dummy ring
# ----------------------------------------------------------------------

namespace eval mim_array {
    variable device sky130_fd_pr__cap_mim_m3_1
}

# ================================================================ geometry
# Every unit is a capm rectangle on its own met3 plate. The plate carries
# a strip below the capm that holds the bottom-plate via2, because Magic
# forbids via2 within 0.1 um of capm. Facing a neighbour, that strip sets
# the row spacing, while the column spacing comes from the dictionary.

proc mim_array::geometry {params} {
    lassign [dict get $params unit] width length
    set spacing [dict get $params spacing]

    set strip [expr {[heida::r capm_via2_space] + [heida::r via2_size] \
                     + [heida::r via2_m3_encl]}]
    set row_gap [expr {max($spacing, $strip + [heida::r capm_m3_space])}]
    set via_half [expr {[heida::r via2_size] / 2.0}]
    set slot_pitch [expr {$via_half + [heida::r m2_space] \
                          + [heida::r m2_width] / 2.0}]
    set slot_span [expr {$width + 2 * ([heida::r capm_m3_encl] \
                          - [heida::r via2_m3_encl] - $via_half)}]
    set slots [expr {int(floor($slot_span / $slot_pitch + 1e-9)) + 1}]
    set bus_width [heida::r via1_size]
    set bus_pitch [expr {$bus_width + 2 * [heida::r via1_metal_ext] \
                         + [heida::r m2_space]}]

    return [dict create \
        width      $width \
        length     $length \
        enclosure  [heida::r capm_m3_encl] \
        strip      [heida::on_grid $strip] \
        pitch_x    [heida::on_grid [expr {$width + $spacing}]] \
        pitch_y    [heida::on_grid [expr {$length + $row_gap}]] \
        slots      $slots \
        slot_pitch [heida::on_grid $slot_pitch] \
        bus_width  $bus_width \
        bus_pitch  [heida::on_grid $bus_pitch]]
}

proc mim_array::slot_x {geometry slot} {
    set width [dict get $geometry width]
    set count [dict get $geometry slots]
    set pitch [dict get $geometry slot_pitch]
    return [heida::on_grid [expr {$width / 2.0 + ($slot - ($count - 1) / 2.0) * $pitch}]]
}

# ================================================================ placement
# Positions are full-grid indices (i, j) with the dummy ring at i = 0,
# i = cols + 1, j = 0 and j = rows + 1. Matched groups are built from
# point-symmetric pairs of core positions, so each group's centroid is
# the array's. Single-unit groups take the pairs nearest the centre.

proc mim_array::sides {params} {
    set tops {}
    foreach group [dict get $params groups] {
        set top [dict get $group top]
        if {$top ni $tops} {
            lappend tops $top
        }
    }
    if {[llength $tops] > 2} {
        error "mim_array: at most two top-plate nets, got $tops"
    }
    return $tops
}

proc mim_array::column_side {params column} {
    if {[llength [sides $params]] == 1} {
        return 0
    }
    return [lindex {0 1 1 0} [expr {$column % 4}]]
}

proc mim_array::place {params} {
    lassign [dict get $params core] cols rows
    set tops [sides $params]
    if {$cols % 2 || $rows % 2} {
        error "mim_array: core $cols x $rows must be even in both directions"
    }
    if {[llength $tops] == 2 && $cols % 4} {
        error "mim_array: two top plates need a multiple of 4 columns"
    }
    set centre_x [expr {($cols - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]

    # ------------------------------------------------ pairs per side
    foreach side {0 1} {
        set column_pairs($side) {}
    }
    for {set c 0} {$c < $cols / 2} {incr c} {
        lappend column_pairs([column_side $params $c]) $c
    }

    set placed [dict create]
    foreach top $tops {
        set side [lsearch $tops $top]
        set singles {}
        set multiples {}
        foreach group [dict get $params groups] {
            if {[dict get $group top] ne $top || ![heida::field $group matched 1]} {
                continue
            }
            set units [dict get $group units]
            if {$units == 1} {
                lappend singles [dict get $group name]
            } elseif {$units % 2} {
                error "mim_array: matched group [dict get $group name] needs an even unit count"
            } else {
                lappend multiples [list [dict get $group name] [expr {$units / 2}]]
            }
        }
        if {[llength $singles] % 2} {
            error "mim_array: side $top needs an even number of single-unit groups"
        }

        # free rows per column pair
        set ranked {}
        foreach c $column_pairs($side) {
            set free($c) {}
            for {set r 0} {$r < $rows} {incr r} {
                lappend free($c) $r
                set distance [expr {hypot($c - $centre_x, $r - $centre_y)}]
                lappend ranked [list $distance $c $r]
            }
        }

        # single units nearest the centre
        set ranked [lsort -real -index 0 [lsort -integer -index 2 \
                    [lsort -integer -index 1 $ranked]]]
        foreach {first second} $singles pick [lrange $ranked 0 [expr {[llength $singles] / 2 - 1}]] {
            lassign $pick distance c r
            dict set placed [list [expr {$c + 1}] [expr {$r + 1}]] $first
            dict set placed [list [expr {$cols - $c}] [expr {$rows - $r}]] $second
            set free($c) [lsearch -all -inline -not -exact $free($c) $r]
        }

        # share out the pairs of every larger group
        # Each group is split over the column pairs in proportion to their
        # free rows, and the remainders go where the fewest nets run, to
        # keep every column within its track slots.
        foreach c $column_pairs($side) {
            set share($c) {}
        }
        foreach entry [lsort -integer -decreasing -index 1 $multiples] {
            lassign $entry name pairs
            set total 0
            foreach c $column_pairs($side) {
                set room($c) [expr {[llength $free($c)] - [llength $share($c)]}]
                incr total $room($c)
            }
            if {$pairs > $total} {
                error "mim_array: side $top has too few core positions"
            }
            set left $pairs
            set remainders {}
            foreach c $column_pairs($side) {
                set exact [expr {double($pairs) * $room($c) / $total}]
                set count [expr {int(floor($exact))}]
                for {set k 0} {$k < $count} {incr k} {
                    lappend share($c) $name
                }
                incr left -$count
                set distinct [llength [lsort -unique $share($c)]]
                lappend remainders [list [expr {$exact - $count}] $distinct $c]
            }
            set remainders [lsort -integer -index 1 $remainders]
            set remainders [lsort -real -decreasing -index 0 $remainders]
            foreach item $remainders {
                if {$left == 0} {
                    break
                }
                set c [lindex $item 2]
                if {[llength $free($c)] > [llength $share($c)]} {
                    lappend share($c) $name
                    incr left -1
                }
            }
        }

        # interleave each column pair's groups along its rows
        foreach c $column_pairs($side) {
            set keyed {}
            set order 0
            foreach name [lsort -unique $share($c)] {
                set count [llength [lsearch -all -exact $share($c) $name]]
                for {set k 0} {$k < $count} {incr k} {
                    lappend keyed [list [expr {($k + 0.5) / $count}] $order $name]
                }
                incr order
            }
            set keyed [lsort -real -index 0 [lsort -integer -index 1 $keyed]]
            foreach item $keyed r [lrange $free($c) 0 [expr {[llength $keyed] - 1}]] {
                set name [lindex $item 2]
                dict set placed [list [expr {$c + 1}] [expr {$r + 1}]] $name
                dict set placed [list [expr {$cols - $c}] [expr {$rows - $r}]] $name
            }
        }
    }

    # ------------------------------------------------ unmatched units
    # They sit in the bottom dummy row, in a column of their own side
    # as near the centre as is free.
    foreach group [dict get $params groups] {
        if {[heida::field $group matched 1]} {
            continue
        }
        if {[dict get $group units] != 1} {
            error "mim_array: unmatched group [dict get $group name] must be one unit"
        }
        set side [lsearch $tops [dict get $group top]]
        set choices {}
        for {set c 0} {$c < $cols} {incr c} {
            if {[column_side $params $c] == $side && ![dict exists $placed [list [expr {$c + 1}] 0]]} {
                lappend choices [list [expr {abs($c - $centre_x)}] $c]
            }
        }
        if {![llength $choices]} {
            error "mim_array: no room for [dict get $group name] in the dummy row"
        }
        set c [lindex [lsort -real -index 0 [lsort -integer -index 1 $choices]] 0 1]
        dict set placed [list [expr {$c + 1}] 0] [dict get $group name]
    }

    # ------------------------------------------------ dummies
    for {set i 0} {$i <= $cols + 1} {incr i} {
        for {set j 0} {$j <= $rows + 1} {incr j} {
            if {![dict exists $placed [list $i $j]]} {
                dict set placed [list $i $j] ""
            }
        }
    }
    return $placed
}

# Bottom-plate nets of each column, in dictionary order, so that the
# index of a net is its track slot in that column.
proc mim_array::column_nets {params placed} {
    set order {}
    foreach group [dict get $params groups] {
        lappend order [dict get $group name]
    }
    set nets [dict create]
    dict for {position name} $placed {
        if {$name eq ""} {
            continue
        }
        dict lappend nets [lindex $position 0] $name
    }
    set result [dict create]
    dict for {column names} $nets {
        set sorted {}
        foreach name $order {
            if {$name in $names} {
                lappend sorted $name
            }
        }
        dict set result $column $sorted
    }
    return $result
}

proc mim_array::group_of {params name} {
    foreach group [dict get $params groups] {
        if {[dict get $group name] eq $name} {
            return $group
        }
    }
    error "mim_array: no group $name"
}

proc mim_array::group_size {params name} {
    set group [group_of $params $name]
    return [dict get $params [heida::field $group size unit]]
}

# ================================================================ netlist

proc mim_array::ports {params} {
    set ports [sides $params]
    foreach group [dict get $params groups] {
        lappend ports [dict get $group name]
    }
    lappend ports [dict get $params dummy]
    return $ports
}

proc mim_array::netlist {cell params} {
    variable device
    set placed [place $params]
    set lines [list "* $cell: generated by prim/mim_array.tcl from prim/params/mim_array.tcl"]
    lappend lines ".subckt $cell [join [ports $params]]"

    foreach group [dict get $params groups] {
        set name [dict get $group name]
        lassign [group_size $params $name] width length
        for {set k 0} {$k < [dict get $group units]} {incr k} {
            lappend lines [format "XC%s_%d %s %s %s w=%s l=%s" $name $k \
                [dict get $group top] $name $device \
                [heida::fmt $width] [heida::fmt $length]]
        }
    }

    set dummy [dict get $params dummy]
    lassign [dict get $params unit] width length
    set k 0
    foreach position [lsort -dictionary [dict keys $placed]] {
        if {[dict get $placed $position] eq ""} {
            lappend lines [format "XD%d %s %s %s w=%s l=%s" $k $dummy $dummy \
                $device [heida::fmt $width] [heida::fmt $length]]
            incr k
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ================================================================ descriptor
# Groups as the layout check sees them, by top and bottom plate nets

proc mim_array::describe {cell params} {
    variable device
    set model [string map {sky130_fd_pr__ ""} $device]
    set groups {}
    foreach group [dict get $params groups] {
        set name [dict get $group name]
        lappend groups [dict create name $name device $model \
            nets [dict create top [dict get $group top] bottom $name] \
            units [dict get $group units] matched [heida::field $group matched 1]]
    }
    set dummies 0
    dict for {position name} [place $params] {
        if {$name eq ""} {
            incr dummies
        }
    }
    set dummy [dict get $params dummy]
    lappend groups [dict create name dummy device $model \
        nets [dict create top $dummy bottom $dummy] units $dummies matched 0]
    set array [dict create name array kind mim groups $groups]
    return [dict create cell $cell arrays [list $array] rings {}]
}

# ================================================================ drawing

proc mim_array::draw_unit {name geometry size kind slot} {
    heida::new_cell $name
    lassign $size width length
    set e [dict get $geometry enclosure]
    set strip [dict get $geometry strip]
    set cc [heida::r capm_cc_encl]

    # capm on its met3 plate
    heida::rect m3 -$e -$strip [expr {$width + $e}] [expr {$length + $e}]
    heida::rect mimcap 0 0 $width $length

    if {$kind eq "dummy"} {
        # top plate tied to its own bottom plate through a via3 in the strip
        heida::rect mimcc $cc $cc [expr {$cc + [heida::cut_span [expr {$width - 2 * $cc}]]}] \
            [expr {$cc + [heida::cut_span [expr {$length - 2 * $cc}]]}]
        heida::rect m4 0 -$strip $width $length
        set half [expr {[heida::r via3_size] / 2.0}]
        set top [expr {-[heida::r capm_via3_space]}]
        heida::rect via3 [expr {$width / 2.0 - $half}] [expr {$top - 2 * $half}] \
            [expr {$width / 2.0 + $half}] $top
        return
    }

    # bottom-plate via2 at this unit's track slot
    set x [mim_array::slot_x $geometry $slot]
    set half [expr {[heida::r via2_size] / 2.0}]
    set top [expr {-[heida::r capm_via2_space]}]
    set bottom [expr {$top - 2 * $half}]
    set ext [heida::r via2_m2_ext]
    heida::rect m2 [expr {$x - $half}] [expr {$bottom - $ext}] \
        [expr {$x + $half}] [expr {$top + $ext}]
    heida::rect via2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top

    # top plate up to met5
    set via4 [heida::r via4_size]
    set m5 [heida::r m5_width]
    set gap [heida::r m4_space]
    lassign [via4_origin $size] v4_x0 v4_y0 stacked
    heida::rect m4 0 0 $width $length
    if {$stacked} {
        heida::rect mimcc $cc $cc [expr {$cc + [heida::cut_span [expr {$width - 2 * $cc}]]}] \
            [expr {$cc + [heida::cut_span [expr {$v4_y0 - $gap - $cc}]]}]
    } else {
        set side [heida::cut_span [expr {$v4_x0 - $gap - $cc}]]
        set height [heida::cut_span [expr {$length - 2 * $cc}]]
        heida::rect mimcc $cc $cc [expr {$cc + $side}] [expr {$cc + $height}]
        heida::rect mimcc [expr {$width - $cc - $side}] $cc \
            [expr {$width - $cc}] [expr {$cc + $height}]
    }
    heida::rect via4 $v4_x0 $v4_y0 [expr {$v4_x0 + $via4}] [expr {$v4_y0 + $via4}]
    set bottom [m5_bottom $size]
    heida::rect m5 [expr {($width - $m5) / 2.0}] $bottom \
        [expr {($width + $m5) / 2.0}] [expr {$bottom + $m5}]
}

# A unit long enough holds its top-plate contact below the via4, and a
# short one (the half unit) holds it on both sides of the via4.
proc mim_array::via4_origin {size} {
    lassign $size width length
    set cc [heida::r capm_cc_encl]
    set via4 [heida::r via4_size]
    set x0 [expr {($width - $via4) / 2.0}]
    if {$length >= $via4 + [heida::r m4_space] + [heida::r mimcc_size] + 2 * $cc} {
        return [list $x0 [expr {$length - $cc - $via4}] 1]
    }
    return [list $x0 $cc 0]
}

proc mim_array::m5_bottom {size} {
    set via4 [heida::r via4_size]
    set y0 [lindex [via4_origin $size] 1]
    return [expr {$y0 + ($via4 - [heida::r m5_width]) / 2.0}]
}

proc mim_array::draw_via1 {name} {
    heida::new_cell $name
    set half [expr {[heida::r via1_size] / 2.0}]
    set ext [expr {$half + [heida::r via1_metal_ext]}]
    heida::rect m2 -$half -$ext $half $ext
    heida::rect m1 -$ext -$half $ext $half
    heida::rect via1 -$half -$half $half $half
}

proc mim_array::draw {cell params} {
    set geometry [geometry $params]
    set placed [place $params]
    set nets [column_nets $params $placed]
    set tops [sides $params]
    lassign [dict get $params core] cols rows
    set width [dict get $geometry width]
    set length [dict get $geometry length]
    set e [dict get $geometry enclosure]
    set strip [dict get $geometry strip]
    set pitch_x [dict get $geometry pitch_x]
    set pitch_y [dict get $geometry pitch_y]

    # ------------------------------------------------ subcells
    set used [dict create]
    dict for {position name} $placed {
        if {$name eq ""} {
            dict set used dummy ""
            continue
        }
        set column [lindex $position 0]
        set slot [lsearch [dict get $nets $column] $name]
        if {$slot >= [dict get $geometry slots]} {
            error "mim_array: column $column needs more than [dict get $geometry slots] tracks"
        }
        set size [heida::field [group_of $params $name] size unit]
        dict set used [list $size $slot] ""
    }
    foreach key [dict keys $used] {
        if {$key eq "dummy"} {
            draw_unit ${cell}_d $geometry [dict get $params unit] dummy 0
        } else {
            lassign $key size slot
            draw_unit ${cell}_[string index $size 0]$slot $geometry [dict get $params $size] active $slot
        }
    }
    draw_via1 ${cell}_v

    # ------------------------------------------------ bottom-plate tracks
    # Each column's tracks run from the bus to the top core row, so that
    # columns with the same nets share one track cell.
    set order {}
    foreach group [dict get $params groups] {
        lappend order [dict get $group name]
    }
    set bus_width [dict get $geometry bus_width]
    set bus_pitch [dict get $geometry bus_pitch]
    set bus_top [expr {-$strip - 1.0}]
    set track [expr {[heida::r m2_width] / 2.0}]
    set via_y [expr {$rows * $pitch_y - [heida::r capm_via2_space] \
                     - [heida::r via2_size] / 2.0}]
    set track_cells [dict create]
    dict for {column names} $nets {
        if {![dict exists $track_cells $names]} {
            dict set track_cells $names ${cell}_t[dict size $track_cells]
        }
    }
    dict for {names name} $track_cells {
        heida::new_cell $name
        foreach net $names {
            set x [slot_x $geometry [lsearch $names $net]]
            set bus_y [expr {$bus_top - $bus_width / 2.0 - [lsearch $order $net] * $bus_pitch}]
            heida::rect m2 [expr {$x - $track}] $bus_y [expr {$x + $track}] $via_y
            heida::place ${cell}_v v_$net $x $bus_y
        }
    }
    heida::new_cell $cell

    # ------------------------------------------------ units
    # Dummy runs of the ring are placed as arrays to keep the GDS small.
    foreach position [lsort -dictionary [dict keys $placed]] {
        lassign $position i j
        set name [dict get $placed $position]
        if {$name eq ""} {
            continue
        }
        set slot [lsearch [dict get $nets $i] $name]
        set size [heida::field [group_of $params $name] size unit]
        heida::place ${cell}_[string index $size 0]$slot u${i}_$j \
            [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
    }
    set runs [list [list 0 1 1 $rows] [list [expr {$cols + 1}] 1 1 $rows] \
        [list 0 [expr {$rows + 1}] [expr {$cols + 2}] 1]]
    set start 0
    for {set i 0} {$i <= $cols + 2} {incr i} {
        if {$i == $cols + 2 || [dict get $placed [list $i 0]] ne ""} {
            if {$i > $start} {
                lappend runs [list $start 0 [expr {$i - $start}] 1]
            }
            set start [expr {$i + 1}]
        }
    }
    foreach run $runs {
        lassign $run i j count_x count_y
        heida::place_array ${cell}_d d${i}_$j [expr {$i * $pitch_x}] \
            [expr {$j * $pitch_y}] $count_x $count_y $pitch_x $pitch_y
    }

    # ------------------------------------------------ dummy frame
    # The ring's plates are joined into one met3 frame that carries the
    # dummy net, broken only around unmatched units in the bottom row.
    set left -$e
    set right [expr {($cols + 1) * $pitch_x + $width + $e}]
    set top_edge [expr {($rows + 1) * $pitch_y + $length + $e}]
    heida::rect m3 $left -$strip [expr {$width + $e}] $top_edge
    heida::rect m3 [expr {($cols + 1) * $pitch_x - $e}] -$strip $right $top_edge
    heida::rect m3 $left [expr {($rows + 1) * $pitch_y - $strip}] $right $top_edge
    set start 0
    for {set i 0} {$i <= $cols + 2} {incr i} {
        if {$i == $cols + 2 || [dict get $placed [list $i 0]] ne ""} {
            if {$i > $start} {
                if {$start > 0 && $i < $cols + 2} {
                    error "mim_array: dummies $start to [expr {$i - 1}] of the bottom row are cut off from the frame"
                }
                heida::rect m3 [expr {$start * $pitch_x - $e}] -$strip \
                    [expr {($i - 1) * $pitch_x + $width + $e}] [expr {$length + $e}]
            }
            set start [expr {$i + 1}]
        }
    }
    set index 1
    set pin_y [expr {($rows + 1) / 2 * $pitch_y}]
    set dummy_pin [list [dict get $params dummy] m3 $left $pin_y \
        [expr {$left + [heida::r m3_width]}] [expr {$pin_y + [heida::r m3_width]}]]

    # ------------------------------------------------ track cells
    dict for {column names} $nets {
        heida::place [dict get $track_cells $names] t$column [expr {$column * $pitch_x}] 0
    }

    # ------------------------------------------------ top plates
    # Side 0 stripes run up to a met5 bus. Side 1 stripes end on a met4
    # bus below it through via4, so the two combs never cross on one layer.
    set m5 [heida::r m5_width]
    set via4 [heida::r via4_size]
    set bus_n_bottom [expr {$top_edge + 0.6}]
    set bus_n_top [expr {$bus_n_bottom + $via4}]
    if {[llength $tops] == 2} {
        set bus_p_bottom [expr {$bus_n_top + [heida::r via4_m5_encl] + [heida::r m5_space]}]
    } else {
        set bus_p_bottom $bus_n_bottom
    }
    set bus_p_top [expr {$bus_p_bottom + $m5}]
    set reach(0) $left
    set reach(1) $left
    set stripes {}
    for {set i 1} {$i <= $cols} {incr i} {
        set lowest ""
        for {set j 0} {$j <= $rows} {incr j} {
            if {[dict get $placed [list $i $j]] ne ""} {
                set lowest $j
                break
            }
        }
        set name [dict get $placed [list $i $lowest]]
        set y0 [expr {$lowest * $pitch_y + [m5_bottom [group_size $params $name]]}]
        set x0 [expr {$i * $pitch_x + $width / 2.0 - $m5 / 2.0}]
        set side [column_side $params [expr {$i - 1}]]
        set reach($side) [expr {$x0 + $m5}]
        lappend stripes [list $side $x0 $y0]
    }
    if {[llength $tops] == 2} {
        heida::rect m4 $left $bus_n_bottom $reach(1) $bus_n_top
    }
    heida::rect m5 $left $bus_p_bottom $reach(0) $bus_p_top
    foreach stripe $stripes {
        lassign $stripe side x0 y0
        if {$side == 0} {
            heida::rect m5 $x0 $y0 [expr {$x0 + $m5}] $bus_p_top
        } else {
            heida::rect m5 $x0 $y0 [expr {$x0 + $m5}] \
                [expr {$bus_n_top + [heida::r via4_m5_encl]}]
        }
    }
    foreach stripe $stripes {
        lassign $stripe side x0 y0
        if {$side == 1} {
            set v4_x0 [expr {$x0 + ($m5 - $via4) / 2.0}]
            heida::rect via4 $v4_x0 $bus_n_bottom [expr {$v4_x0 + $via4}] $bus_n_top
        }
    }
    set top_pins [list [list [lindex $tops 0] m5 $left $bus_p_bottom \
        [expr {$left + $m5}] $bus_p_top]]
    if {[llength $tops] == 2} {
        lappend top_pins [list [lindex $tops 1] m4 $left $bus_n_bottom \
            [expr {$left + $via4}] $bus_n_top]
    }

    # ------------------------------------------------ bottom-plate buses
    set bus_pins {}
    foreach name $order {
        set y1 [expr {$bus_top - [lsearch $order $name] * $bus_pitch}]
        set y0 [expr {$y1 - $bus_width}]
        heida::rect m1 $left $y0 $right $y1
        lappend bus_pins [list $name m1 $left $y0 [expr {$left + $bus_width}] $y1]
    }

    # ------------------------------------------------ pins in port order
    foreach entry [concat $top_pins $bus_pins [list $dummy_pin]] {
        heida::pin {*}$entry $index
        incr index
    }
}
