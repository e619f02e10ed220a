# The first A island and the B island beside it exchanged, drawn and recorded
# alike. A now sits on the second and fourth of the four islands, half the
# 3270 nm island pitch right of the middle, and B as far left.
array  = "pair_lv"
expect = "fail"
check  = "centroid"
says   = "group 0 on DA centroid is 1635.0 nm in x and 0.0 nm in y off the array centre"

[[edit]]
op    = "swap_islands"
rows  = [0]
first = 1
second = 2
