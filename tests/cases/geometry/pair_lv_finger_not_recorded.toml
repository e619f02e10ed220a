# The record leaves out the first finger of the left dummy island
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "gate at (2140, 4300) is not in the record"

[[edit]]
op   = "drop_instance"
grid = [0, 0]
