# The emitter window of the device cell written as a polygon with a collinear
# extra point on its bottom edge, which the reader cuts into two slabs
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op = "window_polygon"
