# The left outer strip of the first cascode island, of group 2, moved from the
# D2 track to the D0 track, so that the mirror fingers under it reach D0 and
# D2 through the two cascode fingers
array  = "mirror_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (8610, 3010): drain reaches D0 and D2 through the fingers above it"

[[edit]]
op     = "move_via"
row    = 1
island = 1
strip  = 0
track  = 0
