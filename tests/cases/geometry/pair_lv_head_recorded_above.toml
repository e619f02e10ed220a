# The record gives MX, head above the Activ, to a finger whose head is below
array  = "pair_lv"
expect = "fail"
check  = "units"
says   = "finger (2, 0) at (5410, 4300): gate head below the Activ as at R0, the record gives MX"

[[edit]]
op   = "record_replace"
from = "grid = [2, 0]\norigin_nm = [5410, 4300]\norientation = \"R0\""
to   = "grid = [2, 0]\norigin_nm = [5410, 4300]\norientation = \"MX\""
