# The GDS of a MOS mirror cut off halfway
array  = "mirror_hv"
expect = "fail"
check  = "input"
says   = "is garbled"

[[edit]]
op = "garble_gds"
