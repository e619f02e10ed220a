# Metal2 as square-ended paths with a collinear middle point
array  = "pair_lv"
expect = "pass"

[[edit]]
op   = "metal2_as_paths"
ends = "square_middle"
