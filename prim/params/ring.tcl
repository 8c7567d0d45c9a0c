# ----------------------------------------------------------------------
# ring.tcl  reference instances of the guard rings
# ----------------------------------------------------------------------

# ------------------------------------------------------------ prim_ring_ptap
# One nfet_01v8 of two fingers between dummies in a p-tap ring

dict set heida::params ring prim_ring_ptap {
    kind   ptap
    net    VSS
    row {
        device   nfet_01v8
        w        1.0
        l        0.5
        pattern  dAAd
        devices  {A {d D g G s S}}
        dummy    VSS
        bulk     VSS
    }
    ports  {D G S VSS}
}

# ------------------------------------------------------------ prim_ring_dnw
# The same nfet_01v8 in an isolated p-well with its own tap, inside an
# n-well ring with n-tap around the deep n-well

set row [dict get $heida::params ring prim_ring_ptap row]
dict set heida::params ring prim_ring_dnw [dict create \
    kind   dnw \
    net    NW \
    well   PW \
    row    [dict merge $row {dummy PW bulk PW}] \
    ports  {D G S PW NW}]
unset row
