# The first B island moved 10 nm right in layout and record, so that B's four
# fingers sit 5.0 nm off the middle, at the limit
array  = "pair_lv"
expect = "pass"

[[edit]]
op     = "move_island"
row    = 0
island = 2
dx     = 10
dy     = 0
