# ----------------------------------------------------------------------
# mos_row.tcl  one diffusion row of gate fingers in a pattern
# ----------------------------------------------------------------------

namespace eval mos_row {
    # pc_space is licon.14 for n and licon.9 with psdm.5a for p
    variable kinds {
        nfet_01v8     {gate nfet    diff ndiff contact ndc polarity n pc_space 0.190}
        nfet_01v8_lvt {gate nfetlvt diff ndiff contact ndc polarity n pc_space 0.190}
        pfet_01v8     {gate pfet    diff pdiff contact pdc polarity p pc_space 0.235}
    }
}

proc mos_row::kind {params} {
    variable kinds
    set device [dict get $params device]
    if {![dict exists $kinds $device]} {
        error "mos_row: no device type $device (use [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $device]
}

# ================================================================ fingers
# Each pattern letter is a finger of that device and d is a dummy. The
# diffusion between two fingers is shared, so its net must be a source or
# drain of both. A dynamic search over the diffusion nets finds the
# assignment, with dummies taking their neighbours' nets where it can so
# that they are shorted.

proc mos_row::fingers {params} {
    set pattern [dict get $params pattern]
    set devices [dict get $params devices]
    if {$pattern eq ""} {
        error "mos_row: empty pattern"
    }

    # ------------------------------------------------ candidate nets
    set nets {}
    foreach letter [split $pattern ""] {
        if {$letter eq "d"} {
            continue
        }
        if {![dict exists $devices $letter]} {
            error "mos_row: pattern letter $letter names no device"
        }
        foreach terminal {d s} {
            set net [dict get $devices $letter $terminal]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        error "mos_row: pattern $pattern holds no device"
    }

    # ------------------------------------------------ search
    # cost(net) is the number of unshorted dummies up to that diffusion
    set count [string length $pattern]
    foreach net $nets {
        set cost($net) 0
        set path($net) [list $net]
    }
    for {set i 0} {$i < $count} {incr i} {
        set letter [string index $pattern $i]
        array unset next
        array unset trail
        foreach left $nets {
            if {![info exists cost($left)]} {
                continue
            }
            if {$letter eq "d"} {
                set choices $nets
            } else {
                set source [dict get $devices $letter s]
                set drain [dict get $devices $letter d]
                if {$left eq $source} {
                    set choices [list $drain]
                } elseif {$left eq $drain} {
                    set choices [list $source]
                } else {
                    continue
                }
            }
            foreach right $choices {
                set step [expr {$cost($left) + ($letter eq "d" && $right ne $left)}]
                if {![info exists next($right)] || $step < $next($right)} {
                    set next($right) $step
                    set trail($right) [concat $path($left) [list $right]]
                }
            }
        }
        if {![array size next]} {
            error "mos_row: pattern $pattern needs a diffusion break before finger $i"
        }
        array unset cost
        array unset path
        array set cost [array get next]
        array set path [array get trail]
    }
    set best ""
    foreach net $nets {
        if {[info exists cost($net)] && ($best eq "" || $cost($net) < $cost($best))} {
            set best $net
        }
    }
    set diffusions $path($best)

    # ------------------------------------------------ finger list
    set dummy [dict get $params dummy]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set letter [string index $pattern $i]
        set gate [expr {$letter eq "d" ? $dummy : [dict get $devices $letter g]}]
        lappend result [dict create device $letter gate $gate \
            left [lindex $diffusions $i] right [lindex $diffusions [expr {$i + 1}]]]
    }
    return $result
}

# Source and drain nets in order of first use, then gate nets with the
# dummy tie last.
proc mos_row::diffusion_nets {fingers} {
    set nets {}
    foreach finger $fingers {
        foreach side {left right} {
            set net [dict get $finger $side]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# The net of every diffusion column, left to right
proc mos_row::diffusion_columns {fingers} {
    set nets [list [dict get [lindex $fingers 0] left]]
    foreach finger $fingers {
        lappend nets [dict get $finger right]
    }
    return $nets
}

proc mos_row::gate_nets {params fingers} {
    set nets {}
    foreach finger $fingers {
        if {[dict get $finger device] ne "d" && [dict get $finger gate] ni $nets} {
            lappend nets [dict get $finger gate]
        }
    }
    set dummy [dict get $params dummy]
    if {[string first d [dict get $params pattern]] >= 0 && $dummy ni $nets} {
        lappend nets $dummy
    }
    return $nets
}

# ================================================================ geometry
# The row is drawn with its diffusion from y = 0 to W and its first
# contact column at x = 0. Gate buses alternate above and below it, the
# first gate net nearest the diffusion on top. Source and drain tracks run
# on met2 centred on the diffusion.

# A given order of tracks or buses must name every net once, and may
# hold underscores for empty slots.
proc mos_row::ordered {params key nets} {
    if {![dict exists $params $key]} {
        return $nets
    }
    set order [dict get $params $key]
    set named [lsearch -all -inline -not -exact $order _]
    if {[lsort $named] ne [lsort $nets]} {
        error "mos_row: $key $order must name each of $nets once"
    }
    return $order
}

proc mos_row::geometry {params} {
    set width [dict get $params w]
    set length [dict get $params l]
    set fingers [fingers $params]
    set contact [expr {[heida::r licon_size] + 2 * [heida::r licon_gate_space]}]
    set pitch [expr {$length + $contact}]

    # Gate pads of neighbouring fingers face each other at the finger
    # pitch, so a short gate leaves less than poly.2 between them.
    set pad [expr {max($length, [heida::r licon_size] + 2 * [heida::r poly_pc_encl])}]
    if {$pitch - $pad < [heida::r poly_space] - 1e-9} {
        set shortest [expr {$pad + [heida::r poly_space] - $contact}]
        error "mos_row: l = $length um is below the [heida::fmt $shortest] um that the gate pads allow"
    }
    # Magic grows each poly contact into its own NPC area, and those of two
    # cells are not merged, so neighbours on one gate net need npc.2.
    set npc [expr {[heida::r licon_size] + 2 * [heida::r npc_licon_encl]}]
    set previous ""
    foreach finger $fingers {
        set gate [dict get $finger gate]
        if {$gate eq $previous && $pitch - $npc < [heida::r npc_space] - 1e-9} {
            set shortest [expr {$npc + [heida::r npc_space] - $contact}]
            error "mos_row: l = $length um is below the [heida::fmt $shortest] um that neighbouring\
                fingers on one gate net need"
        }
        set previous $gate
    }
    set least [expr {[heida::r licon_size] + 2 * [heida::r diff_licon_encl]}]
    if {$width < $least - 1e-9} {
        error "mos_row: w = $width um is below the [heida::fmt $least] um that a contact column needs"
    }
    set columns [expr {[llength $fingers] + 1}]
    set least_pitch [expr {[heida::r via1_size] + [heida::r m2_space]}]
    set track_pitch [heida::field $params track_pitch $least_pitch]
    set bus_pitch [heida::field $params bus_pitch $least_pitch]

    set tracks [ordered $params tracks [diffusion_nets $fingers]]
    set span [expr {[llength $tracks] * $track_pitch - [heida::r m2_space]}]
    set track_y {}
    set spare {}
    set k 0
    foreach net $tracks {
        set centre [heida::on_grid [expr {$width / 2.0 + ($k - ([llength $tracks] - 1) / 2.0) * $track_pitch}]]
        if {$net eq "_"} {
            lappend spare $centre
        } else {
            lappend track_y $net $centre
        }
        incr k
    }
    set strip_bottom [expr {min(0.0, $width / 2.0 - $span / 2.0 - [heida::r via1_metal_ext])}]
    set strip_top [expr {max($width, $width / 2.0 + $span / 2.0 + [heida::r via1_metal_ext])}]

    set buses {}
    set gates [ordered $params buses [gate_nets $params $fingers]]
    set above 0
    set below 0
    set pc_space [dict get [kind $params] pc_space]
    set first [expr {$width + $pc_space}]
    set k 0
    foreach net $gates {
        set top [expr {$k % 2 == 0}]
        incr k
        if {$net eq "_"} {
            incr [expr {$top ? "above" : "below"}]
            continue
        }
        if {$top} {
            set y0 [expr {$first + $above * $bus_pitch}]
            incr above
            dict set buses $net [list top [heida::on_grid $y0]]
        } else {
            set y0 [expr {-$pc_space - [heida::r licon_size] - $below * $bus_pitch}]
            incr below
            dict set buses $net [list bottom [heida::on_grid $y0]]
        }
    }

    return [dict create \
        w           $width \
        l           $length \
        fingers     $fingers \
        contact     [heida::on_grid $contact] \
        pitch       [heida::on_grid $pitch] \
        columns     $columns \
        right       [heida::on_grid [expr {$columns * $contact + [llength $fingers] * $length}]] \
        tracks      $track_y \
        spare       $spare \
        strip       [list [heida::on_grid $strip_bottom] [heida::on_grid $strip_top]] \
        buses       $buses]
}

# Bounding box of everything the row draws, pins excluded
proc mos_row::extent {geometry} {
    set bottom [lindex [dict get $geometry strip] 0]
    set top [lindex [dict get $geometry strip] 1]
    dict for {net bus} [dict get $geometry buses] {
        lassign $bus side y0
        set pad_bottom [expr {$y0 - [heida::r poly_pc_end]}]
        set pad_top [expr {$y0 + [heida::r licon_size] + [heida::r poly_pc_end]}]
        set bottom [expr {min($bottom, $pad_bottom, -[heida::r poly_endcap])}]
        set top [expr {max($top, $pad_top, [dict get $geometry w] + [heida::r poly_endcap])}]
    }
    set right [expr {[dict get $geometry right] + [pad_offset] + [pad_width]}]
    return [list 0.0 [heida::on_grid $bottom] [heida::on_grid $right] [heida::on_grid $top]]
}

# Gate pads sit right of the last contact column, clear of its met1.
proc mos_row::pad_offset {} {
    return [expr {[heida::r m1_space] + [heida::r via1_metal_ext] + 0.03}]
}

proc mos_row::pad_width {} {
    return [expr {[heida::r via1_size] + 2 * [heida::r via1_metal_ext]}]
}

# Centre of a diffusion column, from the row's origin
proc mos_row::column_centre {geometry index} {
    return [expr {$index * [dict get $geometry pitch] + [dict get $geometry contact] / 2.0}]
}

# Centre of the pad stack on a gate net's bus, from the row's origin
proc mos_row::pad_centre {geometry net} {
    lassign [dict get $geometry buses $net] side y0
    return [list [expr {[dict get $geometry right] + [pad_offset] + [pad_width] / 2.0}] \
                 [expr {$y0 + [heida::r licon_size] / 2.0}]]
}

# ================================================================ netlist

proc mos_row::model {params} {
    kind $params
    return sky130_fd_pr__[dict get $params device]
}

proc mos_row::device_lines {params {tag ""}} {
    set model [model $params]
    set bulk [dict get $params bulk]
    set size "w=[heida::fmt [dict get $params w]] l=[heida::fmt [dict get $params l]]"
    set lines {}
    set index 0
    foreach finger [fingers $params] {
        set letter [dict get $finger device]
        set name [expr {$letter eq "d" ? "D" : $letter}]
        lappend lines [format "X%s%s%d %s %s %s %s %s %s" $tag $name $index \
            [dict get $finger left] [dict get $finger gate] [dict get $finger right] \
            $bulk $model $size]
        incr index
    }
    return $lines
}

# A ring reference instance writes the same subcircuit, naming its own
# source files in the header.
proc mos_row::netlist {cell params {primitive mos_row}} {
    set lines [list "* $cell: generated by prim/$primitive.tcl from prim/params/$primitive.tcl"]
    lappend lines ".subckt $cell [join [dict get $params ports]]"
    lappend lines {*}[device_lines $params]
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ================================================================ descriptor
# Groups as the layout check sees them: each device by its nets, and the
# dummies by theirs.

proc mos_row::groups {params} {
    set device [dict get $params device]
    set size [list w [dict get $params w] l [dict get $params l]]
    set matched [heida::field $params matched [dict keys [dict get $params devices]]]
    set groups {}
    set units [dict create]
    set dummies [dict create]
    foreach finger [fingers $params] {
        set letter [dict get $finger device]
        if {$letter eq "d"} {
            set ends [lsort [list [dict get $finger left] [dict get $finger right]]]
            dict incr dummies [list [lindex $ends 0] [dict get $finger gate] [lindex $ends 1]]
        } else {
            dict incr units $letter
        }
    }
    dict for {letter nets} [dict get $params devices] {
        if {![dict exists $units $letter]} {
            continue
        }
        lappend groups [dict create name $letter device $device \
            nets [dict create d [dict get $nets d] g [dict get $nets g] s [dict get $nets s]] \
            units [dict get $units $letter] matched [expr {$letter in $matched}] {*}$size]
    }
    set index 0
    dict for {key count} $dummies {
        lassign $key left gate right
        lappend groups [dict create name dummy$index device $device \
            nets [dict create d $left g $gate s $right] units $count matched 0 {*}$size]
        incr index
    }
    return $groups
}

proc mos_row::describe {cell params} {
    set array [dict create name row kind mos groups [groups $params]]
    set rings {}
    if {[dict exists $params ring]} {
        set guards {}
        foreach group [dict get $array groups] {
            if {![string match dummy* [dict get $group name]]} {
                lappend guards row.[dict get $group name]
            }
        }
        set rings [ring::describe_rings [dict get $params ring] $guards]
    }
    return [dict create cell $cell arrays [list $array] rings $rings]
}

# ================================================================ drawing

proc mos_row::draw_column {name params geometry} {
    set kind [kind $params]
    set width [dict get $geometry w]
    set contact [dict get $geometry contact]
    set licon [heida::r licon_size]
    set space [heida::r licon_gate_space]
    set encl [heida::r diff_licon_encl]
    set ext [heida::r li_licon_ext]
    lassign [dict get $geometry strip] strip_bottom strip_top
    set half [expr {[heida::r via1_size] / 2.0}]
    set centre [expr {$contact / 2.0}]

    heida::new_cell $name
    heida::rect [dict get $kind diff] 0 0 $contact $width
    heida::rect [dict get $kind contact] $space $encl [expr {$space + $licon}] [expr {$width - $encl}]
    heida::rect li $space [expr {$encl - $ext}] [expr {$space + $licon}] [expr {$width - $encl + $ext}]
    heida::rect mcon $space $encl [expr {$space + $licon}] [expr {$width - $encl}]
    heida::rect m1 [expr {$centre - $half}] $strip_bottom [expr {$centre + $half}] $strip_top
}

# One gate finger over the diffusion, the same for every finger of the
# row, so the row places it as one array.
proc mos_row::draw_finger {name params geometry} {
    set kind [kind $params]
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    set endcap [heida::r poly_endcap]

    heida::new_cell $name
    heida::rect poly 0 -$endcap $length [expr {$width + $endcap}]
    heida::rect [dict get $kind gate] 0 0 $length $width
}

# The poly that runs from a finger's end to its gate bus, with the poly
# contact on the bus, one cell for each bus
proc mos_row::draw_pad {name params geometry side y0} {
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    set licon [heida::r licon_size]
    set end [heida::r poly_pc_end]
    set endcap [heida::r poly_endcap]
    set pad [expr {max($length, $licon + 2 * [heida::r poly_pc_encl])}]
    set x0 [expr {($length - $pad) / 2.0}]
    set centre [expr {$length / 2.0}]

    heida::new_cell $name
    if {$side eq "top"} {
        heida::rect poly 0 [expr {$width + $endcap}] $length [expr {$y0 + $licon + $end}]
    } else {
        heida::rect poly 0 [expr {$y0 - $end}] $length -$endcap
    }
    heida::rect poly $x0 [expr {$y0 - $end}] [expr {$x0 + $pad}] [expr {$y0 + $licon + $end}]
    heida::rect pc [expr {$centre - $licon / 2.0}] $y0 [expr {$centre + $licon / 2.0}] [expr {$y0 + $licon}]
}

# The stack from a gate bus to met2, centred on the cell's origin: an
# mcon, a met1 pad and a via1
proc mos_row::draw_pad_stack {name} {
    set half [expr {[heida::r via1_size] / 2.0}]
    set mcon [expr {[heida::r mcon_size] / 2.0}]
    set pad [expr {[pad_width] / 2.0}]
    heida::new_cell $name
    heida::rect mcon -$mcon -$mcon $mcon $mcon
    heida::rect m1 -$pad -$half $pad $half
    heida::rect via1 -$half -$half $half $half
}

# Evenly spaced columns that hold the same name, as a flat list of
# name, first column, step and count. Each run is placed as one array.
proc mos_row::runs {names} {
    set columns [dict create]
    set index 0
    foreach name $names {
        dict lappend columns $name $index
        incr index
    }
    set result {}
    dict for {name list} $columns {
        set first [lindex $list 0]
        set step 0
        set count 1
        foreach column [lrange $list 1 end] {
            set previous [expr {$first + $step * ($count - 1)}]
            if {$count == 1} {
                set step [expr {$column - $first}]
                incr count
            } elseif {$column - $previous == $step} {
                incr count
            } else {
                lappend result $name $first $step $count
                set first $column
                set step 0
                set count 1
            }
        }
        lappend result $name $first $step $count
    }
    return $result
}

proc mos_row::place_run {cell instance x y count pitch} {
    if {$count == 1} {
        heida::place $cell $instance $x $y
    } else {
        heida::place_array $cell $instance $x $y $count 1 $pitch 1.0
    }
}

# Draws the row's subcells, then places them into the cell named by
# parent at the given origin. Returns the pin stubs that the caller
# extends to the cell's edge: S/D tracks to the left, gate pads to the
# right, and the bus of the tie net on li to the left. A tag keeps the
# subcell and instance names of two rows in one cell apart.
proc mos_row::draw_row {parent params origin_x origin_y {tie ""} {tag ""}} {
    set geometry [geometry $params]
    set fingers [dict get $geometry fingers]
    set length [dict get $geometry l]
    set contact [dict get $geometry contact]
    set pitch [dict get $geometry pitch]
    set tracks [dict get $geometry tracks]
    set buses [dict get $geometry buses]
    set half [expr {[heida::r via1_size] / 2.0}]
    set licon [heida::r licon_size]

    # ------------------------------------------------ subcells
    draw_column ${parent}${tag}_c $params $geometry
    draw_finger ${parent}${tag}_f $params $geometry
    set gate_cells [dict create]
    dict for {net bus} $buses {
        lassign $bus side y0
        set name ${parent}${tag}_g[dict size $gate_cells]
        draw_pad $name $params $geometry $side $y0
        dict set gate_cells $net $name
    }
    # every row of the parent shares the via1 cut and the gate pad
    heida::cut_cell ${parent}_v via1 [heida::r via1_size]
    draw_pad_stack ${parent}_p

    # ------------------------------------------------ placement
    magic::load $parent
    set x [expr {$origin_x}]
    set y [expr {$origin_y}]
    set x_gate [expr {$x + $contact}]
    heida::place_array ${parent}${tag}_c ${tag}c0 $x $y [dict get $geometry columns] 1 $pitch 1.0
    place_run ${parent}${tag}_f ${tag}g $x_gate $y [llength $fingers] $pitch
    set gates {}
    foreach finger $fingers {
        lappend gates [dict get $finger gate]
    }
    foreach {net first step count} [runs $gates] {
        set gx [expr {$x + $first * $pitch + $contact}]
        place_run [dict get $gate_cells $net] ${tag}f$first $gx $y $count [expr {$step * $pitch}]
    }

    # source and drain vias on their tracks
    set ends [dict create]
    foreach {net first step count} [runs [diffusion_columns $fingers]] {
        set cx [expr {$x + [column_centre $geometry $first]}]
        set cy [expr {$y + [dict get $tracks $net]}]
        place_run ${parent}_v ${tag}s$first $cx $cy $count [expr {$step * $pitch}]
        set last [expr {$cx + ($count - 1) * $step * $pitch}]
        if {![dict exists $ends $net] || [dict get $ends $net] < $last} {
            dict set ends $net $last
        }
    }

    # ------------------------------------------------ tracks
    set stubs {}
    foreach {net offset} $tracks {
        set cy [expr {$y + $offset}]
        set x1 [expr {[dict get $ends $net] + $half + [heida::r via1_metal_ext]}]
        lappend stubs [list $net m2 left [expr {$cy - $half}] [expr {$cy + $half}] $x1]
    }

    # ------------------------------------------------ gate buses
    # A bus tied to the ring gets no pad: the caller joins it to the ring.
    set right [expr {$x + [dict get $geometry right]}]
    set pad_x0 [expr {$right + [pad_offset]}]
    set pad_x1 [expr {$pad_x0 + [pad_width]}]
    dict for {net bus} $buses {
        lassign $bus side y0
        set by0 [expr {$y + $y0}]
        set by1 [expr {$by0 + $licon}]
        set used {}
        set index 0
        foreach finger $fingers {
            if {[dict get $finger gate] eq $net} {
                lappend used [expr {$x + $index * $pitch + $contact}]
            }
            incr index
        }
        # the bus overlaps its outer contacts by li.5 along its length
        set reach [expr {$licon / 2.0 + [heida::r li_licon_ext]}]
        set first [expr {[lindex $used 0] + $length / 2.0 - $reach}]
        if {$net eq $tie} {
            heida::rect li $first $by0 [expr {[lindex $used end] + $length / 2.0 + $reach}] $by1
            lappend stubs [list $net li left $by0 $by1 $first]
            continue
        }
        heida::rect li $first $by0 $pad_x1 $by1
        lassign [pad_centre $geometry $net] cx cy
        set cx [expr {$x + $cx}]
        set cy [expr {$y + $cy}]
        heida::place ${parent}_p ${tag}p_$net $cx $cy
        lappend stubs [list $net m2 right [expr {$cy - $half}] [expr {$cy + $half}] $pad_x0]
    }
    return $stubs
}

proc mos_row::draw {cell params} {
    heida::new_cell $cell
    set tie ""
    if {[dict exists $params ring]} {
        set tie [ring::inner_net [dict get $params ring]]
    }
    set stubs [draw_row $cell $params 0 0 $tie]
    set box [extent [geometry $params]]
    set ring [dict create outer $box join_x "" tie ""]
    if {[dict exists $params ring]} {
        set ring [ring::surround $cell [dict get $params ring] $box]
    }
    pins $params $stubs $ring
}

# Tracks go to the left edge and gate stubs to the right edge on met2.
# The bus of the net tied to the ring joins the ring's li on the left.
proc mos_row::pins {params stubs ring} {
    lassign [dict get $ring outer] left bottom right top
    set tie [dict get $ring tie]
    set ring_nets {}
    if {[dict exists $params ring]} {
        set ring_nets [ring::nets [dict get $params ring]]
    }
    set done {}
    set index 1
    foreach port [dict get $params ports] {
        foreach stub $stubs {
            lassign $stub net layer side y0 y1 x
            if {$net ne $port} {
                continue
            }
            if {$layer eq "li"} {
                heida::rect li [dict get $ring join_x] $y0 $x $y1
                continue
            }
            if {$side eq "left"} {
                heida::rect m2 $left $y0 $x $y1
                heida::pin $net m2 $left $y0 [expr {$left + ($y1 - $y0)}] $y1 $index
            } else {
                heida::rect m2 $x $y0 $right $y1
                heida::pin $net m2 [expr {$right - ($y1 - $y0)}] $y0 $right $y1 $index
            }
            lappend done $net
            incr index
        }
        if {$port in $ring_nets} {
            ring::pin $port $index
            lappend done $port
            incr index
        }
        if {$port ni $done} {
            error "mos_row: port $port is not drawn"
        }
    }
}
