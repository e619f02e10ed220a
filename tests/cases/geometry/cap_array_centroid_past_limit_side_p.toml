# As cap_array_centroid_5nm_off, side P's unit 5 nm further, 5.5 nm off
array  = "cap_array"
expect = "fail"
check  = "centroid"
says   = "group 0 centroid is 5.5 nm in x"

[[edit]]
op   = "move_mim"
grid = [3, 1]
dx   = 55
dy   = 0

[[edit]]
op   = "move_mim"
grid = [8, 1]
dx   = -50
dy   = 0
