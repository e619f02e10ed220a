# One instance of unit 0 at grid (3,3) exchanged with the instance of unit 1
# beside it at (4,3), in layout and record alike. The group of nine keeps its
# centroid, and each of the two units moves a quarter of the 5800 nm column
# pitch, 1450 nm in x.
array  = "hbt_array_9x4"
expect = "fail"
check  = "centroid"
says   = "unit 0 on N0 centroid is 1450.0 nm in x and 0.0 nm in y"

[[edit]]
op     = "swap_instances"
first  = [3, 3]
second = [4, 3]
