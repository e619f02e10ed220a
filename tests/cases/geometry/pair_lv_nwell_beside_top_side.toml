# The same NWell box outside the ring, abutting the top side
array  = "pair_lv"
expect = "pass"

[[edit]]
op   = "nwell_box"
side = "top"
gap  = 0
