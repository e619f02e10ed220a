# The outer unit of the lower row of each side moved 15 nm outwards in
# layout and record. Against the drawn grid each group moves 1.5 nm, within
# the limit, and the sides stay mirror images.
array  = "cap_array"
expect = "pass"

[[edit]]
op   = "move_mim"
grid = [1, 1]
dx   = -15
dy   = 0

[[edit]]
op   = "move_mim"
grid = [10, 1]
dx   = 15
dy   = 0
