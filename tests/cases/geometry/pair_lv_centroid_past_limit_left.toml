# The first B island moved 15 nm left, the mirror image of
# pair_lv_centroid_past_limit
array  = "pair_lv"
expect = "fail"
check  = "centroid"
says   = "group 1 on DB centroid is -7.5 nm in x and 0.0 nm in y off the array centre"

[[edit]]
op     = "move_island"
row    = 0
island = 2
dx     = -15
dy     = 0
