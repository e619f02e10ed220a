# The stub of cap_array_metal4_stub_side_p under the twin on side N instead
array  = "cap_array"
expect = "fail"
check  = "mirror"
says   = "Metal4 is no mirror image"

[[edit]]
op    = "add_at"
layer = "Metal4"
grid  = [8, 1]
rect  = [0, 6000, 3000, 6300]
