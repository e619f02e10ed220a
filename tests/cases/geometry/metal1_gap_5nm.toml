# A 5 nm slit across the top side of the ring in Metal1 only
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "Metal1 forms no closed ring 600 nm wide"

[[edit]]
op     = "gap"
side   = "top"
size   = 5
layers = ["Metal1"]
