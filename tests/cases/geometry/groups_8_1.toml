# Two matching groups, the single unit last
array  = "hbt_array_3x3"
groups = [8, 1]
expect = "pass"
