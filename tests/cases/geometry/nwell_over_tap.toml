# A 1 um substrate tap abutting the right side, NWell over the tap only
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "1.000 um2 of the ring's Activ under pSD lies in NWell"

[[edit]]
op   = "tap"
size = 1000
gap  = 0

[[edit]]
op    = "add_rect"
layer = "NWell"
rect  = [30900, 15675, 31900, 16675]
