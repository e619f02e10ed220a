# A dummy moved 10 nm in layout but not in the record
array  = "hbt_array_3x3"
expect = "fail"
check  = "units"
says   = "is not in the record"

[[edit]]
op     = "move_unit"
grid   = [0, 0]
dx     = 10
dy     = 0
record = false
