# ----------------------------------------------------------------------
# res_ladder.tcl  res_xhigh_po ladder of parallel stripes with taps
# ----------------------------------------------------------------------

namespace eval res_ladder {
    variable widths     {0.35 0.69 1.41 2.85 5.73}
    variable model      sky130_fd_pr__res_xhigh_po

    # Sizes in um
    variable head       2.16
    variable trim       0.16
    variable urpm_grow  0.20
    variable urpm_width 1.27
    variable urpm_space 0.86
    variable tap_clear  0.62
    variable shortest   0.35
    variable mcon_inset 0.08
    variable channel    0.20
}
# The head is licon.1c plus li.5, as Magic's extend rule on xpc asks, and
# Magic extracts l as the drawn body plus trim. The body must be at least
# shortest long (poly.1a on xres).
# Magic grows URPM 0.2 um around each stripe, and at least to urpm.1a. The
# stripes are spaced so that those URPMs stay just over urpm.2 apart and
# are never merged, and tap_clear keeps the ring's PSDM psd.2 away from the
# 0.11 um of PSDM around each stripe for the same reason. Magic would fill
# such gaps only beside the bodies, because the resistor cell it holds in
# memory has no heads (see freeze).

# ================================================================ parameters

proc res_ladder::check {params} {
    variable widths
    variable shortest
    variable trim
    set width [dict get $params width]
    if {![string is double -strict $width] || [lsearch -real $widths $width] < 0} {
        error "res_ladder: width $width um is not a res_xhigh_po width (use [join $widths {, }])"
    }
    set length [dict get $params length]
    set least [expr {$shortest + $trim}]
    if {![string is double -strict $length] || $length < $least - 1e-9} {
        error "res_ladder: length $length um is below the [heida::fmt $least] um that poly.1a allows"
    }
    set segments [dict get $params segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "res_ladder: segments must be a positive count, got $segments"
    }
    set dummies [heida::field $params dummies 1]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "res_ladder: dummies must be a count, got $dummies"
    }
    set order [order $params]
    set expected {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend expected $k
    }
    if {[lsort -integer $order] ne $expected} {
        error "res_ladder: order $order is not a permutation of 0 to [expr {$segments - 1}]"
    }
}

proc res_ladder::order {params} {
    set segments [dict get $params segments]
    if {[dict exists $params order]} {
        set order [dict get $params order]
        foreach k $order {
            if {![string is integer -strict $k]} {
                error "res_ladder: order entry $k is not a segment index"
            }
        }
        return $order
    }
    set order {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend order $k
    }
    return $order
}

proc res_ladder::device {params} {
    variable model
    set suffix [string map {. p} [format %.2f [dict get $params width]]]
    return ${model}_$suffix
}

# Segment k runs up when k is even, so junction k lies at the top when
# k is odd and at the bottom when it is even.
proc res_ladder::ends {k} {
    if {$k % 2 == 0} {
        return [list T$k T[expr {$k + 1}]]
    }
    return [list T[expr {$k + 1}] T$k]
}

proc res_ladder::side {net} {
    return [expr {[string range $net 1 end] % 2 ? "top" : "bottom"}]
}

proc res_ladder::tie {params} {
    return [ring::inner_net [dict get $params ring]]
}

# ================================================================ geometry
# Stripe p sits at x = p * pitch with its body from y = 0 to the drawn
# length. The stripe slots hold the dummies first, then the segments in
# the given order, then the dummies again.

proc res_ladder::geometry {params} {
    variable head
    variable trim
    variable urpm_grow
    variable urpm_width
    variable urpm_space
    variable channel
    check $params
    set width [dict get $params width]
    set urpm [expr {max($urpm_grow, ($urpm_width - $width) / 2.0)}]
    set gap [expr {$urpm_space + 2 * $urpm}]
    set body [heida::on_grid [expr {[dict get $params length] - $trim}]]
    set dummies [heida::field $params dummies 1]

    set slots {}
    for {set d 0} {$d < $dummies} {incr d} {
        lappend slots d
    }
    lappend slots {*}[order $params]
    for {set d 0} {$d < $dummies} {incr d} {
        lappend slots d
    }

    # tracks, nearest the stripes first
    set track_pitch [expr {[heida::r via1_size] + [heida::r m2_space]}]
    set via_half [expr {[heida::r via1_size] / 2.0}]
    set tracks [dict create]
    set count(top) 0
    set count(bottom) 0
    for {set j 0} {$j <= [dict get $params segments]} {incr j} {
        set net T$j
        set side [side $net]
        set offset [expr {$head + $channel + $via_half + $count($side) * $track_pitch}]
        if {$side eq "top"} {
            set y [expr {$body + $offset}]
        } else {
            set y [expr {-$offset}]
        }
        dict set tracks $net [heida::on_grid $y]
        incr count($side)
    }

    return [dict create \
        width      $width \
        body       $body \
        head       $head \
        pitch      [heida::on_grid [expr {$width + $gap}]] \
        slots      $slots \
        tracks     $tracks]
}

# ================================================================ netlist

proc res_ladder::netlist {cell params} {
    check $params
    set device [device $params]
    set size "l=[heida::fmt [dict get $params length]]"
    set tie [tie $params]
    set lines [list "* $cell: generated by prim/res_ladder.tcl from prim/params/res_ladder.tcl"]
    lappend lines ".subckt $cell [join [dict get $params ports]]"
    for {set k 0} {$k < [dict get $params segments]} {incr k} {
        lappend lines [format "XR%d T%d T%d %s %s %s" $k $k [expr {$k + 1}] $tie $device $size]
    }
    for {set d 0} {$d < 2 * [heida::field $params dummies 1]} {incr d} {
        lappend lines [format "XD%d %s %s %s %s %s" $d $tie $tie $tie $device $size]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# ================================================================ descriptor

proc res_ladder::describe {cell params} {
    check $params
    set device [string map {sky130_fd_pr__ ""} [device $params]]
    set groups {}
    set guards {}
    for {set k 0} {$k < [dict get $params segments]} {incr k} {
        lappend groups [dict create name S$k device $device \
            nets [dict create r0 T$k r1 T[expr {$k + 1}]] units 1 matched 0]
        lappend guards ladder.S$k
    }
    set dummies [heida::field $params dummies 1]
    if {$dummies > 0} {
        set tie [tie $params]
        lappend groups [dict create name dummy device $device \
            nets [dict create r0 $tie r1 $tie] units [expr {2 * $dummies}] matched 0]
        lappend guards ladder.dummy
    }
    set array [dict create name ladder kind res groups $groups]
    set rings [ring::describe_rings [dict get $params ring] $guards]
    return [dict create cell $cell arrays [list $array] rings $rings]
}

# ================================================================ drawing

# The resistor alone: the body between its two xpc heads
proc res_ladder::draw_resistor {name geometry} {
    set width [dict get $geometry width]
    set body [dict get $geometry body]
    set head [dict get $geometry head]
    heida::new_cell $name
    heida::rect xres 0 0 $width $body
    heida::rect xpc 0 -$head $width 0
    heida::rect xpc 0 $body $width [expr {$body + $head}]
}

# Magic writes the slot cuts of xpc as one cut over the whole head when
# contacts are written as arrays, as prim/views.tcl does. The resistor is
# therefore written once with separate cuts and read back read-only, so
# that every later GDS write copies that structure.
# The GDS is named without its folder, so that the cell's folder can be
# moved. Magic looks for it in the working directory and along the cell
# search path, not beside the .mag file.
proc res_ladder::freeze {name parent} {
    set file $name.gds
    magic::load $name
    select top cell
    gds contacts no
    gds datestamp 0
    gds write $file
    magic::load $parent
    cellname delete $name
    gds readonly true
    gds read $file
    gds readonly false
    gds contacts yes

    # The read-back xpc would still add an unused xpc contact cell to
    # every GDS written later, so it is erased from the copy in memory.
    magic::load $name
    select top cell
    erase xpc
    select clear
    magic::load $parent
}

# One stripe: the resistor with an mcon field under a met1 pad on each head
proc res_ladder::draw_stripe {name resistor geometry} {
    variable mcon_inset
    set width [dict get $geometry width]
    set body [dict get $geometry body]
    set head [dict get $geometry head]
    set across [heida::cut_span [expr {$width - 2 * $mcon_inset}]]
    set along [heida::cut_span [expr {$head - 2 * $mcon_inset}]]
    set x0 [expr {($width - $across) / 2.0}]

    heida::new_cell $name
    freeze $resistor $name
    heida::place $resistor r 0 0
    foreach y0 [list -$head $body] {
        set y1 [expr {$y0 + $head}]
        set cy0 [expr {$y0 + ($head - $along) / 2.0}]
        heida::rect mcon $x0 $cy0 [expr {$x0 + $across}] [expr {$cy0 + $along}]
        heida::rect m1 0 $y0 $width $y1
    }
}

proc res_ladder::draw {cell params} {
    set geometry [geometry $params]
    set width [dict get $geometry width]
    set body [dict get $geometry body]
    set head [dict get $geometry head]
    set pitch [dict get $geometry pitch]
    set slots [dict get $geometry slots]
    set tracks [dict get $geometry tracks]
    set half [expr {[heida::r via1_size] / 2.0}]
    set ext [heida::r via1_metal_ext]
    variable tap_clear

    # ------------------------------------------------ subcells
    draw_resistor ${cell}_r $geometry
    draw_stripe ${cell}_s ${cell}_r $geometry
    heida::cut_cell ${cell}_v via1 [heida::r via1_size]
    heida::new_cell $cell

    # ------------------------------------------------ stripes
    heida::place_array ${cell}_s stripes 0 0 [llength $slots] 1 $pitch 1.0

    # ------------------------------------------------ head straps
    set reach [dict create]
    set dummies {}
    set index 0
    foreach slot $slots {
        set x [expr {$index * $pitch + $width / 2.0}]
        incr index
        if {$slot eq "d"} {
            lappend dummies $x
            continue
        }
        foreach net [ends $slot] {
            set y [dict get $tracks $net]
            if {[side $net] eq "top"} {
                heida::rect m1 [expr {$x - $half}] $body [expr {$x + $half}] [expr {$y + $half + $ext}]
            } else {
                heida::rect m1 [expr {$x - $half}] [expr {$y - $half - $ext}] [expr {$x + $half}] 0
            }
            heida::place ${cell}_v v${slot}_$net $x $y
            dict lappend reach $net $x
        }
    }

    # ------------------------------------------------ ring
    set lowest 0
    set highest $body
    dict for {net y} $tracks {
        set lowest [expr {min($lowest, $y - $half - $ext)}]
        set highest [expr {max($highest, $y + $half + $ext)}]
    }
    set margin [expr {max(0, $tap_clear - $::ring::margin)}]
    set right [expr {([llength $slots] - 1) * $pitch + $width}]
    set inner [list -$margin [expr {min($lowest, -$head - $margin)}] \
        [expr {$right + $margin}] [expr {max($highest, $body + $head + $margin)}]]
    set ring [ring::surround $cell [dict get $params ring] $inner]
    lassign [dict get $ring outer] left bottom - top

    # ------------------------------------------------ dummy ties
    # Both heads of every dummy run on met1 into the ring's band.
    foreach x $dummies {
        heida::rect m1 [expr {$x - $half}] $body [expr {$x + $half}] $top
        heida::rect m1 [expr {$x - $half}] $bottom [expr {$x + $half}] 0
    }

    # ------------------------------------------------ tracks and pins
    set ring_nets [ring::nets [dict get $params ring]]
    set index 1
    foreach port [dict get $params ports] {
        if {[dict exists $tracks $port]} {
            set y [dict get $tracks $port]
            set end [expr {[tcl::mathfunc::max {*}[dict get $reach $port]] + $half + $ext}]
            heida::rect m2 $left [expr {$y - $half}] $end [expr {$y + $half}]
            heida::pin $port m2 $left [expr {$y - $half}] [expr {$left + 2 * $half}] \
                [expr {$y + $half}] $index
        } elseif {$port in $ring_nets} {
            ring::pin $port $index
        } else {
            error "res_ladder: port $port is neither a tap nor a ring net"
        }
        incr index
    }
    foreach net [dict keys $tracks] {
        if {$net ni [dict get $params ports]} {
            error "res_ladder: tap $net has no port"
        }
    }
}
