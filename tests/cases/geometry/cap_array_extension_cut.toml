# The TopMetal1 that joins one unit's top plate to the spine removed
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "top plate on no pin, the record gives TP"

[[edit]]
op     = "drop_at"
layer  = "TopMetal1"
grid   = [3, 1]
margin = 0
