# ----------------------------------------------------------------------
# mim_array.tcl  common-centroid cap_mim_m3_1 array with dummy ring
# ----------------------------------------------------------------------

namespace eval mim_array {
    variable device sky130_fd_pr__cap_mim_m3_1
    variable shield 0.400
}
# met4.5a sets the shield's gap to the top plate, as the shield is wider than 3 um

# ================================================================ geometry
# Every unit is a capm rectangle on its own met3 plate. The plate carries
# a strip below the capm that holds the bottom-plate via2, because Magic
# forbids via2 within 0.1 um of capm. Facing a neighbour, that strip sets
# the row spacing, while the column spacing comes from the dictionary.
#
# Each unit's top plate is a met4 square inset from the capm, and a met4
# shield on the dummy net covers the rest of the unit's pitch box, 0.4 um
# from the top plate. The shield's inner edge meets the met3 plate's
# edge, so no bottom-plate track below met3 sees a top plate, and every
# unit sees the same top-plate wiring whatever its group.

proc mim_array::geometry {params} {
    variable shield
    lassign [dict get $params unit] width length
    set spacing [dict get $params spacing]
    set enclosure [heida::r capm_m3_encl]

    set strip [expr {[heida::r capm_via2_space] + [heida::r via2_size] \
                     + [heida::r via2_m3_encl]}]
    set row_gap [expr {max($spacing, $strip + [heida::r capm_m3_space])}]
    set gap_x [expr {$spacing - 2 * $enclosure}]
    set gap_y [expr {$row_gap - $enclosure - $strip}]
    set via_half [expr {[heida::r via2_size] / 2.0}]
    set slot_pitch [expr {$via_half + [heida::r m2_space] \
                          + [heida::r m2_width] / 2.0}]
    set slot_span [expr {$width + 2 * ($enclosure \
                          - [heida::r via2_m3_encl] - $via_half)}]
    set slots [expr {int(floor($slot_span / $slot_pitch + 1e-9)) + 1}]
    set bus_width [expr {[heida::r via1_size] + 2 * [heida::r via1_metal_ext]}]
    set bus_pitch [heida::field $params bus_pitch \
                   [expr {$bus_width + [heida::r m1_space]}]]

    return [dict create \
        width      $width \
        length     $length \
        enclosure  $enclosure \
        inset      [heida::on_grid [expr {max(0.0, $shield - $enclosure)}]] \
        strip      [heida::on_grid $strip] \
        pitch_x    [heida::on_grid [expr {$width + $spacing}]] \
        pitch_y    [heida::on_grid [expr {$length + $row_gap}]] \
        box        [list [heida::on_grid [expr {-$enclosure - $gap_x / 2.0}]] \
                         [heida::on_grid [expr {-$strip - $gap_y / 2.0}]] \
                         [heida::on_grid [expr {$width + $enclosure + $gap_x / 2.0}]] \
                         [heida::on_grid [expr {$length + $enclosure + $gap_y / 2.0}]]] \
        via2_y     [expr {-[heida::r capm_via2_space] - $via_half}] \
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
# The matched core has cols columns and rows rows. Every column belongs
# to one side (top plate), and column c pairs with column cols - 1 - c.
# A position (c, r) is point-symmetric with (cols - 1 - c, rows - 1 - r),
# and each matched group takes whole pairs of such positions, so its
# centroid is the array's. Groups fill the column pairs of their side
# from the outside in, largest first, and the single-unit groups sit in
# the middle rows of the innermost pair.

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

# Within one column the tokens go to mirrored rows r and rows - 1 - r as
# couples of one group, or of two groups with an odd count each. The
# image column then holds the same row pattern, so both use one cell.
proc mim_array::arrange {tokens free rows} {
    set couples {}
    set single {}
    set counts [dict create]
    foreach name $tokens {
        dict incr counts $name
    }
    dict for {name count} $counts {
        for {set k 0} {$k < $count / 2} {incr k} {
            lappend couples [list $name $name]
        }
        if {$count % 2} {
            lappend single $name
        }
    }
    while {[llength $single] >= 2} {
        lappend couples [lrange $single 0 1]
        set single [lrange $single 2 end]
    }

    set row_couples {}
    set loose {}
    foreach r $free {
        set mirror [expr {$rows - 1 - $r}]
        if {$r < $mirror && $mirror in $free} {
            lappend row_couples [list $r $mirror]
        } elseif {$mirror ni $free || $r == $mirror} {
            lappend loose $r
        }
    }

    set result [dict create]
    foreach couple $couples {
        if {[llength $row_couples]} {
            set row_couples [lassign $row_couples pair]
            dict set result [lindex $pair 0] [lindex $couple 0]
            dict set result [lindex $pair 1] [lindex $couple 1]
        } else {
            lappend single {*}$couple
        }
    }
    foreach pair $row_couples {
        lappend loose {*}$pair
    }
    foreach name $single r [lrange $loose 0 [expr {[llength $single] - 1}]] {
        if {$r eq ""} {
            error "mim_array: no row left for $name"
        }
        dict set result $r $name
    }
    return $result
}

# Returns a dict: core columns and rows, spare rows at each end, the
# name at every matched position (core column, row) with "" for a spare,
# and the unmatched units as full-grid positions.
proc mim_array::place {params} {
    lassign [dict get $params core] cols rows
    set spare [heida::field $params spare 0]
    set tops [sides $params]
    if {$cols % 2 || $rows % 2} {
        error "mim_array: core $cols x $rows must be even in both directions"
    }
    if {[llength $tops] == 2 && $cols % 4} {
        error "mim_array: two top plates need a multiple of 4 columns"
    }
    set middle [expr {$rows / 2 - 1}]

    set core [dict create]
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            dict set core [list $c $r] ""
        }
    }

    foreach top $tops {
        set side [lsearch $tops $top]
        set pairs {}
        for {set c 0} {$c < $cols / 2} {incr c} {
            if {[column_side $params $c] == $side} {
                lappend pairs $c
            }
        }

        # ------------------------------------------------ groups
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
        if {[llength $singles] / 2 > $rows} {
            error "mim_array: side $top has too few core positions"
        }

        # ------------------------------------------------ singles
        # Each single takes a middle row of the innermost column, and the
        # next single takes that position's point image.
        set inner [lindex $pairs end]
        set image [expr {$cols - 1 - $inner}]
        set order {}
        for {set k 0} {$k < $rows / 2} {incr k} {
            lappend order [expr {$middle - $k}] [expr {$middle + 1 + $k}]
        }
        set order [lsort -integer -command {apply {{a b} {
            upvar 1 middle m
            expr {abs(2 * $a - 2 * $m - 1) - abs(2 * $b - 2 * $m - 1)}
        }}} $order]
        foreach {first second} $singles r [lrange $order 0 [expr {[llength $singles] / 2 - 1}]] {
            dict set core [list $inner $r] $first
            dict set core [list $image [expr {$rows - 1 - $r}]] $second
        }

        # ------------------------------------------------ larger groups
        # Groups of one size are dealt in alternate halves, so that two
        # halves of one weight share every column pair they fill.
        set tokens {}
        set sizes {}
        foreach entry $multiples {
            set count [lindex $entry 1]
            if {$count ni $sizes} {
                lappend sizes $count
            }
        }
        foreach count [lsort -integer -decreasing $sizes] {
            set names {}
            foreach entry $multiples {
                if {[lindex $entry 1] == $count} {
                    lappend names [lindex $entry 0]
                }
            }
            set chunk [expr {[llength $names] > 1 && $count % 2 == 0 ? $count / 2 : $count}]
            for {set dealt 0} {$dealt < $count} {incr dealt $chunk} {
                foreach name $names {
                    lappend tokens {*}[lrepeat $chunk $name]
                }
            }
        }
        foreach c $pairs {
            set free {}
            for {set r 0} {$r < $rows} {incr r} {
                if {[dict get $core [list $c $r]] eq ""} {
                    lappend free $r
                }
            }
            set take [lrange $tokens 0 [expr {[llength $free] - 1}]]
            set tokens [lrange $tokens [llength $take] end]
            dict for {r name} [arrange $take $free $rows] {
                dict set core [list $c $r] $name
                dict set core [list [expr {$cols - 1 - $c}] [expr {$rows - 1 - $r}]] $name
            }
        }
        if {[llength $tokens]} {
            error "mim_array: side $top has too few core positions"
        }
    }

    # ------------------------------------------------ unmatched units
    # They sit in the outer spare row below the core, where dummies
    # surround them, under the column of their side with the fewest
    # nets, away from each other.
    set loose {}
    foreach group [dict get $params groups] {
        if {![heida::field $group matched 1]} {
            lappend loose $group
        }
    }
    set halves {}
    if {[llength $loose] && $spare < 2} {
        error "mim_array: unmatched groups need two spare rows, so that dummies surround them"
    }
    foreach group $loose {
        if {[dict get $group units] != 1} {
            error "mim_array: unmatched group [dict get $group name] must be one unit"
        }
        set side [lsearch $tops [dict get $group top]]
        set choices {}
        for {set c 0} {$c < $cols} {incr c} {
            if {[column_side $params $c] != $side} {
                continue
            }
            set crowded 0
            foreach half $halves {
                if {abs([lindex $half 1] - ($c + 1)) < 2} {
                    set crowded 1
                }
            }
            if {$crowded} {
                continue
            }
            set nets {}
            for {set r 0} {$r < $rows} {incr r} {
                set name [dict get $core [list $c $r]]
                if {$name ne "" && $name ni $nets} {
                    lappend nets $name
                }
            }
            lappend choices [list [llength $nets] [expr {abs($c - ($cols - 1) / 2.0)}] $c]
        }
        if {![llength $choices]} {
            error "mim_array: no spare position for [dict get $group name]"
        }
        set choices [lsort -integer -index 2 $choices]
        set choices [lsort -real -index 1 $choices]
        set c [lindex [lsort -integer -index 0 $choices] 0 2]
        lappend halves [list [dict get $group name] [expr {$c + 1}] 1]
    }

    return [dict create cols $cols rows $rows spare $spare core $core halves $halves]
}

# Every full-grid position (i, j) and its name, "" for a dummy. The ring
# is at i = 0, i = cols + 1, j = 0 and j = rows + 2 * spare + 1.
proc mim_array::grid {placed} {
    set cols [dict get $placed cols]
    set rows [dict get $placed rows]
    set spare [dict get $placed spare]
    set positions [dict create]
    for {set i 0} {$i <= $cols + 1} {incr i} {
        for {set j 0} {$j <= $rows + 2 * $spare + 1} {incr j} {
            dict set positions [list $i $j] ""
        }
    }
    dict for {position name} [dict get $placed core] {
        lassign $position c r
        dict set positions [list [expr {$c + 1}] [expr {$r + $spare + 1}]] $name
    }
    foreach half [dict get $placed halves] {
        lassign $half name i j
        dict set positions [list $i $j] $name
    }
    return $positions
}

# The row pattern of each core column, with the columns that share one
# pattern. A pattern numbers its nets in order of first use from the
# bottom, which is the track slot of each net in that column.
proc mim_array::patterns {placed} {
    set cols [dict get $placed cols]
    set rows [dict get $placed rows]
    set result [dict create]
    for {set c 0} {$c < $cols} {incr c} {
        set nets {}
        set slots {}
        for {set r 0} {$r < $rows} {incr r} {
            set name [dict get $placed core [list $c $r]]
            if {$name eq ""} {
                lappend slots -
                continue
            }
            if {$name ni $nets} {
                lappend nets $name
            }
            lappend slots [lsearch $nets $name]
        }
        dict set result $c [dict create slots $slots nets $nets]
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

proc mim_array::dummy_count {params} {
    set count 0
    dict for {position name} [grid [place $params]] {
        if {$name eq ""} {
            incr count
        }
    }
    return $count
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

proc mim_array::device_lines {params} {
    variable device
    set lines {}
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
    for {set k 0} {$k < [dummy_count $params]} {incr k} {
        lappend lines [format "XD%d %s %s %s w=%s l=%s" $k $dummy $dummy \
            $device [heida::fmt $width] [heida::fmt $length]]
    }
    return $lines
}

proc mim_array::netlist {cell params} {
    set lines [list "* $cell: generated by prim/mim_array.tcl from prim/params/mim_array.tcl"]
    lappend lines ".subckt $cell [join [ports $params]]"
    lappend lines {*}[device_lines $params]
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ================================================================ descriptor
# Groups as the layout check sees them, by top and bottom plate nets

proc mim_array::groups {params} {
    variable device
    set model [string map {sky130_fd_pr__ ""} $device]
    set groups {}
    foreach group [dict get $params groups] {
        set name [dict get $group name]
        lappend groups [dict create name $name device $model \
            nets [dict create top [dict get $group top] bottom $name] \
            units [dict get $group units] matched [heida::field $group matched 1]]
    }
    set dummy [dict get $params dummy]
    lappend groups [dict create name dummy device $model \
        nets [dict create top $dummy bottom $dummy] units [dummy_count $params] matched 0]
    return $groups
}

proc mim_array::describe {cell params} {
    set array [dict create name array kind mim groups [groups $params]]
    return [dict create cell $cell arrays [list $array] rings {}]
}

# ================================================================ cells
# Every cell has its origin at the capm's lower left corner.

# The shield covers the pitch box outside the top plate grown by 0.4 um.
proc mim_array::draw_shield {geometry keep} {
    lassign [dict get $geometry box] x0 y0 x1 y1
    lassign $keep k0 k1 k2 k3
    heida::rect m4 $x0 $y0 $k0 $y1
    heida::rect m4 $k2 $y0 $x1 $y1
    heida::rect m4 $k0 $y0 $k2 $k1
    heida::rect m4 $k0 $k3 $k2 $y1
}

# A new cell holding a capm and its met3 plate
proc mim_array::begin_capacitor {name geometry width length} {
    heida::new_cell $name
    draw_plate $geometry
    heida::rect mimcap 0 0 $width $length
}

# The via3 in the strip below the capm that ties a dummy's met3 plate to
# its met4
proc mim_array::draw_tie {x} {
    set half [expr {[heida::r via3_size] / 2.0}]
    set top [expr {-[heida::r capm_via3_space]}]
    heida::rect via3 [expr {$x - $half}] [expr {$top - 2 * $half}] [expr {$x + $half}] $top
}

proc mim_array::draw_plate {geometry} {
    set e [dict get $geometry enclosure]
    set strip [dict get $geometry strip]
    heida::rect m3 -$e -$strip [expr {[dict get $geometry width] + $e}] \
        [expr {[dict get $geometry length] + $e}]
}

# An active unit: capm, its top plate through mimcc to met4, via4 and a
# met5 piece the height of the pitch box, so that units stacked in a
# column form one stripe. A half unit keeps the full unit's met3 plate
# and pitch box, with its capm at the bottom.
proc mim_array::draw_unit {name geometry size} {
    variable shield
    lassign $size width length
    set inset [dict get $geometry inset]
    set via4 [heida::r via4_size]
    set m5 [heida::r m5_width]
    set gap [heida::r m4_space]
    lassign [dict get $geometry box] x0 y0 x1 y1

    begin_capacitor $name $geometry $width $length

    # top plate
    set x_plate0 $inset
    set x_plate1 [expr {$width - $inset}]
    set v4_x0 [expr {($width - $via4) / 2.0}]
    if {$length - 2 * $inset >= $via4 + $gap + [heida::r mimcc_size] + 0.1} {
        set y_plate0 $inset
        set y_plate1 [expr {$length - $inset}]
        set v4_y0 [expr {$y_plate1 - $via4}]
        heida::rect m4 $x_plate0 $y_plate0 $x_plate1 $y_plate1
        heida::rect mimcc $x_plate0 $y_plate0 \
            [expr {$x_plate0 + [heida::cut_span [expr {$x_plate1 - $x_plate0}]]}] \
            [expr {$y_plate0 + [heida::cut_span [expr {$v4_y0 - $gap - $y_plate0}]]}]
    } else {
        # a short unit holds its contacts beside the via4
        set cc [heida::r capm_cc_encl]
        set y_plate0 $cc
        set y_plate1 [expr {$length - $cc}]
        set v4_y0 $cc
        heida::rect m4 $x_plate0 $y_plate0 $x_plate1 $y_plate1
        set side [heida::cut_span [expr {$v4_x0 - $gap - $x_plate0}]]
        set height [heida::cut_span [expr {$y_plate1 - $y_plate0}]]
        heida::rect mimcc $x_plate0 $y_plate0 [expr {$x_plate0 + $side}] [expr {$y_plate0 + $height}]
        heida::rect mimcc [expr {$x_plate1 - $side}] $y_plate0 $x_plate1 [expr {$y_plate0 + $height}]
    }
    heida::rect via4 $v4_x0 $v4_y0 [expr {$v4_x0 + $via4}] [expr {$v4_y0 + $via4}]
    heida::rect m5 [expr {($width - $m5) / 2.0}] $y0 [expr {($width + $m5) / 2.0}] $y1

    draw_shield $geometry [list [expr {$x_plate0 - $shield}] [expr {$y_plate0 - $shield}] \
        [expr {$x_plate1 + $shield}] [expr {$y_plate1 + $shield}]]
}

# A dummy: top plate and shield are one met4 sheet, tied to its own
# met3 plate through a via3 in the strip.
proc mim_array::draw_dummy {name geometry} {
    set width [dict get $geometry width]
    set length [dict get $geometry length]
    set cc [heida::r capm_cc_encl]
    begin_capacitor $name $geometry $width $length
    heida::rect mimcc $cc $cc [expr {$cc + [heida::cut_span [expr {$width - 2 * $cc}]]}] \
        [expr {$cc + [heida::cut_span [expr {$length - 2 * $cc}]]}]
    heida::rect m4 {*}[dict get $geometry box]
    draw_tie [expr {$width / 2.0}]
}

# A dummy inside the core draws a unit's top plate and shield, the plate
# bridged to the shield over the via3 that ties its met3 plate. A full
# sheet there is large met4, and where its corner meets the corner of a
# neighbouring unit's shield opening, Magic's met4.5a halo splits into
# two pieces that touch at a point and fails.
proc mim_array::draw_core_dummy {name geometry} {
    variable shield
    set width [dict get $geometry width]
    set length [dict get $geometry length]
    set inset [dict get $geometry inset]
    set x1 [expr {$width - $inset}]
    set y1 [expr {$length - $inset}]
    set middle [expr {$width / 2.0}]

    begin_capacitor $name $geometry $width $length

    # top plate and shield
    heida::rect m4 $inset $inset $x1 $y1
    heida::rect mimcc $inset $inset [expr {$inset + [heida::cut_span [expr {$x1 - $inset}]]}] \
        [expr {$inset + [heida::cut_span [expr {$y1 - $inset}]]}]
    draw_shield $geometry [list [expr {$inset - $shield}] [expr {$inset - $shield}] \
        [expr {$x1 + $shield}] [expr {$y1 + $shield}]]

    # bridge and tie
    set bridge [expr {[heida::r via3_size] / 2.0 + [heida::r via3_m4_encl]}]
    heida::rect m4 [expr {$middle - $bridge}] [expr {$inset - $shield}] \
        [expr {$middle + $bridge}] $inset
    draw_tie $middle
}

# A ring dummy beside an outer column of the core. Its met4 holds a
# strip on that column's top plate where a neighbour's top plate would
# be, so that the outer column's units see the same fringe of a
# same-side neighbour as every other column does. The rest of its met4
# is its own top plate and shield on the dummy net. The strip faces +x;
# the right side of the array places the cell flipped.
proc mim_array::draw_edge {name geometry} {
    variable shield
    set width [dict get $geometry width]
    set length [dict get $geometry length]
    set inset [dict get $geometry inset]
    set cc [heida::r capm_cc_encl]
    set via4 [heida::r via4_size]
    set m5 [heida::r m5_width]
    lassign [dict get $geometry box] bx0 by0 bx1 by1

    begin_capacitor $name $geometry $width $length

    # strip on the neighbour's top plate
    set x1 [expr {$width - $inset}]
    set x0 [expr {$x1 - $via4}]
    set y0 $inset
    set y1 [expr {$length - $inset}]
    heida::rect m4 $x0 $y0 $x1 $y1
    heida::rect via4 $x0 [expr {$y1 - $via4}] $x1 $y1
    set centre [expr {($x0 + $x1) / 2.0}]
    heida::rect m5 [expr {$centre - $m5 / 2.0}] $by0 [expr {$centre + $m5 / 2.0}] $by1

    # own top plate and shield
    heida::rect m4 $bx0 $by0 [expr {$x0 - $shield}] $by1
    heida::rect m4 [expr {$x1 + $shield}] $by0 $bx1 $by1
    heida::rect m4 [expr {$x0 - $shield}] $by0 [expr {$x1 + $shield}] [expr {$y0 - $shield}]
    heida::rect m4 [expr {$x0 - $shield}] [expr {$y1 + $shield}] [expr {$x1 + $shield}] $by1
    set mimcc_x1 [expr {$cc + [heida::cut_span [expr {$x0 - $shield - 2 * $cc}]]}]
    heida::rect mimcc $cc $cc $mimcc_x1 [expr {$cc + [heida::cut_span [expr {$length - 2 * $cc}]]}]

    # the tie to its met3 plate sits under its own top plate, clear of the strip
    draw_tie [expr {($cc + $mimcc_x1) / 2.0}]
    return [list [expr {$centre - $m5 / 2.0}] [expr {$centre + $m5 / 2.0}]]
}

# A bottom-plate via2 with its met2 pad, centred on the cell's origin
proc mim_array::draw_via2 {name} {
    set half [expr {[heida::r via2_size] / 2.0}]
    set ext [heida::r via2_m2_ext]
    heida::new_cell $name
    heida::rect m2 -$half [expr {-$half - $ext}] $half [expr {$half + $ext}]
    heida::rect via2 -$half -$half $half $half
}

proc mim_array::draw_via1 {name} {
    heida::new_cell $name
    set half [expr {[heida::r via1_size] / 2.0}]
    set ext [expr {$half + [heida::r via1_metal_ext]}]
    heida::rect m2 -$half -$ext $half $ext
    heida::rect m1 -$ext -$half $ext $half
    heida::rect via1 -$half -$half $half $half
}

# Sorted integers as arithmetic runs of first, step and count
proc mim_array::progressions {values} {
    set result {}
    while {[llength $values]} {
        set first [lindex $values 0]
        set step 0
        set count 1
        if {[llength $values] > 1} {
            set step [expr {[lindex $values 1] - $first}]
            while {$count < [llength $values]
                   && [lindex $values $count] == $first + $count * $step} {
                incr count
            }
        }
        lappend result $first $step $count
        set values [lrange $values $count end]
    }
    return $result
}

# Runs of equal neighbours as value, first index and count
proc mim_array::neighbours {values} {
    set result {}
    set start 0
    for {set k 1} {$k <= [llength $values]} {incr k} {
        if {$k == [llength $values] || [lindex $values $k] ne [lindex $values $start]} {
            lappend result [lindex $values $start] $start [expr {$k - $start}]
            set start $k
        }
    }
    return $result
}

# One column of the matched core: its units as one array, a via2 per
# unit at its net's slot, and one track per slot from the via2 of the
# highest unit down to the bottom of the bus field. The met5 stripe runs
# on to the top-plate buses.
proc mim_array::draw_column {name prefix geometry pattern track_bottom stripe_top} {
    set pitch_y [dict get $geometry pitch_y]
    set slots [dict get $pattern slots]
    set rows [llength $slots]
    set via2_y [dict get $geometry via2_y]
    set m5 [heida::r m5_width]
    set width [dict get $geometry width]
    set track [expr {[heida::r m2_width] / 2.0}]

    # a core position that no group takes holds a core dummy
    heida::new_cell $name
    set kinds {}
    foreach slot $slots {
        lappend kinds [expr {$slot eq "-" ? "c" : "u"}]
    }
    foreach {kind first count} [neighbours $kinds] {
        heida::place_array ${prefix}$kind $kind$first 0 [expr {$first * $pitch_y}] 1 $count 1.0 $pitch_y
    }
    foreach {slot first step count} [mos_row::runs $slots] {
        if {$slot eq "-"} {
            continue
        }
        set x [slot_x $geometry $slot]
        set y [expr {$first * $pitch_y + $via2_y}]
        if {$count == 1} {
            heida::place ${prefix}w v$first $x $y
        } else {
            heida::place_array ${prefix}w v$first $x $y 1 $count 1.0 [expr {$step * $pitch_y}]
        }
    }
    set highest [dict create]
    set r 0
    foreach slot $slots {
        if {$slot ne "-"} {
            dict set highest $slot $r
        }
        incr r
    }
    dict for {slot r} $highest {
        set x [slot_x $geometry $slot]
        heida::rect m2 [expr {$x - $track}] $track_bottom [expr {$x + $track}] \
            [expr {$r * $pitch_y + $via2_y}]
    }
    # The stripe runs the whole column, over any dummy in it too.
    heida::rect m5 [expr {($width - $m5) / 2.0}] [lindex [dict get $geometry box] 1] \
        [expr {($width + $m5) / 2.0}] $stripe_top
}

# ================================================================ array
# Draws the array into the cell already open, without pins, and returns
# where its buses and plates lie for the caller. The bottom-plate buses
# run on met1 below the array, one per net in group order, each track
# joining its bus through a via1. A caller whose drivers carry the buses
# gives each net's bus centre instead. A side's top plate is a met5 bus
# above the array, the second side's a met4 bus below it that its
# stripes reach through via4.

proc mim_array::draw_array {cell params {given {}}} {
    set geometry [geometry $params]
    set placed [place $params]
    set positions [grid $placed]
    set patterns [patterns $placed]
    set tops [sides $params]
    set cols [dict get $placed cols]
    set rows [dict get $placed rows]
    set spare [dict get $placed spare]
    set prefix [heida::field $params prefix ${cell}_]
    set width [dict get $geometry width]
    set pitch_x [dict get $geometry pitch_x]
    set pitch_y [dict get $geometry pitch_y]
    lassign [dict get $geometry box] box_x0 box_y0 box_x1 box_y1
    set last_j [expr {$rows + 2 * $spare + 1}]
    set m5 [heida::r m5_width]
    set via4 [heida::r via4_size]

    # ------------------------------------------------ outline
    set left [expr {$box_x0}]
    set right [expr {($cols + 1) * $pitch_x + $box_x1}]
    set bottom [expr {$box_y0}]
    set top [expr {$last_j * $pitch_y + $box_y1}]

    # ------------------------------------------------ buses
    # A caller that draws the buses itself gives their centres.
    set bus_width [dict get $geometry bus_width]
    set bus_pitch [dict get $geometry bus_pitch]
    if {[llength $given]} {
        set bus_y $given
    } else {
        set bus_top [expr {$bottom - 0.6}]
        set bus_y [dict create]
        set k 0
        foreach group [dict get $params groups] {
            dict set bus_y [dict get $group name] \
                [heida::on_grid [expr {$bus_top - $bus_width / 2.0 - $k * $bus_pitch}]]
            incr k
        }
    }
    set lowest [lindex [lsort -real [dict values $bus_y]] 0]
    set bus_bottom [expr {$lowest - $bus_width / 2.0}]

    set n_bottom [expr {$top + 0.6}]
    set n_top [expr {$n_bottom + $via4}]
    if {[llength $tops] == 2} {
        set p_bottom [expr {$n_top + [heida::r via4_m5_encl] + [heida::r m5_space]}]
        set stripe_top [expr {$n_top + [heida::r via4_m5_encl]}]
    } else {
        set p_bottom $n_bottom
        set stripe_top [expr {$p_bottom + $m5}]
    }
    set p_top [expr {$p_bottom + $m5}]

    # ------------------------------------------------ subcells
    set first_y [expr {($spare + 1) * $pitch_y}]
    draw_unit ${prefix}u $geometry [dict get $params unit]
    draw_dummy ${prefix}d $geometry
    if {"" in [dict values [dict get $placed core]]} {
        draw_core_dummy ${prefix}c $geometry
    }
    set edge_stripe [draw_edge ${prefix}e $geometry]
    draw_via2 ${prefix}w
    draw_via1 ${prefix}v

    # A column without units is a column cell too, so that its stripe
    # encloses the second side's via4 and carries a half unit's piece.
    set column_cells [dict create]
    set column_of [dict create]
    dict for {c pattern} $patterns {
        set slots [dict get $pattern slots]
        if {[llength [dict get $pattern nets]] > [dict get $geometry slots]} {
            error "mim_array: column $c needs more than [dict get $geometry slots] tracks"
        }
        if {![dict exists $column_cells $slots]} {
            set name ${prefix}k[dict size $column_cells]
            draw_column $name $prefix $geometry $pattern \
                [expr {$bus_bottom - $first_y}] [expr {$stripe_top - $first_y}]
            dict set column_cells $slots $name
        }
        dict set column_of $c [dict get $column_cells $slots]
    }

    # half units share one cell, on a slot free in every column they sit under
    set halves [dict get $placed halves]
    if {[llength $halves]} {
        set used {}
        foreach half $halves {
            set c [expr {[lindex $half 1] - 1}]
            lappend used {*}[lsearch -all -inline -not -exact [dict get $patterns $c slots] -]
        }
        set half_slot 0
        while {$half_slot in $used} {
            incr half_slot
        }
        if {$half_slot >= [dict get $geometry slots]} {
            error "mim_array: no free track slot for the half units"
        }
        set size [group_size $params [lindex $halves 0 0]]
        draw_unit ${prefix}h $geometry $size
        set x [slot_x $geometry $half_slot]
        set y [dict get $geometry via2_y]
        heida::place ${prefix}w w $x $y
        set track [expr {[heida::r m2_width] / 2.0}]
        heida::rect m2 [expr {$x - $track}] [expr {$bus_bottom - $pitch_y}] [expr {$x + $track}] $y
        heida::rect m5 [expr {($width - $m5) / 2.0}] $box_y1 [expr {($width + $m5) / 2.0}] \
            [expr {($spare - 1) * $pitch_y + $box_y1}]
    }

    # ------------------------------------------------ units
    magic::load $cell
    set names {}
    for {set c 0} {$c < $cols} {incr c} {
        lappend names [heida::field $column_of $c ""]
    }
    foreach {name first count} [neighbours $names] {
        if {$name ne ""} {
            heida::place_array $name k$first [expr {($first + 1) * $pitch_x}] $first_y \
                $count 1 $pitch_x 1.0
        }
    }
    set k 0
    foreach half $halves {
        lassign $half name i j
        heida::place ${prefix}h h$k [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
        incr k
    }

    # ------------------------------------------------ ring beside the core
    # The ring's dummies beside the core's outer columns carry a strip on
    # those columns' top plate, with its own stripe up to their bus.
    set first_row [expr {$spare + 1}]
    set edge_sides [list [column_side $params 0] [column_side $params [expr {$cols - 1}]]]
    set last_x [expr {($cols + 1) * $pitch_x}]
    heida::place_array ${prefix}e e0 0 [expr {$first_row * $pitch_y}] 1 $rows 1.0 $pitch_y
    heida::place_column_flipped ${prefix}e e1 $last_x [expr {$first_row * $pitch_y}] $rows $pitch_y
    set stripe_bottom [expr {($first_row + $rows - 1) * $pitch_y + $box_y1}]
    lassign $edge_stripe sx0 sx1
    foreach x0 [list $sx0 [expr {$last_x + $width - $sx1}]] side $edge_sides {
        set x1 [expr {$x0 + $m5}]
        if {$side == 0} {
            heida::rect m5 $x0 $stripe_bottom $x1 $p_top
        } else {
            heida::rect m5 $x0 $stripe_bottom $x1 $stripe_top
            set v4_x0 [expr {($x0 + $x1 - $via4) / 2.0}]
            heida::rect via4 $v4_x0 $n_bottom [expr {$v4_x0 + $via4}] $n_top
        }
    }

    # ------------------------------------------------ dummies
    # Runs of each spare and ring row, with full rows stacked as one
    # array. The core's rows hold the edge cells and the columns.
    set row_runs [dict create]
    for {set j 0} {$j <= $last_j} {incr j} {
        if {$j >= $first_row && $j < $first_row + $rows} {
            continue
        }
        set line {}
        for {set i 0} {$i <= $cols + 1} {incr i} {
            lappend line [dict get $positions [list $i $j]]
        }
        set run_list {}
        foreach {name first count} [neighbours $line] {
            if {$name eq ""} {
                lappend run_list [list $first $count]
            }
        }
        dict lappend row_runs $run_list $j
    }
    set index 0
    dict for {run_list js} $row_runs {
        foreach {first step count} [progressions $js] {
            foreach run $run_list {
                lassign $run i width_count
                heida::place_array ${prefix}d d$index [expr {$i * $pitch_x}] \
                    [expr {$first * $pitch_y}] $width_count $count $pitch_x \
                    [expr {max(1, $step) * $pitch_y}]
                incr index
            }
        }
    }

    # ------------------------------------------------ top plates
    set stripe_x0 [expr {($width - $m5) / 2.0}]
    if {[llength $tops] == 2} {
        heida::new_cell ${prefix}xp
        heida::rect m5 $stripe_x0 $stripe_top [expr {$stripe_x0 + $m5}] $p_top
        heida::new_cell ${prefix}xn
        set v4_x0 [expr {($width - $via4) / 2.0}]
        heida::rect via4 $v4_x0 $n_bottom [expr {$v4_x0 + $via4}] $n_top
        magic::load $cell
        set sides_list {}
        for {set c 0} {$c < $cols} {incr c} {
            lappend sides_list [column_side $params $c]
        }
        foreach {side first count} [neighbours $sides_list] {
            set piece [expr {$side == 0 ? "${prefix}xp" : "${prefix}xn"}]
            heida::place_array $piece x$first [expr {($first + 1) * $pitch_x}] 0 \
                $count 1 $pitch_x 1.0
        }
        heida::rect m4 $left $n_bottom $right $n_top
    }
    heida::rect m5 $left $p_bottom $right $p_top

    # ------------------------------------------------ bottom-plate buses
    if {![llength $given]} {
        dict for {net y} $bus_y {
            heida::rect m1 $left [expr {$y - $bus_width / 2.0}] $right [expr {$y + $bus_width / 2.0}]
        }
    }
    # The vias of one net on one slot form runs across the columns, each
    # placed as one array.
    set crossings [dict create]
    dict for {c pattern} $patterns {
        set slot 0
        foreach net [dict get $pattern nets] {
            dict lappend crossings [list $net $slot] $c
            incr slot
        }
    }
    set index 0
    dict for {key columns} $crossings {
        lassign $key net slot
        foreach {first step count} [progressions [lsort -integer $columns]] {
            set x [expr {($first + 1) * $pitch_x + [slot_x $geometry $slot]}]
            set y [dict get $bus_y $net]
            if {$count == 1} {
                heida::place ${prefix}v b$index $x $y
            } else {
                heida::place_array ${prefix}v b$index $x $y $count 1 [expr {$step * $pitch_x}] 1.0
            }
            incr index
        }
    }
    foreach half $halves {
        lassign $half name i j
        set x [expr {$i * $pitch_x + [slot_x $geometry $half_slot]}]
        heida::place ${prefix}v b$index $x [dict get $bus_y $name]
        incr index
    }

    return [dict create left $left right $right bottom $bottom top $top \
        bus_y $bus_y bus_width $bus_width bus_bottom $bus_bottom tops $tops \
        plates [list [list [lindex $tops 0] m5 $p_bottom $p_top] \
                     [list [lindex $tops end] m4 $n_bottom $n_top]]]
}

# ================================================================ reference cell

proc mim_array::draw {cell params} {
    heida::new_cell $cell
    set array [draw_array $cell $params]
    set left [dict get $array left]
    set tops [dict get $array tops]
    set geometry [geometry $params]
    set index 1

    # ------------------------------------------------ top plates
    foreach plate [lrange [dict get $array plates] 0 [expr {[llength $tops] - 1}]] {
        lassign $plate net layer y0 y1
        heida::pin $net $layer $left $y0 [expr {$left + ($y1 - $y0)}] $y1 $index
        incr index
    }

    # ------------------------------------------------ bottom plates
    set width [dict get $array bus_width]
    foreach group [dict get $params groups] {
        set net [dict get $group name]
        set y [dict get $array bus_y $net]
        heida::pin $net m1 $left [expr {$y - $width / 2.0}] [expr {$left + $width}] \
            [expr {$y + $width / 2.0}] $index
        incr index
    }

    # ------------------------------------------------ dummies
    # The dummy net is the met4 sheet of the ring, labelled on its left column.
    set y [expr {[dict get $array bottom] + 2 * [dict get $geometry pitch_y]}]
    heida::pin [dict get $params dummy] m4 $left $y [expr {$left + [heida::r m4_width]}] \
        [expr {$y + [heida::r m4_width]}] $index
}
