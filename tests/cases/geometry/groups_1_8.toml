# Two matching groups, the single unit first
array  = "hbt_array_3x3"
groups = [1, 8]
expect = "pass"
