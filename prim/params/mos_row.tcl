# ----------------------------------------------------------------------
# mos_row.tcl  reference instances of the matched MOS row
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_pair_n
# 2 um by 0.5 um fingers, 8 a device, ABBA with a dummy at each end,
# drawn as one half placed twice

dict set heida::params mos_row prim_pair_n {
    device   nfet_01v8
    w        2.0
    l        0.5
    pattern  dABBAABBAABBAABBAd
    devices {
        A {d DA g GA s S}
        B {d DB g GB s S}
    }
    mirror   {}
    dummy    VSS
    bulk     VSS
    ring     {kind ptap net VSS}
    ports    {DA DB GA GB S VSS}
}

# ------------------------------------------------------------ prim_pair_p
# The same row in pfet_01v8, in an n-tap ring on VDD

dict set heida::params mos_row prim_pair_p [dict merge \
    [dict get $heida::params mos_row prim_pair_n] {
    device   pfet_01v8
    dummy    VDD
    bulk     VDD
    ring     {kind ntap net VDD}
    ports    {DA DB GA GB S VDD}
}]
