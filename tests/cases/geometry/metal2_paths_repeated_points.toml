# Metal2 as flush paths with every point written twice
array  = "hbt_array_9x4"
expect = "pass"

[[edit]]
op   = "metal2_as_paths"
ends = "flush_twice"
