# NWell over a 100 nm square at the outer lower-left corner
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 0.010 um2 of the ring's Activ under pSD lies in NWell"

[[edit]]
op    = "add_rect"
layer = "NWell"
rect  = [-700, -700, -500, -500]
