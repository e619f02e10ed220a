# The third mirror island, of unit 3 in group 2, moved 20 nm right in layout
# and record without its cascode island. The eight mirror fingers of group 2
# sit 5.0 nm off the middle of the mirror row, at the limit, and the group of
# sixteen 2.5 nm off.
array  = "mirror_hv"
expect = "pass"

[[edit]]
op     = "move_island"
row    = 0
island = 4
dx     = 20
dy     = 0
