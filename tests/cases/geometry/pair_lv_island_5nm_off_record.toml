# The left dummy island moved 5 nm in the layout but not in the record
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "gate at (2145, 4300) is not in the record"

[[edit]]
op     = "move_island"
row    = 0
island = 0
dx     = 5
dy     = 0
record = false
