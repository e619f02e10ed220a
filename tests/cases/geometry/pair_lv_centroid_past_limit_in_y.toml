# The first B island moved 15 nm up. In a single row every island is among
# the outermost in y, so the middle moves up by half the shift with it. B
# then sits on the middle and A 7.5 nm below it.
array  = "pair_lv"
expect = "fail"
check  = "centroid"
says   = "group 0 on DA centroid is 0.0 nm in x and -7.5 nm in y off the array centre"

[[edit]]
op     = "move_island"
row    = 0
island = 2
dx     = 0
dy     = 15
