# ----------------------------------------------------------------------
# res_ladder.tcl  reference instances of the resistor ladder
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_ladder_8
# Eight 5.73 um by 20 um segments. Halves 0 to 3 and 4 to 7 share one
# centroid, so a linear gradient leaves the middle tap in place.

dict set heida::params res_ladder prim_ladder_8 {
    width     5.73
    length    20.0
    segments  8
    order     {7 0 1 6 5 2 3 4}
    dummies   1
    ring      {kind ptap net VSS}
    ports     {T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS}
}
