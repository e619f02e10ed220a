# The fingers of the first B island drawn 10 nm longer, 5 nm at each edge, so
# that their gate centres stay on the record
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (4, 0) at (8680, 4300): gate 1010 by 4000 nm, the record gives 1000 by 4000 nm"

[[edit]]
op     = "long_gate"
row    = 0
island = 2
by     = 5
