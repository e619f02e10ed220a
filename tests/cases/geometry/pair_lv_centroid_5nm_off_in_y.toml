# The first B island moved 10 nm up. The middle of the row moves 5 nm up with
# it, which leaves A 5.0 nm below the middle, at the limit.
array  = "pair_lv"
expect = "pass"

[[edit]]
op     = "move_island"
row    = 0
island = 2
dx     = 0
dy     = 10
