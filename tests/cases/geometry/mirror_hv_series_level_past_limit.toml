# The third mirror island moved 25 nm right, one grid step more than in
# mirror_hv_series_level_5nm_off: 6.25 nm off at the series level, while the
# group of sixteen keeps within its limit at 3.1 nm
array  = "mirror_hv"
expect = "fail"
check  = "centroid"
holds  = "group 2 on D2 of 16 fingers: centroid 3.1 nm"
says   = "group 2 on D2, series level centroid is 6.2 nm in x"

[[edit]]
op     = "move_island"
row    = 0
island = 4
dx     = 25
dy     = 0
