# pSD 5 nm wide across the top side of the n-well ring, which turns that
# slice of the tie p+ and opens the ring of Activ without pSD
array  = "pair_hv"
expect = "fail"
check  = "ring"
says   = "Activ without pSD forms no closed ring 600 nm wide around the 24 fingers"

[[edit]]
op   = "implant_patch"
side = "top"
size = 5
