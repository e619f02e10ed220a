# One instance of unit 0 moved 25 nm in x, one grid step more than in
# unit_5nm_off, so the unit lies 6.25 nm off the array centre and the group
# of 36 still within its limit
array  = "hbt_array_9x4"
expect = "fail"
check  = "centroid"
says   = "unit 0 on N0 centroid is 6.2 nm in x and 0.0 nm in y"

[[edit]]
op   = "move_unit"
grid = [3, 3]
dx   = 25
dy   = 0
