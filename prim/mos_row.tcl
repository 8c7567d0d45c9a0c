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
#
# A row given a mirror map (pairs of nets that swap, or none) is drawn as
# its left half placed twice, the second copy flipped about the centre
# column. Tracks and buses then hold the left half's nets only, a net that
# maps to itself runs on to the centre and meets its copy there (a bus
# only if the key through names it, where that key is given), and the
# half's gate pads sit at its outer end.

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

proc mos_row::mapped {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# The mirror map both ways, checked against the finger list
proc mos_row::mirror_map {params fingers} {
    set map [dict create]
    foreach {first second} [dict get $params mirror] {
        dict set map $first $second
        dict set map $second $first
    }
    set count [llength $fingers]
    if {$count % 2} {
        error "mos_row: a mirrored row needs an even number of fingers, not $count"
    }
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        set image [lindex $fingers end-$i]
        set expected [list [mapped $map [dict get $image right]] [mapped $map [dict get $image gate]] \
            [mapped $map [dict get $image left]]]
        if {[list [dict get $finger left] [dict get $finger gate] [dict get $finger right]] ne $expected} {
            error "mos_row: finger $i is not the mirror image of finger [expr {$count - 1 - $i}]"
        }
    }
    return $map
}

proc mos_row::geometry {params} {
    set width [dict get $params w]
    set length [dict get $params l]
    set fingers [fingers $params]

    # An even number of grid steps keeps the contact column symmetric, so
    # a column and its flipped copy overlap exactly.
    set contact [expr {2 * [heida::r licon_gate_space] + [heida::r licon_size]}]
    set contact [expr {2 * ceil($contact / (2 * $heida::grid) - 1e-9) * $heida::grid}]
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

    # ------------------------------------------------ half
    set halved [dict exists $params mirror]
    set map [dict create]
    set drawn $fingers
    if {$halved} {
        set map [mirror_map $params $fingers]
        set drawn [lrange $fingers 0 [expr {[llength $fingers] / 2 - 1}]]
    }
    set local [heida::field $params local {}]
    set diffusion {}
    foreach net [diffusion_nets $drawn] {
        if {$net ni $local} {
            lappend diffusion $net
        }
    }

    # ------------------------------------------------ tracks
    set tracks [ordered $params tracks $diffusion]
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

    # ------------------------------------------------ buses
    # On the track lattice the buses continue the tracks' pitch outwards,
    # so that a cell which takes tracks and buses past each other on met2
    # finds every one of them a pitch apart.
    set buses {}
    set gates [ordered $params buses [gate_nets $params $drawn]]
    set above 0
    set below 0
    set licon [heida::r licon_size]
    set pc_space [dict get [kind $params] pc_space]
    set first [expr {$width + $pc_space}]
    set last [expr {-$pc_space - $licon}]
    if {[heida::field $params lattice 0] && [llength $tracks]} {
        set slots [concat [dict values $track_y] $spare]
        set step [expr {[tcl::mathfunc::max {*}$slots] + $track_pitch - $licon / 2.0}]
        while {$step < $first - 1e-9} {
            set step [expr {$step + $track_pitch}]
        }
        set first $step
        set step [expr {[tcl::mathfunc::min {*}$slots] - $track_pitch - $licon / 2.0}]
        while {$step > $last + 1e-9} {
            set step [expr {$step - $track_pitch}]
        }
        set last $step
        set bus_pitch $track_pitch
    }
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
            set y0 [expr {$last - $below * $bus_pitch}]
            incr below
            dict set buses $net [list bottom [heida::on_grid $y0]]
        }
    }

    # Every finger's poly runs past every bus level of the row, so one
    # finger cell and one pad cell serve every gate net.
    set poly_top [expr {$width + [heida::r poly_endcap]}]
    set poly_bottom [expr {-[heida::r poly_endcap]}]
    dict for {net bus} $buses {
        lassign $bus side y0
        set poly_top [expr {max($poly_top, $y0 + [heida::r licon_size] + [heida::r poly_pc_end])}]
        set poly_bottom [expr {min($poly_bottom, $y0 - [heida::r poly_pc_end])}]
    }

    set right [heida::on_grid [expr {$columns * $contact + [llength $fingers] * $length}]]
    return [dict create \
        w           $width \
        l           $length \
        fingers     $fingers \
        contact     [heida::on_grid $contact] \
        pitch       [heida::on_grid $pitch] \
        columns     $columns \
        right       $right \
        tracks      $track_y \
        spare       $spare \
        strip       [list [heida::on_grid $strip_bottom] [heida::on_grid $strip_top]] \
        buses       $buses \
        poly        [list [heida::on_grid $poly_bottom] [heida::on_grid $poly_top]] \
        halved      $halved \
        map         $map \
        local       $local \
        centre      [expr {$right / 2.0}]]
}

# Bounding box of everything the row draws, pins excluded
proc mos_row::extent {geometry} {
    set bottom [lindex [dict get $geometry strip] 0]
    set top [lindex [dict get $geometry strip] 1]
    lassign [dict get $geometry poly] poly_bottom poly_top
    set bottom [expr {min($bottom, $poly_bottom)}]
    set top [expr {max($top, $poly_top)}]
    set right [expr {[dict get $geometry right] + [pad_offset] + [pad_width]}]
    set left [expr {[dict get $geometry halved] ? -[pad_offset] - [pad_width] : 0.0}]
    return [list [heida::on_grid $left] [heida::on_grid $bottom] [heida::on_grid $right] [heida::on_grid $top]]
}

# Gate pads sit beyond the outer contact column, clear of its met1.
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

# Centre of the pad stack on a gate net's bus, from the row's origin: at
# the right end of a whole row, at the left end of a mirrored row's half
proc mos_row::pad_centre {geometry net} {
    lassign [dict get $geometry buses $net] side y0
    set x [expr {[dict get $geometry right] + [pad_offset] + [pad_width] / 2.0}]
    if {[dict get $geometry halved]} {
        set x [expr {-[pad_offset] - [pad_width] / 2.0}]
    }
    return [list $x [expr {$y0 + [heida::r licon_size] / 2.0}]]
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
# The column, finger, pad and via cells carry no net, so every row and
# every block places the same few structures.

proc mos_row::draw_column {name params geometry} {
    set kind [kind $params]
    set width [dict get $geometry w]
    set contact [dict get $geometry contact]
    set licon [heida::r licon_size]
    set encl [heida::r diff_licon_encl]
    set ext [heida::r li_licon_ext]
    lassign [dict get $geometry strip] strip_bottom strip_top
    set half [expr {[heida::r via1_size] / 2.0}]
    set centre [expr {$contact / 2.0}]
    set x0 [expr {$centre - $licon / 2.0}]
    set x1 [expr {$centre + $licon / 2.0}]

    heida::new_cell $name
    heida::rect [dict get $kind diff] 0 0 $contact $width
    heida::rect [dict get $kind contact] $x0 $encl $x1 [expr {$width - $encl}]
    heida::rect li $x0 [expr {$encl - $ext}] $x1 [expr {$width - $encl + $ext}]
    heida::rect mcon $x0 $encl $x1 [expr {$width - $encl}]
    heida::rect m1 [expr {$centre - $half}] $strip_bottom [expr {$centre + $half}] $strip_top
}

# One gate finger, its poly running past every bus level of the row
proc mos_row::draw_finger {name params geometry} {
    set kind [kind $params]
    set width [dict get $geometry w]
    set length [dict get $geometry l]
    lassign [dict get $geometry poly] bottom top

    heida::new_cell $name
    heida::rect poly 0 $bottom $length $top
    heida::rect [dict get $kind gate] 0 0 $length $width
}

# A poly contact with its pad, centred on x = 0 and standing on y = 0
proc mos_row::draw_pad {name} {
    set licon [heida::r licon_size]
    set end [heida::r poly_pc_end]
    set pad [expr {($licon + 2 * [heida::r poly_pc_encl]) / 2.0}]
    set half [expr {$licon / 2.0}]

    heida::new_cell $name
    heida::rect poly -$pad -$end $pad [expr {$licon + $end}]
    heida::rect pc -$half 0 $half $licon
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
    heida::rect m2 -$pad -$half $pad $half
    heida::rect via1 -$half -$half $half $half
}

proc mos_row::via_cell {} {
    return [heida::shared_drawn v [list via1 [heida::r via1_size]] \
        [list heida::cut_cell via1 [heida::r via1_size]]]
}

proc mos_row::stack_cell {} {
    set key [list mcon [heida::r mcon_size] via1 [heida::r via1_size] [pad_width]]
    return [heida::shared_drawn s $key mos_row::draw_pad_stack]
}

# A via2 on its met2 pad, centred on the origin of the cell being edited
proc mos_row::paint_via2 {} {
    set half [expr {[heida::r via2_size] / 2.0}]
    set ext [heida::r via2_m2_ext]
    heida::rect m2 [expr {-$half - $ext}] -$half [expr {$half + $ext}] $half
    heida::rect via2 -$half -$half $half $half
}

proc mos_row::draw_via2 {name} {
    heida::new_cell $name
    paint_via2
}

# The pad stack with a via2 on top, from a gate bus straight to met3
proc mos_row::draw_tower {name} {
    draw_pad_stack $name
    paint_via2
}

proc mos_row::via2_cell {} {
    return [heida::shared_drawn w [list via2 [heida::r via2_size] [heida::r via2_m2_ext]] \
        mos_row::draw_via2]
}

proc mos_row::tower_cell {} {
    set key [list mcon [heida::r mcon_size] via1 [heida::r via1_size] [pad_width] \
        via2 [heida::r via2_size] [heida::r via2_m2_ext]]
    return [heida::shared_drawn t $key mos_row::draw_tower]
}

# Draws what the row needs and not yet drawn in this session. The cell
# being edited changes, so the caller loads its own again.
proc mos_row::cells {params geometry} {
    set kind [kind $params]
    set key [list [dict get $kind diff] [dict get $kind contact] [dict get $geometry w] \
        [dict get $geometry contact] [dict get $geometry strip]]
    set column [heida::shared_drawn c $key [list mos_row::draw_column $params $geometry]]
    set key [list [dict get $kind gate] [dict get $geometry w] [dict get $geometry l] \
        [dict get $geometry poly]]
    set finger [heida::shared_drawn f $key [list mos_row::draw_finger $params $geometry]]
    set key [list pc [heida::r licon_size] [heida::r poly_pc_encl] [heida::r poly_pc_end]]
    set pad [heida::shared_drawn p $key mos_row::draw_pad]
    return [dict create column $column finger $finger pad $pad via [via_cell] stack [stack_cell]]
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

# Places a whole row, or a mirrored row's left half, into the cell being
# edited, with the row's origin at x y. Returns the pin stubs that the
# caller extends to the cell's edge, each as net, layer, side, bottom,
# top and the x where the stub meets the row. A whole row's tracks leave
# to the left and its gate pads to the right, and the bus of the tie net
# leaves on li to the left. A half's tracks are drawn in the half, its
# pads leave to the left, and the copy's nets leave to the right.
proc mos_row::place_row {params geometry cells x y tie tag} {
    set fingers [dict get $geometry fingers]
    set halved [dict get $geometry halved]
    if {$halved} {
        set fingers [lrange $fingers 0 [expr {[llength $fingers] / 2 - 1}]]
    }
    set count [llength $fingers]
    set length [dict get $geometry l]
    set contact [dict get $geometry contact]
    set pitch [dict get $geometry pitch]
    set tracks [dict get $geometry tracks]
    set buses [dict get $geometry buses]
    set map [dict get $geometry map]
    set centre [expr {$x + [dict get $geometry centre]}]
    set half [expr {[heida::r via1_size] / 2.0}]
    set licon [heida::r licon_size]
    set reach [expr {$licon / 2.0 + [heida::r li_licon_ext]}]
    set stubs {}

    # ------------------------------------------------ columns, fingers, pads
    heida::place_array [dict get $cells column] ${tag}c $x $y [expr {$count + 1}] 1 $pitch 1.0
    place_run [dict get $cells finger] ${tag}g [expr {$x + $contact}] $y $count $pitch
    set gates {}
    foreach finger $fingers {
        lappend gates [dict get $finger gate]
    }
    foreach {net first step run} [runs $gates] {
        set px [expr {$x + $first * $pitch + $contact + $length / 2.0}]
        set py [expr {$y + [lindex [dict get $buses $net] 1]}]
        place_run [dict get $cells pad] ${tag}p$first $px $py $run [expr {$step * $pitch}]
    }

    # ------------------------------------------------ vias and tracks
    set span [dict create]
    foreach {net first step run} [runs [diffusion_columns $fingers]] {
        if {$net in [dict get $geometry local]} {
            continue
        }
        set cx [expr {$x + [column_centre $geometry $first]}]
        set last [expr {$cx + ($run - 1) * $step * $pitch}]
        place_run [dict get $cells via] ${tag}s$first $cx [expr {$y + [dict get $tracks $net]}] \
            $run [expr {$step * $pitch}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            set cx [expr {min($low, $cx)}]
            set last [expr {max($high, $last)}]
        }
        dict set span $net [list $cx $last]
    }
    foreach {net offset} $tracks {
        set cy [expr {$y + $offset}]
        lassign [dict get $span $net] low high
        if {!$halved} {
            set x1 [expr {$high + $half + [heida::r via1_metal_ext]}]
            lappend stubs [list $net m2 left [expr {$cy - $half}] [expr {$cy + $half}] $x1]
            continue
        }
        set ext [heida::r via1_metal_ext]
        set end [expr {[mapped $map $net] eq $net ? $centre : $high + $half + $ext}]
        heida::rect m2 [expr {$low - $half - $ext}] [expr {$cy - $half}] $end [expr {$cy + $half}]
        lappend stubs [list $net m2 left [expr {$cy - $half}] [expr {$cy + $half}] $low]
    }

    # ------------------------------------------------ gate buses
    # A bus tied to the ring gets no pad: the caller joins it to the ring.
    set pad_x0 [expr {$x + [dict get $geometry right] + [pad_offset]}]
    set pad_x1 [expr {$pad_x0 + [pad_width]}]
    if {$halved} {
        set pad_x1 [expr {$x - [pad_offset]}]
        set pad_x0 [expr {$pad_x1 - [pad_width]}]
    }
    dict for {net bus} $buses {
        lassign $bus side y0
        set by0 [expr {$y + $y0}]
        set by1 [expr {$by0 + $licon}]
        set used [lsearch -all -exact $gates $net]
        set first [expr {$x + [lindex $used 0] * $pitch + $contact + $length / 2.0 - $reach}]
        set last [expr {$x + [lindex $used end] * $pitch + $contact + $length / 2.0 + $reach}]
        if {$halved && [mapped $map $net] eq $net && $net in [heida::field $params through [dict keys $buses]]} {
            set last $centre
        }
        if {$net eq $tie || ![heida::field $params pads 1]} {
            heida::rect li $first $by0 $last $by1
            lappend stubs [list $net li left $by0 $by1 $first]
            continue
        }
        set cx [expr {($pad_x0 + $pad_x1) / 2.0}]
        set cy [expr {$by0 + $licon / 2.0}]
        heida::place [dict get $cells stack] ${tag}b_$net $cx $cy
        if {$halved} {
            heida::rect li $pad_x0 $by0 $last $by1
            lappend stubs [list $net m2 left [expr {$cy - $half}] [expr {$cy + $half}] $pad_x1]
        } else {
            heida::rect li $first $by0 $pad_x1 $by1
            lappend stubs [list $net m2 right [expr {$cy - $half}] [expr {$cy + $half}] $pad_x0]
        }
    }
    if {!$halved} {
        return $stubs
    }

    # ------------------------------------------------ the flipped copy
    # A net that maps to itself meets its copy at the centre.
    set copies {}
    foreach stub $stubs {
        lassign $stub net layer side y0 y1 at
        set image [mapped $map $net]
        if {$image ne $net} {
            lappend copies [list $image $layer right $y0 $y1 [expr {2 * $centre - $at}]]
        }
    }
    return [concat $stubs $copies]
}

# Draws the row's cells, then places the row into the cell named by
# parent at the given origin. A mirrored row's half is its own cell,
# placed once as drawn and once flipped about the centre column. A tag
# keeps the instance names of two rows in one cell apart.
proc mos_row::draw_row {parent params origin_x origin_y {tie ""} {tag ""}} {
    set geometry [geometry $params]
    set cells [cells $params $geometry]
    if {![dict get $geometry halved]} {
        magic::load $parent
        return [place_row $params $geometry $cells $origin_x $origin_y $tie $tag]
    }
    set half ${parent}${tag}_h
    heida::new_cell $half
    set stubs [place_row $params $geometry $cells 0 0 $tie ""]
    magic::load $parent
    heida::place $half ${tag}h $origin_x $origin_y
    heida::place_flipped $half ${tag}m [expr {$origin_x + 2 * [dict get $geometry centre]}] $origin_y
    set moved {}
    foreach stub $stubs {
        lassign $stub net layer side y0 y1 at
        lappend moved [list $net $layer $side [expr {$y0 + $origin_y}] [expr {$y1 + $origin_y}] \
            [expr {$at + $origin_x}]]
    }
    return $moved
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
