# Record of the 1:8 pair with the single unit also on B
array  = "hbt_array_3x3"
groups = [1, 8]
expect = "fail"
check  = "input"
says   = "terminal B belongs to more than one group"

[[edit]]
op    = "terminal_per_group"
names = ["A", "B"]

[[edit]]
op   = "record_replace"
from = "terminal = \"A\""
to   = "terminal = \"B\""
