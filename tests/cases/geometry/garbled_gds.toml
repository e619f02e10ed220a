# The GDS cut off halfway
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "is garbled"

[[edit]]
op = "garble_gds"
