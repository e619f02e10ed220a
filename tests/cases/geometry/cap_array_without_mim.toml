# Every MIM shape removed
array  = "cap_array"
expect = "fail"
check  = "input"
says   = "the cell holds no MIM"

[[edit]]
op    = "drop_layer"
layer = "MIM"
