# A floating Metal4 stub under one unit of side P and not under its twin
array  = "cap_array"
expect = "fail"
check  = "mirror"
says   = "Metal4 is no mirror image"

[[edit]]
op    = "add_at"
layer = "Metal4"
grid  = [3, 1]
rect  = [0, 6000, 3000, 6300]
