# Groups of eight and one with the single unit 90 nm off centre
array  = "hbt_array_3x3"
groups = [8, 1]
expect = "fail"
check  = "centroid"
says   = "group 1 centroid is 90.0 nm in x"

[[edit]]
op   = "move_unit"
grid = [2, 2]
dx   = 90
dy   = 0
