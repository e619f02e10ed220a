# A 5 nm slit across the left side of the ring in Activ only
array  = "hbt_array_3x3"
expect = "fail"
check  = "ring"
says   = "Activ under pSD forms no closed ring 600 nm wide"

[[edit]]
op     = "gap"
side   = "left"
size   = 5
layers = ["Activ"]
