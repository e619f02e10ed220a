# The first islands of groups 0 and 1 exchanged in both rows, drawn and
# recorded alike. Group 0 moves half the 5270 nm island pitch right, at the
# output level, at the series level and over both.
array  = "mirror_hv"
expect = "fail"
check  = "centroid"
says   = "group 0 on D0 centroid is 2635.0 nm in x and 0.0 nm in y off the array centre"

[[edit]]
op    = "swap_islands"
rows  = [0, 1]
first = 2
second = 3
