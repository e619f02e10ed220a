# The record gives DA and DB to each other's groups
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 4300): drain reaches DA, the record gives DB"

[[edit]]
op     = "swap_terminals"
first  = "DA"
second = "DB"
