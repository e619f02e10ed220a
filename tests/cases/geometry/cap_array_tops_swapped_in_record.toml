# The record puts the first unit of side P on side N's top plate
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "top plate on TP, the record gives TN"

[[edit]]
op   = "record_replace"
from = "top = \"TP\""
to   = "top = \"TN\""
