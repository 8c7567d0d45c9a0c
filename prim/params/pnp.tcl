# ----------------------------------------------------------------------
# pnp.tcl  reference instances of the vertical pnp
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_pnp_068
# The kit's small emitter, 0.68 um square

dict set heida::params pnp prim_pnp_068 {
    emitter  0.68
    ports    {E B C}
}
