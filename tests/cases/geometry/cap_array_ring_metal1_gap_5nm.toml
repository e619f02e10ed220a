# A 5 nm slit across the top side of the ring's Metal1
array  = "cap_array"
expect = "fail"
check  = "ring"
says   = "Metal1 forms no closed ring"

[[edit]]
op     = "gap"
side   = "top"
size   = 5
layers = ["Metal1"]
