# Bottom side 270 nm deeper inwards over 10 um, the contacts there moved
# 420 nm onto the deeper part, still under the ring's Activ and Metal1
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op    = "add_rect"
layer = "Activ"
rect  = [2000, 0, 12000, 270]

[[edit]]
op    = "add_rect"
layer = "Metal1"
rect  = [2000, 0, 12000, 270]

[[edit]]
op    = "add_rect"
layer = "pSD"
rect  = [1800, 0, 12200, 470]

[[edit]]
op   = "shift_contacts_in"
rect = [2000, -600, 12000, 0]
dx   = 0
dy   = 420
