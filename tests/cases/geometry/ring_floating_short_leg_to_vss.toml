# The floating ring of ring_floating with the hook of path_short_flush_leg,
# its island labelled VSS. The island does not meet the path, so the ring
# floats. The short leg is refused, so the fault cannot pass as tied.
array  = "hbt_array_3x3"
expect = "fail"
check  = "input"
says   = "a path on layer 8/0 is not read: a leg of 50 nm"

[[edit]]
op = "float_ring"

[[edit]]
op     = "path_hook"
width  = 2000
rise   = 10000
leg    = 50
island = [1000, -800, 1500, 1000]
pin    = "VSS"
