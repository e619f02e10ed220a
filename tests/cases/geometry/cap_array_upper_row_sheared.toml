# The upper row of side P moved 100 nm right in layout and record, and its
# twins on side N as far left, so the sides stay mirror images and each
# side's units stay symmetric about their own middle. Against the dummy ring
# each group sits 50 nm off.
array  = "cap_array"
expect = "fail"
check  = "centroid"
says   = "group 0 centroid is 50.0 nm in x"

[[edit]]
op   = "move_mim"
grid = [1, 2]
dx   = 100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [2, 2]
dx   = 100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [3, 2]
dx   = 100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [4, 2]
dx   = 100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [5, 2]
dx   = 100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [6, 2]
dx   = -100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [7, 2]
dx   = -100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [8, 2]
dx   = -100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [9, 2]
dx   = -100
dy   = 0

[[edit]]
op   = "move_mim"
grid = [10, 2]
dx   = -100
dy   = 0
