# An n-well ring of 400 nm, built and recorded so
array      = "pair_hv"
ring_width = 400
expect     = "pass"
