# The n-well ring grown outwards by 200 nm in Activ, Metal1 and NWell, its
# contacts left where they were
array  = "mirror_hv"
expect = "pass"

[[edit]]
op = "grow_ring"
by = 200
