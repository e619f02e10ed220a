# A record naming a device whose windows the checks do not know
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "device \"pnpMPA\" is not one the checks read"

[[edit]]
op   = "record_replace"
from = "device = \"npn13G2\""
to   = "device = \"pnpMPA\""
