# Metal5 across the gap between the bottom plates of BP2 and BP3
array  = "cap_array"
expect = "fail"
check  = "units"
says   = "pins BP2 and BP3 are one net"

[[edit]]
op    = "add_at"
layer = "Metal5"
grid  = [3, 1]
rect  = [12850, 5000, 15070, 6000]
