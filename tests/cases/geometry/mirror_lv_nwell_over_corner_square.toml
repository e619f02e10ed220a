# NWell over the lower-right corner square of mirror_lv's substrate ring
array  = "mirror_lv"
expect = "fail"
check  = "ring"
says   = "bottom side: 0.360 um2 of the ring's Activ under pSD lies in NWell"

[[edit]]
op    = "add_rect"
layer = "NWell"
rect  = [26950, -600, 27550, 0]
