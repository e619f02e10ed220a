# Ring Metal1 drawn 595 nm wide while its Activ keeps 600 nm
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "Metal1 forms no closed ring 600 nm wide around the 25 instances; the widest closed one is 595 nm wide"

[[edit]]
op     = "narrow"
by     = 5
layers = ["Metal1"]
