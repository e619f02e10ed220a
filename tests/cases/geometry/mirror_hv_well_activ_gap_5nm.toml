# A 5 nm slit across the top side of the n-well ring in Activ only
array  = "mirror_hv"
expect = "fail"
check  = "ring"
holds  = "Metal1 closes a ring at least 600 nm wide"
says   = "Activ without pSD forms no closed ring 600 nm wide around the 40 fingers"

[[edit]]
op     = "gap"
side   = "top"
size   = 5
layers = ["Activ"]
