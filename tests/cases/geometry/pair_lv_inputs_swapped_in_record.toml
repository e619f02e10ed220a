# The record gives INP and INN to each other's sides, while every finger on DA
# still takes its gate from one pin and every finger on DB from the other
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 4300): gate on INP, the record gives INN"

[[edit]]
op     = "swap_gates"
first  = "INP"
second = "INN"
