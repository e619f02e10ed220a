# Centre unit moved 45 nm in y, so the group sits exactly at the 5 nm limit
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op   = "move_unit"
grid = [2, 2]
dx   = 0
dy   = 45
