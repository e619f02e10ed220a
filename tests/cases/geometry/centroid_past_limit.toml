# Centre unit moved 50 nm in x in layout and record, so the group of nine
# sits 5.6 nm off the array centre, just past the 5 nm limit
array  = "hbt_array_3x3"
expect = "fail"
check  = "centroid"
says   = "group 0 centroid is 5.6 nm in x"

[[edit]]
op   = "move_unit"
grid = [2, 2]
dx   = 50
dy   = 0
