# ----------------------------------------------------------------------
# mirror.tcl  reference instances of the cascode mirror
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_mirror_n
# Reference R and outputs A (1:1) and B (1:4), 2 um by 2 um mirror
# fingers with 3 um by 0.5 um cascodes. R sits in the middle and A at
# both ends, so every device shares the row's centroid.

dict set heida::params mirror prim_mirror_n {
    device   nfet_01v8
    w        2.0
    l        2.0
    cascode  {w 3.0 l 0.5 gate C}
    pattern  dABBBBRRBBBBAd
    devices {
        R  IN
        A  OUT1
        B  OUT4
    }
    gate     G
    source   S
    dummy    VSS
    bulk     VSS
    ring     {kind ptap net VSS}
    ports    {IN OUT1 OUT4 G C S VSS}
}

# ------------------------------------------------------------ prim_mirror_p
# The same mirror in pfet_01v8, in an n-tap ring on VDD

dict set heida::params mirror prim_mirror_p [dict merge \
    [dict get $heida::params mirror prim_mirror_n] {
    device   pfet_01v8
    w        4.0
    cascode  {w 6.0 l 0.5 gate C}
    dummy    VDD
    bulk     VDD
    ring     {kind ntap net VDD}
    ports    {IN OUT1 OUT4 G C S VDD}
}]
