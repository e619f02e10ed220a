# NWell abutting the outer edge of the left side, no overlap
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op    = "add_rect"
layer = "NWell"
rect  = [-3000, -600, -600, 32950]
