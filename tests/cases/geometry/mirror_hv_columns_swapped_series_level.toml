# The exchange of mirror_hv_columns_swapped, read at the mirror row alone
array  = "mirror_hv"
expect = "fail"
check  = "centroid"
says   = "group 1 on D1, series level centroid is -2635.0 nm in x and 0.0 nm in y off the middle of the series level"

[[edit]]
op    = "swap_islands"
rows  = [0, 1]
first = 2
second = 3
