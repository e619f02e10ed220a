# One instance of unit 0 moved 20 nm in x in layout and record, so the unit
# of four lies 5.0 nm off the array centre, at the limit, and the group of 36
# 0.6 nm off
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op   = "move_unit"
grid = [3, 3]
dx   = 20
dy   = 0
