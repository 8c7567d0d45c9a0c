# ----------------------------------------------------------------------
# ring.tcl  p-tap, n-tap and deep-n-well guard rings
# ----------------------------------------------------------------------

namespace eval ring {
    variable kinds {
        ptap {tap psd contact psc}
        ntap {tap nsd contact nsc}
    }
    variable pins {}

    # Widths and clearances in um
    variable band        0.29
    variable margin      0.30
    variable well_encl   0.18
    variable dnw_gap     0.40
    variable dnw_inside  1.03
    variable dnw_outside 0.40
}
# difftap.3 nwell.2a nwell.5 nwell.6 nwell.7

proc ring::check_kind {ring} {
    set kind [dict get $ring kind]
    if {$kind ni {ptap ntap dnw}} {
        error "ring: no ring kind $kind (use ptap, ntap or dnw)"
    }
    return $kind
}

# The net that the devices inside see as their tie: the isolated
# p-well's tap for a deep-n-well ring.
proc ring::inner_net {ring} {
    if {[check_kind $ring] eq "dnw"} {
        return [dict get $ring well]
    }
    return [dict get $ring net]
}

# ================================================================ drawing

proc ring::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc ring::frame {layer outer width} {
    lassign $outer x0 y0 x1 y1
    heida::rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    heida::rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    heida::rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    heida::rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# One tap band with its contacts, local interconnect, mcon and met1
proc ring::band {kind outer} {
    variable kinds
    variable band
    set layers [dict get $kinds $kind]
    set licon [heida::r licon_size]
    set inset [expr {($band - $licon) / 2.0}]
    set strip [grow $outer -$inset]

    frame [dict get $layers tap] $outer $band
    frame li $outer $band
    frame m1 $outer $band
    cuts [dict get $layers contact] $outer $strip
    cuts mcon $outer $strip
}

# Contact strips stop short of each corner, where a cut would see only
# the band's side margin on both sides (licon.7, li.5), and keep the
# cut spacing between the strips of two sides (licon.2, mcon.2).
proc ring::cuts {layer outer strip} {
    variable band
    set licon [heida::r licon_size]
    set stop [expr {$band + $licon + 0.02}]
    lassign $outer x0 y0 x1 y1
    lassign $strip sx0 sy0 sx1 sy1
    set left [expr {$x0 + $stop}]
    set right [expr {$x1 - $stop}]
    set bottom [expr {$y0 + $stop}]
    set top [expr {$y1 - $stop}]
    heida::rect $layer $left $sy0 $right [expr {$sy0 + $licon}]
    heida::rect $layer $left [expr {$sy1 - $licon}] $right $sy1
    heida::rect $layer $sx0 $bottom [expr {$sx0 + $licon}] $top
    heida::rect $layer [expr {$sx1 - $licon}] $bottom $sx1 $top
}

# Paints the ring into the current cell around the inner box and returns
# its outer box and the x of the innermost band's left side, where a
# gate bus tied to the ring may join its local interconnect.
proc ring::surround {cell ring inner} {
    variable band
    variable margin
    variable well_encl
    variable dnw_gap
    variable dnw_inside
    variable dnw_outside
    variable pins
    set kind [check_kind $ring]
    set pins {}

    set tap_inner [grow $inner $margin]
    set tap_outer [grow $tap_inner $band]
    set join_x [expr {[lindex $tap_outer 0] + $band / 2.0}]
    switch $kind {
        ptap {
            band ptap $tap_outer
            set outer $tap_outer
            lappend pins [list [dict get $ring net] $tap_outer]
        }
        ntap {
            band ntap $tap_outer
            set outer [grow $tap_outer $well_encl]
            heida::rect nwell {*}$outer
            lappend pins [list [dict get $ring net] $tap_outer]
        }
        dnw {
            band ptap $tap_outer
            lappend pins [list [dict get $ring well] $tap_outer]
            set hole [grow $tap_outer $dnw_gap]
            set deep [grow $hole $dnw_inside]
            set well_outer [grow $deep $dnw_outside]
            heida::rect dnwell {*}$deep
            set well_width [expr {[lindex $hole 0] - [lindex $well_outer 0]}]
            frame nwell $well_outer $well_width
            set ntap_outer [grow $well_outer -$well_encl]
            band ntap $ntap_outer
            lappend pins [list [dict get $ring net] $ntap_outer]
            set outer $well_outer
        }
    }
    return [dict create outer $outer join_x $join_x tie [inner_net $ring]]
}

# A port on a ring's met1, centred on its left side
proc ring::pin {net index} {
    variable pins
    variable band
    foreach entry $pins {
        lassign $entry name outer
        if {$name ne $net} {
            continue
        }
        lassign $outer x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0 - $band / 2.0}]
        heida::pin $net m1 $x0 $y [expr {$x0 + $band}] [expr {$y + $band}] $index
        return
    }
    error "ring: no ring carries $net"
}

proc ring::nets {ring} {
    if {[check_kind $ring] eq "dnw"} {
        return [list [dict get $ring well] [dict get $ring net]]
    }
    return [list [dict get $ring net]]
}

# ================================================================ descriptor

proc ring::describe_rings {ring guards} {
    set kind [check_kind $ring]
    if {$kind eq "dnw"} {
        return [list \
            [dict create name well kind ptap net [dict get $ring well] dnwell 0 guards $guards] \
            [dict create name deep kind ntap net [dict get $ring net] dnwell 1 guards $guards]]
    }
    return [list [dict create name guard kind $kind net [dict get $ring net] dnwell 0 guards $guards]]
}

# ================================================================ primitive
# A ring reference instance holds one mos_row, given under the key row,
# and guards every device of it.

proc ring::netlist {cell params} {
    return [mos_row::netlist $cell [row_params $params] ring]
}

proc ring::row_params {params} {
    set row [dict get $params row]
    dict set row ports [dict get $params ports]
    dict set row ring [dict remove $params row ports]
    return $row
}

proc ring::describe {cell params} {
    return [mos_row::describe $cell [row_params $params]]
}

proc ring::draw {cell params} {
    mos_row::draw $cell [row_params $params]
}
