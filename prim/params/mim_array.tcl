# ----------------------------------------------------------------------
# mim_array.tcl  reference instances of the MiM unit array
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_mim_cc
# 3 um units at the minimum capm spacing between separate plates

dict set heida::params mim_array prim_mim_cc {
    unit     {3.0 3.0}
    spacing  1.48
    core     {4 4}
    dummy    VSS
    groups {
        {name C8   units 8  top TOP}
        {name C4   units 4  top TOP}
        {name C2   units 2  top TOP}
        {name C1A  units 1  top TOP}
        {name C1B  units 1  top TOP}
    }
}

# ------------------------------------------------------------ prim_mim_full
# The CDAC's units for both sides: each binary weight from 64 to 2 split
# into two halves, weight 1, termination and a half-size unit per side.
# Two spare rows at each end hold the half units inside the ring.

dict set heida::params mim_array prim_mim_full {
    unit     {3.0 3.0}
    half     {3.0 1.425}
    spacing  1.48
    core     {16 16}
    spare    2
    dummy    VSS
    groups {
        {name P64A units 32 top TOPP}
        {name P64B units 32 top TOPP}
        {name P32A units 16 top TOPP}
        {name P32B units 16 top TOPP}
        {name P16A units 8  top TOPP}
        {name P16B units 8  top TOPP}
        {name P8A  units 4  top TOPP}
        {name P8B  units 4  top TOPP}
        {name P4A  units 2  top TOPP}
        {name P4B  units 2  top TOPP}
        {name P2A  units 1  top TOPP}
        {name P2B  units 1  top TOPP}
        {name P1   units 1  top TOPP}
        {name PT   units 1  top TOPP}
        {name PH   units 1  top TOPP  size half  matched 0}
        {name N64A units 32 top TOPN}
        {name N64B units 32 top TOPN}
        {name N32A units 16 top TOPN}
        {name N32B units 16 top TOPN}
        {name N16A units 8  top TOPN}
        {name N16B units 8  top TOPN}
        {name N8A  units 4  top TOPN}
        {name N8B  units 4  top TOPN}
        {name N4A  units 2  top TOPN}
        {name N4B  units 2  top TOPN}
        {name N2A  units 1  top TOPN}
        {name N2B  units 1  top TOPN}
        {name N1   units 1  top TOPN}
        {name NT   units 1  top TOPN}
        {name NH   units 1  top TOPN  size half  matched 0}
    }
}
