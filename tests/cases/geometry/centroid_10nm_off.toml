# Centre unit moved 90 nm in x in layout and record, so the group of nine
# moves 10 nm off the array centre
array  = "hbt_array_3x3"
expect = "fail"
check  = "centroid"
says   = "group 0 centroid is 10.0 nm in x"

[[edit]]
op   = "move_unit"
grid = [2, 2]
dx   = 90
dy   = 0
