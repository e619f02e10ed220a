# The n-well ring drawn 595 nm wide in Activ and Metal1 where 600 nm is asked
array  = "pair_hv"
expect = "fail"
check  = "ring"
says   = "the widest closed one is 595 nm wide"

[[edit]]
op     = "narrow"
by     = 5
layers = ["Activ", "Metal1"]
