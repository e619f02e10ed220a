# A 5 nm slit across the top side of the ring in NWell only. The well stays
# one piece around the ring, and 5 by 600 nm of the tie lies outside it.
array  = "mirror_hv"
expect = "fail"
check  = "ring"
holds  = "the ring's NWell holds all 40 fingers"
says   = "0.003 um2 of the ring's Activ lies outside NWell"

[[edit]]
op     = "gap"
side   = "top"
size   = 5
layers = ["NWell"]
