# A ring of 400 nm, narrower than the 500 nm substrate ties
array      = "hbt_array_3x3"
ring_width = 400
expect     = "pass"
