# The third mirror island moved 25 nm left, the mirror image of
# mirror_hv_series_level_past_limit
array  = "mirror_hv"
expect = "fail"
check  = "centroid"
says   = "group 2 on D2, series level centroid is -6.2 nm in x"

[[edit]]
op     = "move_island"
row    = 0
island = 4
dx     = -25
dy     = 0
