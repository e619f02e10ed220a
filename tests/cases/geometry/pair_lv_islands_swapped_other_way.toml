# The second B island and the A island beside it exchanged, the mirror image
# of pair_lv_islands_swapped, so that A lies half a pitch left of the middle
array  = "pair_lv"
expect = "fail"
check  = "centroid"
says   = "group 0 on DA centroid is -1635.0 nm in x and 0.0 nm in y off the array centre"

[[edit]]
op    = "swap_islands"
rows  = [0]
first = 3
second = 4
