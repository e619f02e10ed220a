# The NWell box beside the top side moved 5 nm onto the ring, 21.61 um by
# 5 nm of the top side
array  = "pair_lv"
expect = "fail"
check  = "ring"
says   = "top side: 0.108 um2 of the ring's Activ under pSD lies in NWell"

[[edit]]
op   = "nwell_box"
side = "top"
gap  = -5
