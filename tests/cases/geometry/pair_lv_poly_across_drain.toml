# GatPoly 130 nm wide across the drain strip of the first A island, which
# makes a third gate in the island
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "holds 3 gates, and the checks read islands of two fingers"

[[edit]]
op     = "poly_across"
row    = 0
island = 1
strip  = 1
width  = 130
