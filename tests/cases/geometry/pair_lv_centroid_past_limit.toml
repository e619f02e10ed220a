# The first B island moved 15 nm right, one grid step more than in
# pair_lv_centroid_5nm_off, so that B sits 7.5 nm off the middle
array  = "pair_lv"
expect = "fail"
check  = "centroid"
says   = "group 1 on DB centroid is 7.5 nm in x and 0.0 nm in y off the array centre"

[[edit]]
op     = "move_island"
row    = 0
island = 2
dx     = 15
dy     = 0
