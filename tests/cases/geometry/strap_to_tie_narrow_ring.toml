# A ring of 400 nm, narrower than the 500 nm substrate ties, joined by a 1 um
# strap to the tie of the dummy at (0, 2)
array      = "hbt_array_3x3"
ring_width = 400
expect     = "pass"

[[edit]]
op    = "strap"
row   = 2
width = 1000
gap   = 0
