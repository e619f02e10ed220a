# An NWell box of the top side's size laid over the top side of the
# substrate ring, which makes its p+ Activ a tie of the well. The box is
# the full 21.61 um width of the ring by its 600 nm side.
array  = "pair_lv"
expect = "fail"
check  = "ring"
says   = "top side: 12.966 um2 of the ring's Activ under pSD lies in NWell, where it ties no substrate"

[[edit]]
op   = "nwell_box"
side = "top"
