# A 1 um substrate tap of Activ and pSD abutting the right side from outside
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op   = "tap"
size = 1000
gap  = 0
