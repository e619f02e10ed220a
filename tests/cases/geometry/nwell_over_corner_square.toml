# NWell over the lower-left corner square only
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "bottom side: 0.360 um2 of the ring's Activ under pSD lies in NWell"

[[edit]]
op    = "add_rect"
layer = "NWell"
rect  = [-600, -600, 0, 0]
