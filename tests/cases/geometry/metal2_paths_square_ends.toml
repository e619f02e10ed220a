# Every Metal2 rectangle written as a GDS path of the same outline with
# square ends half the width past its points
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op   = "metal2_as_paths"
ends = "square"
