# Metal2 as paths of type 4 with zero begin and end extensions, the same
# outline as flush ends
array  = "hbt_array_9x4"
expect = "fail"
check  = "input"
says   = "custom end extensions"

[[edit]]
op   = "metal2_as_paths"
ends = "custom_zero"
