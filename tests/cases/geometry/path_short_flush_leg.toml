# Metal1 L path 2 um wide up from the top side, a 50 nm flush leg to the
# right at its end, and a Metal1 island with pin X from x + 1000. Read as
# KLayout draws the path, the island is 200 nm from it.
array  = "hbt_array_3x3"
expect = "pass"

[[edit]]
op     = "path_hook"
width  = 2000
rise   = 10000
leg    = 50
island = [1000, -800, 1500, 1000]
pin    = "X"
