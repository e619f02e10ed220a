# The middle unit of the lower row of each side moved 50 nm outwards in
# layout and record, so each group of ten sits 5 nm off its side's centre
# and the sides stay mirror images
array  = "cap_array"
expect = "pass"

[[edit]]
op   = "move_mim"
grid = [3, 1]
dx   = 50
dy   = 0

[[edit]]
op   = "move_mim"
grid = [8, 1]
dx   = -50
dy   = 0
