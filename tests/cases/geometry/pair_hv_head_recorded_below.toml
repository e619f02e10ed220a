# The record gives R0, head below the Activ, to a finger of the upper row,
# whose head is above
array  = "pair_hv"
expect = "fail"
check  = "units"
says   = "finger (2, 1) at (9860, 17895): gate head above the Activ as at MX, the record gives R0"

[[edit]]
op   = "record_replace"
from = "grid = [2, 1]\norigin_nm = [9860, 17895]\norientation = \"MX\""
to   = "grid = [2, 1]\norigin_nm = [9860, 17895]\norientation = \"R0\""
