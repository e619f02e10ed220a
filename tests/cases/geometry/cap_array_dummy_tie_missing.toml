# The TopVia1 that ties a dummy's top plate to the frame removed
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "unit (0, 1) at (5340, 15200): top plate on no pin"

[[edit]]
op     = "drop_at"
layer  = "TopVia1"
grid   = [0, 1]
margin = 2000
